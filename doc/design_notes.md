# Design notes

Each entry is a failure that we met while building the circuit, with the run that showed
it, its cause and the fix. All runs are schematic runs at tt unless an entry says otherwise.

## Op-amp

**Input pair out of headroom.** The first Miller op-amp used a plain pfet_01v8 input pair.
Its threshold of about 1 V left no room for the tail at 1.62 V with the inputs near VR
(the op-amp's own AC bench). The pair is now pfet_01v8_lvt, W 5 L 1 in two fingers at
10 uA, with its body at VDD.

**Body on the tail lowered the gain.** Tying the pair's body to its tail lowered the DC
gain. The body now sits at VDD.

**DC gain short.** The first sizing gave 59.5 dB of DC gain. The NMOS load grew to W 8 L 2,
which gives 61.8 dB at tt and 56 dB at 125 C.

**Nulling resistor three times too large.** Rz was first drawn at L 10, which gives
10.9 kOhm, about three times 1/gm6. res_high_po_0p35 gives about 1 kOhm per um plus about
1 kOhm of ends (L 10 gives 10.9 kOhm, L 50 gives 50.7 kOhm, from single-resistor
operating points). Rz is now L 2.5, 3.4 kOhm, near 1/gm6.

## Comparator

**Hysteresis jumped between width bins.** pfet_01v8_lvt changes its model bin between
W 0.5 and W 0.55, so the cross-coupled pair's ratio set by width gave a hysteresis far
from 10 mV. Every finger of the load is now W 0.5 at L 0.6, and the ratio comes from the
finger count. The comparator bench (`signoff sim signoff/euphony.toml comparator`,
schematic) gives 9.85 mV at tt.

**Slow decision.** The first sizing took 22 to 25 ns. Smaller fingers and an output
mirror M8 twice M7 bring it to 9.37 ns at tt on PHA's 2 MHz, 180 mV swing (comparator
bench, schematic).

## Hierarchy and benches

**Symbol pins against the schematic.** trim_dac's symbol gave EN as an output and IB1C as
inout. xschem still wrote the netlist but exited with status 10, which stopped `make
netlist`. The symbol now gives EN as an input and IB1C as an output, and every cell
netlists with status 0.

**A bench that pinned its supply.** servo_loop set `.param vdd=1.8` after the sign-off
header, and in ngspice the last `.param` wins, so every corner would have run at 1.8 V.
The line is gone and the deck takes vdd from the header.

**Tests could not import the package.** pytest run as a script does not put the project's
root on the path. `make test` now runs `python -m pytest`.

## Start-up

**A large first swing while the servo caught up.** The first whole-circuit run (osc at tt,
schematic) started in 4.09 us, but the phase outputs swung from 0.19 V to 1.55 V on the
way. Two parked states caused it. In power-down VC was pulled to VDD, which makes R
smallest and k near 4, and VR was left floating and sat at VDD. After EN the servo needed
until 2.5 us to bring VC down, because its output device ME2 (five W 4 L 16 units) and the
30 um MIM compensation capacitor gave the error node E several picofarads to charge from
3.75 uA. We now park VC and VR at VSS, so R starts large and k approaches 2.2 from below,
draw ME2 as five W 1 L 4 units (same W/L, a sixteenth of the gate area) and shrink the
compensation capacitor to 21 um square. That cost phase margin (56 degrees in
servo_loop), so the nulling resistor RZ went from L 20 to L 100, which gives 78.9 degrees
at 1.45 MHz. The release timer's capacitor grew from 15 to 20 um square, so the ring
waits until VC has settled. Start-up fell to 2.75 us and the settled outputs keep
0.71 V from either rail.

**The hold itself brings an output near a rail.** While A's V1 is held at VR + 36 mV,
op-amp A puts PHA about 50 mV above VCM, C follows at k times that below, and B at k
squared above until C's limited output caps it. At tt PHB sits near 1.5 V for the whole
hold, and during the bias start PHC dips to 27 mV from VSS. The own row
`opamp_rail_room` counts every instant after EN and is missed (27 mV), so it stays on
the pending list. The row `opamp_rail_room_running` judges the settled oscillation. A
smaller preset offset, or a hold on all three V1 nodes, would keep the hold away from the
rails at the cost of a longer growth, and is left for the corner work.

## Servo offset

**k spread from the replica pair.** The second reading of the plan warned that the
replica pair's offset moves R directly. Twelve seeds of servo_loop at tt with mismatch
gave a spread (one sigma) of 6.3 mV in VC - VR, about 1.4 % of R against an overdrive
near 0.44 V. Enlarging the pair alone (as a test, to W 1000 L 20) took it to 2.9 mV, so
the pair was most of it. The pair is now W 200 L 4 in 20 fingers, which gives 3.9 mV, or
about 2.7 % of R at three sigma. The larger gates slowed the attenuator's pole and the
margin fell to 56 degrees, so the compensation capacitor went from 21 to 26 um square
(75.6 degrees at tt, 67.0 at ff_cold).

## Mismatch of the ring

**Output offset from OTA2.** Over 20 mismatch samples of osc at tt the phase outputs sat
28 to 100 mV off VCM, the amplitude fell to 81.7 mV, THD reached 9.5 % and the phase
spacing missed by up to 3.37 degrees. We reran the worst two samples with the mismatch of
one block at a time removed (the kit divides its mismatch by the square root of the
instance's `mult`, so a large `mult` on one cell's devices switches its mismatch off and
leaves the rest of the draw unchanged). Without OTA2's mismatch, sample 7 moved from
100 mV of offset, 9.3 % THD and 3.37 degrees to 28 mV, 3.5 % and 1.77 degrees. OTA1's
mismatch came next, and the servo's hardly mattered. OTA2's offset reaches V1 multiplied
by its 1/5 attenuator, and PH multiplied again by 1/(gm1 R), about 4. By the kit's mismatch
coefficient its PMOS lvt output mirrors (W 8 L 1) spread by 3.9 mV in threshold, several
percent of their current. Larger mirrors slow the OTA, and
its excess phase moves the frequency, so this is not a sizing fix alone. It stays open
(phase_spacing and amplitude_mismatch are pending) for the corner and mismatch work.

## Trim search

**The first-order law missed at ff.** At ff_cold and ff_hot the mid code ran at 2.749 MHz.
The law f proportional to (32 + TRIM) chose code 15, the one-code move took code 14, and
that still ran at 2.068 MHz, 3.38 % high (first sign-off run). The frequency falls less
than in proportion with IB1 at the low codes. The search now takes up to three secant
steps through the two codes nearest the target, which chose code 12 at ff_cold with an
error of 0.93 % (trim at ff_cold).

## Held frequency at ss

**freq_held misses at ss.** The first sign-off run held the ss trim (code 40) at 12.95 %
off at ss_cold (-40 C, 1.62 V) and 11.99 % at ss_hot (125 C, 1.62 V). Temperature alone
gives 6.1 % and 7.9 %, so the supply adds 4 to 7 %. The row is pending. The suspects are
the op-amp's tail headroom at 1.62 V and the device mismatch between gm_bias's core and
the op-amp's input pair (next section).

## Departures from the plan

**gm_bias core devices.** The op-amp's input pair is pfet_01v8_lvt, but gm_bias's
constant-gm core is still built from plain pfet_01v8. B then follows 1/(Rb Cc) only as
far as the two device kinds track, which matters for the held frequency over temperature.
Matching the core to the pair is part of the corner work.

**mos_resistor distortion.** R is two nfet_01v8_lvt W 3.5 L 8 in parallel with their
drain and source swapped. The square law cancels only to first order, and with VC near
1.39 V (servo_loop, tt) the residual second harmonic is of the order of the signal over
four overdrives. This adds to the limiter's THD and is not budgeted separately yet.
