# Design notes

Each entry is a failure that we met while building the circuit, with the run that showed
it, its cause and the fix. All runs are schematic runs at tt unless an entry says otherwise.

## Op-amp

**Input pair out of headroom.** The first Miller op-amp used a plain pfet_01v8 input pair.
Its threshold of about 1 V left no room for the tail at 1.62 V with the inputs near VR
(the op-amp's own AC bench). The pair is now pfet_01v8_lvt, W 5 L 1 in two fingers at
10 uA, with its body at VDD.

**Body on the tail lowered the gain.** Tying the pair's body to its tail lowered the DC
gain, so the body first sat at VDD. It went back to the tail later to hold B over supply
(see Held frequency).

**DC gain short.** The first sizing gave too little DC gain. The NMOS load grew to W 8 L 2.
The opamp_loaded bench (the op-amp in section A with its real load, schematic) now gives
65.4 dB at tt and 50.6 dB at its lowest, ff_hot at 1.62 V.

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

**Hysteresis falls at ff_hot.** The comparator bench gives 7.5 to 11.3 mV of hysteresis at
four corners but 0.99 mV at ff_hot (schematic). PHA crosses a millivolt in under a
nanosecond (its slope is about 2 V/us), but the ring's output noise has not been
estimated yet, so whether that is enough against chatter is open. The figure is reported
and the cell is left as it is.

**The cross-coupled load lost its loop gain at ff_hot.** The model's noise estimate later
put about 1.3 mV rms at PH (model bench, extracted wiring), so 0.99 mV of hysteresis lets
SQA chatter and the test-mode count slip. On a slow ramp at ff_hot the load currents moved
back and forth without a jump, so the latch never regenerated. At the balance point the
pfet_01v8_lvt loads at L 0.6 sat at a threshold of -0.01 V, with 0.34 V across them
against a Vdsat of 0.26 V, and gm/gds fell to 7.4. The loop gain of the cross-coupled pair
was then (20.9/22.6)^2 = 0.85, below one (operating point of the comparator bench at
ff_hot, scratch). With standard-threshold loads the pair latched at every corner, but the
5/4 ratio then gave 17 to 25 mV, and the 9/8 ratio that brings it back to 10 to 12 mV
slowed the decision to 15 to 20 ns (scratch runs of the comparator deck at the five
corners). Over the 20 mismatch samples at tt the old cell already spread from 3.9 to
18.0 mV (comparator bench, schematic), because the two trip points hang on two different
pairs of small load devices.

The hysteresis now comes from a current instead of a ratio. The loads are plain diodes,
and a sink IH (MH, W/L 3.5/20 off the IBIAS diode, about 0.44 uA, a twenty-third of the
tail) is steered by MHA and MHB into A while OUT is high and into B while it is low. The
pair trips where its current difference equals IH, so the hysteresis is twice IH over the
pair's gm, and any offset moves both trip points alike. The pair went to W/L 8/0.5 so that
it works near weak inversion, the loads and their copies M7 and M8 to L 1, and M9 and M10
to L 2. M8 is now equal to M7, because without a latch the old 2 to 1 mirror would have
set the trip about 20 mV off. The bench runs after the change (comparator, schematic):

| Corner | Hysteresis before | Hysteresis now | Delay before | Delay now |
|---|---|---|---|---|
| tt | 9.84 mV | 10.73 mV | 9.20 ns | 4.71 ns |
| ss_hot | 11.22 mV | 12.45 mV | 10.46 ns | 5.13 ns |
| ss_cold | 11.31 mV | 10.81 mV | 10.81 ns | 5.92 ns |
| ff_cold | 7.50 mV | 9.64 mV | 8.19 ns | 4.66 ns |
| ff_hot | 0.99 mV | 11.66 mV | 8.22 ns | 4.70 ns |

Over the 20 mismatch samples at tt the hysteresis now stays within 10.4 to 10.9 mV, while
the trip offset spreads by 5.5 mV one sigma (6.8 mV before). The tail sits 0.19 V above
VSS at ss_cold. The current with EN low at ff_hot is 1.560 uA for the whole IP (powerdown,
extracted core), against 1.668 uA before, and the test-mode count at tt reads 358 against
358.3 (testmode, extracted core, 0.30 counts). The osc run at ff_hot gives 2.051 MHz and
391 mV as before (extracted core), so the larger input pair on PHA does not move the ring.
At the four crossings of bench/crossings.toml the hysteresis is 10.3 to 11.9 mV and the
delay 3.9 to 5.8 ns (comparator, schematic), where doc/crossings.md still holds the old
cell's 0.91 mV at the two ff_hot crossings. comparator_hysteresis is now an own row of at least
5 mV at every corner.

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

**All three V1 held during the preset.** Holding only A's V1 sent B and C to k and k
squared times A's offset while the servo was still raising VC, and PHC came within 52 mV
of VSS at ff_cold. All three V1 are now held (A at VR + 36 mV, B and C at VR) by equal
switches released together. The closest approach from EN went from 200 to 396 mV at tt
and from 52 to 417 mV at ff_cold (osc, schematic). At ss_cold 155 mV remained. We first
read this as the op-amps waking before the servo had raised VC, and parking the op-amp
bias until the release only moved the spike to the release (237 mV at ss_cold, scratch).
The next two entries give the real cause, found with more nodes saved.

The runs of the next entries are osc on the extracted core at the mid code with no
mismatch. A scratch run is a plain ngspice run of the deck that signoff sim wrote, with
more nodes saved.

**The op-amps lift their own outputs when they wake.** opamp_rail_room was missed at
ss_cold (171 mV), ss_hot (230 mV) and tt (276 mV). With VC, V2, X1 and the op-amp bias
saved (scratch at ss_cold, ss_hot and tt), VC had already reached its level (1.39 V at
ss_cold by 1.1 us) when the op-amp bias arrived (1.2 us), so R was in place and the local
loops were not running without it. The outputs rose as the op-amps woke. In power-down S3
holds the Miller node X1 at VSS while PH sits at VCM, so Cc carries about one gate voltage
of M6 more than in operation. When the bias returns, MO sources its 40 uA into PH while M6
is still off, and X1 gets to M6's gate voltage mostly by being pulled up through Cc. All
three outputs rose together by about that voltage (0.79 to 1.45 V at ss_cold, 0.98 to
1.52 V at tt), then settled through their local loops without ringing. The kick follows
M6's threshold, which is why ss_cold was the worst corner and ff_cold the best (518 mV).

**A switch from V2 to VR during the preset stops A's hold.** An nfet_01v8 W 2 L 0.15 from
each V2 to VR with its gate on PRESET (scratch at ss_cold) sent PHA to 14 mV from VDD for
the whole hold, and B and C to 111 mV. With V2 tied to VR and V1A held 36 mV above it,
op-amp A integrates the 36 mV and nothing in its loop can null it. This switch was not
kept.

**The output stage now wakes behind an RC.** MO's gates go to IBIAS through RD, 32 units of
res_high_po_0p35 L 12 in series (about 410 kOhm). With MO's own 2.1 pF of gate this is a time
constant of about 0.9 us, so the tail and the NMOS mirror wake first and M6 is already
conducting when MO starts to source. RD carries no DC current, so the bias and the power-down current
are unchanged. In scratch runs at ss_cold, 100, 200, 400 and 600 kOhm gave 282, 360, 450
and 479 mV. Too long a lag turns the race round at ff_cold, where M6 pulls the outputs down
before MO is on (PH fell to 0.41 V there with 410 kOhm), so we took 410 kOhm to keep both
ends clear. The ring with RD:

| Corner | Rail room, before | Rail room, with RD | Frequency (MHz) | Amplitude (mV) | THD (%) | Start-up (us) |
|---|---|---|---|---|---|---|
| tt | 276.4 mV | 580.6 mV | 1.799 / 1.787 | 303.7 / 295.7 | 5.70 / 5.51 | 2.50 / 2.24 |
| ss_hot | 229.8 mV | 489.4 mV | 1.366 / 1.356 | 318.6 / 307.7 | 4.57 / 4.34 | 3.66 / 2.95 |
| ss_cold | 171.0 mV | 466.6 mV | 1.416 / 1.400 | 247.6 / 243.1 | 5.04 / 4.91 | 3.88 / 3.57 |
| ff_cold | 518.2 mV | 406.5 mV | 2.181 / 2.167 | 274.2 / 267.2 | 6.19 / 5.99 | 2.06 / 1.85 |
| ff_hot | 433.5 mV | 524.2 mV | 2.052 / 2.052 | 408.1 / 391.3 | 7.32 / 7.03 | 1.95 / 2.19 |

In the last four columns the first figure is the run before RD and the second the run with it.

The phase spacing error stays within 0.01 degrees of its old value at every corner (0.244
degrees at tt). The ring runs 0.7 % slower at tt, and B falls 0.4 % (5.430 to 5.408 MHz
in opamp_loaded at tt, schematic). We read this as MO's gate following PH through its Cgd
at 2 MHz, now that RD separates it from the diode. The section loop keeps its margin (85.83 to 85.91 degrees in
section_loop at tt, schematic), the DC gain stays at 65.44 dB and the power-down current at
0.0049 uA (powerdown at tt, schematic). The trim at tt takes code 42 instead of 41 with an
error of 0.22 % (was 0.38 %), 5.96 % THD (was 6.13 %) and 2.25 us start-up (was 2.51 us).
At the two crossings where the crossings record has the row missed (92.9 mV at
ss_cold_low_rc and 234.8 mV at ff_hot_low_vdd), osc with RD gives 464 mV and 329 mV
(crossing corners, extracted core). On the schematic core at tt the row gives 588 mV
(osc with `--schematic`), where the results table had 287 mV.

**The mismatch samples are drawn anew.** The 96 new resistors change the order in which the
mismatch draws are dealt to the devices, so the 20 fixed-seed samples at tt are different
circuits from before (the per-sample offsets share nothing with the old run). Over those samples phase_spacing now peaks at 6.32 degrees (sample
16) against 4.02 degrees (sample 1) before, and THD at 19.9 % (sample 16) against 16.9 %
(sample 17). The means did not move (1.8 degrees and 10.3 % in both runs) and the output
offset spread is 33 mV one sigma against 37 mV. To compare on the same draw, we kept the
resistors in the sample decks and tied both ends of every unit, and MO's gates, to IBIAS
(scratch). Sample 16 then gave 6.22 degrees and 20.2 % THD, sample 13 gave 4.90 degrees and
15.3 %, against 6.32 degrees and 19.9 %, and 4.83 degrees and 14.9 % with RD in place. The
larger worst case therefore comes from the new draw, not from RD. On the same samples the
rail room went from 290 to 458 mV (sample 16) and from 275 to 510 mV (sample 13). Over all
20 samples it is 454 to 599 mV, where it was 263 to 296 mV before. amplitude_mismatch
improved from 188 to 221 mV and startup_mismatch from 3.25 to 2.79 us.

Going into power-down, MO turns off within about 50 ns of EN falling, because at ss_cold
it runs close to weak inversion and its gate needs to rise only from 0.385 to 0.452 V. A
second wake after a sleep of 0.5, 1 or 3 us at ss_cold gives 469, 468 and 467 mV of rail
room and the same 3.57 us start-up as the first, and 598 mV after 0.5 us at ff_cold (a
review's copies of the osc deck with a second EN pulse, extracted core). Note that MO's
gate passes its turn-on level about 0.3 us after IBIAS does and then settles slowly: at
ss_cold it is still 32 mV above its final value at 2.5 us, just before PRESET falls, so
the output stage is not yet at full current when the ring is released.

## Servo offset

**k spread from the replica pair.** The second reading of the plan warned that the
replica pair's offset moves R directly. Twelve seeds of servo_loop at tt with mismatch
gave a spread (one sigma) of 6.3 mV in VC - VR, about 1.4 % of R against an overdrive
near 0.44 V. Enlarging the pair alone (as a test, to W 1000 L 20) took it to 2.9 mV, so
the pair was most of it. The pair is now W 200 L 4 in 20 fingers, which gives 3.9 mV, or
about 2.7 % of R at three sigma. The larger gates slowed the attenuator's pole and the
margin fell to 56 degrees, so the compensation capacitor went from 21 to 26 um square
(75.6 degrees at tt, 67.0 at ff_cold).

**The replica pair is now OTA1's own device.** The PMOS pair above followed a different
slope factor over temperature than OTA1's nfet_01v8_lvt pair (see Held frequency), so it
was replaced by two units of OTA1's pair (W 50 L 0.5 nf 5 a side) on a tail of two IREP,
which is OTA1's density at the mid code. Its gates come from two dividers of five L 100
units, from X and from Y to VCM, each tapped one unit from VCM. That keeps OTA1's share of
1/5 and lifts the pair from VR to VCM - (VCM - VR)/5, about 90 mV under OTA1's common
mode, where its tail keeps 107 mV above saturation at ss_cold (servo_loop, tail_room_v).
The pair nulls at MA = 2 MB through a 1:2 PMOS mirror.

The smaller pair raised the spread. Over 12 seeds of servo_loop at tt, VC - VR spreads by
17.4 mV (one sigma), about 3.6 % of R, against 3.9 mV with the PMOS pair. With the pair's
own mismatch removed (a large `mult` on MA and MB, as in Mismatch of the ring) it falls to
11.3 mV, and with the load mirror's removed only to 16.0 mV. A stronger-inversion ITEST
mirror (W 2.5 L 10, and W 4 L 8 for the X source) gave 16.0 mV and was not kept. What is
left most likely comes from the two dividers, whose ratio mismatch acts on the 0.4 V
between X or Y and VCM; that was not confirmed. The replica's offset moves R in all three
sections together, so it moves the frequency, which the trim takes out, and k, by up to
11 % at three sigma. osc at tt over six mismatch samples (extracted core) ran from 1.859
to 2.238 MHz at the mid code, which eats into the trim range, and started within 3.3 to
4.1 us with at least 137.8 mV in every phase. A larger null (MA = 3 MB) or more pair units
would lower the spread; neither was run.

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

## Offset over mismatch

All figures in this part are schematic runs with estimated wire loads, over the 20
fixed-seed samples at tt. A `scratch` run is a plain ngspice run of the same deck with
signoff's seeds, made while choosing sizes.

**The offset budget.** OTA2's offset reaches PH four times (through 1/(gm1 R)), the
op-amp's four times, OTA1's at OUTP once and OTA1's limited OUTN about 2.1 times. From the
offset_gain_ota and offset_loop_ota benches and the op-amp's figure above, one sigma at
the pins is 10.4 mV (OTA2), 4.0 mV (op-amp), 18.9 mV (OTA1 at OUTP) and 15.5 mV (OTA1 at
OUTN). The sum at PH is about 170 mV at three sigma, where THD stays under 3 % only for an
output offset below about 25 mV.

**Compensating OTA2's attenuator with MIM capacitors.** A pair four times larger halves
OTA2's offset but loads its attenuator taps. MIM capacitors across the taps restored the
admittance at V1 at 2 MHz, but at 6 MHz it fell from 42.8 to 29.8 uS, so the third
harmonic was no longer filtered and THD at tt rose from 2.01 % to 3.33 % (scratch).

**OTA1 loads as standard-threshold pfets.** They match almost twice as well as the lvt
devices, but the ring latched with PHA at 1.54 V (scratch), because the loads pull DA low
enough that the main pair leaves saturation.

**Longer OTA2 mirrors push the ring into a large mode.** With OTA2's mirrors at L 2 the
V1 admittance lags 2.2 degrees more at 2 MHz and the ring settled near 370 mV with heavy
distortion (scratch). Every degree of lag at V1 moves the frequency by about 4 %.

**Mismatch met, a corner lost.** OTA2's mirrors at W/L 4/1.5 (sink) and 8/1.5 (source),
with its spare outputs scaled to an eighth, met phase_spacing (2.47 degrees) and
amplitude_mismatch (126 mV) over the 20 samples, but the trim at ff_hot then gave 4.56 %
THD and freq_held 10.5 %, because the old OTA2's source cascodes set the amplitude there
by going into triode. OTA2 is back at its first sizes, and the three rows stay on the
pending list.

## Offset sources

**Ranking.** We split each block's offset between its pair and its mirrors by rerunning
its bench with the mismatch of every other device switched off. In this kit the mismatch
is a threshold shift alone, divided by the square root of the instance's `mult`, so
`mult=1e8` removes a device's draw and leaves its size. The coefficients are 3.4 mV um
(nfet_01v8), 5.5 (nfet_01v8_lvt), 5.9 (pfet_01v8) and 10.9 (pfet_01v8_lvt), which is
why the lvt PMOS mirrors stand out. The 20 fixed samples read low for OTA2 (10.4 mV
against 13.9 mV over 200 seeds), so the split is over seeds 1 to 200 of each deck (100 for
opamp_loaded). All runs are block benches at tt on the schematic, scratch copies of the
signoff decks with only the seed changed.

| Source | Offset at its pins, one sigma | Reaches PH | At PH |
|---|---|---|---|
| OTA2 sink mirrors (MBA, MBB, MBO1, MBO4, W/L 6/1) | 9.2 mV | about 4 times | 39 mV |
| OTA2 source mirror (MRB, MRO1, lvt W/L 8/1) | 9.0 mV | about 4 times | 38 mV |
| OTA2 input pair (lvt W/L 91/1) | 4.6 mV | about 4 times | 19 mV |
| op-amp input pair (lvt W/L 5/1.5) | 3.7 mV | about 4 times | 16 mV |
| OTA1 PMOS loads, OUTP side (lvt W/L 4/1) | 14.4 mV | once | 14 mV |
| op-amp NMOS mirror (M3, M4, W/L 8/2) | 2.9 mV | about 4 times | 12 mV |
| OTA1 PMOS loads, OUTN side (lvt W/L 2/1) | 10.2 mV | about once | 10 mV |
| OTA1 NMOS mirror, OUTP side (W/L 3/1) | 8.6 mV | once | 9 mV |
| OTA1 input pair (nlvt W/L 50/0.5) | 7.7 mV | once | 8 mV |
| OTA1 NMOS mirror, OUTN side (W/L 1.5/1) | 6.0 mV | about once | 6 mV |
| OTA1 limiter pair (nlvt W/L 25/0.5) | 5.3 mV | about once | 5 mV |

The blocks add up to 13.9 mV for OTA2 (offset_gain_ota), 18.1 and 13.8 mV for OTA1 at
OUTP and OUTN (offset_loop_ota) and 4.5 mV for the op-amp (opamp_loaded). Tails, cascodes,
attenuators and the bias chain add less than 0.1 mV each. PH takes OTA2's and the
op-amp's offsets 1/(gm1 R) = 4.2 times (section_gain, tt). OTA1's limited OUTN offset
enters the next section k times, but the ring's own DC feedback takes most of that back,
so at PH it counts about once. The same feedback divides every PH offset by up to 1 + k,
less when the limiter compresses, so these sums are an upper bound.

**OTA2 for matching.** OTA2's spare outputs OUTP and OUTN are gone, with the A-side source
mirror that only served OUTN. The section tied them to VDD, so they fed nothing, but they
loaded DA, DB and PB and drew about 36 uA in each OTA2 (power 1.46 to 1.31 mW, osc at tt,
extracted core). The time they gave back pays for mirrors that match: the sink mirrors
went from W/L 6/1 to 6/2, and the source mirror from lvt W/L 8/1 to standard-Vt W/L 8/2,
whose threshold matches 1.9 times better at the same area. The pair, cascodes, tail and
attenuator are unchanged. OTA2's offset fell from 13.9 to 7.3 mV over 200 seeds, and from
10.4 to 7.0 mV over the 20 fixed samples (offset_gain_ota, tt, schematic). Its admittance
at V1 lags 0.8 degrees more at 2 MHz (-4.5 against -3.7 degrees, scratch AC of the same
deck). The pair keeps 0.23 V of drain room at ff_hot, where it had 0.26 V. The earlier
attempt at L 2 (above) lagged 2.2 degrees with every spare branch still on DA and DB, and
the ring settled near 370 mV; here the ring settles at 305 mV at tt.

**Op-amp pair at W/L 7/2.1.** Twice the area at the same W/L keeps gm/Id near 7. The
op-amp's offset fell from 4.5 to 3.7 mV over 100 seeds, and from 4.04 to 3.82 mV over the
20 fixed samples (opamp_loaded, tt, schematic). The excess phase at the section's unity
frequency rose from 0.67 to 0.82 degrees and the DC gain from 65.4 to 66.6 dB at tt. The
objection of the earlier attempt (THD at ss_cold from the smaller compression) belongs to
the fixed k, which the amplitude regulation replaces.

**Tried and not taken.** Each of these was a scratch run of the block bench over 200
seeds, with its AC response and operating point at tt, ff_hot and ss_cold.

| Change | Offset | Why not |
|---|---|---|
| OTA2 as a five-transistor OTA (one cascoded sink mirror) | 8.4 mV | 15 mV of systematic offset, because the pair's drains sit at 0.69 and 0.45 V |
| OTA2 sink mirrors degenerated by 11 kOhm | | at ff_hot the pair keeps 0.14 V of drain room and gm2 falls 30 % |
| OTA2 source mirror degenerated by 31 kOhm | | 13 degrees of lag at V1 at ss_cold, where PB sits lowest |
| OTA2 mirrors at L 3 | 6.0 mV | 1.8 degrees more lag at V1 and 3 mV of systematic offset at ss_cold |
| OTA2 mirrors at L 4 | 5.4 to 5.8 mV | the standard-Vt source mirror leaves saturation at ss_cold |
| OTA2 pair at W/L 91/2 | 8.8 mV | 5.5 degrees more lag at V1, from the attenuator taps |
| OTA2 pair in standard-Vt pfets, body on the tail | 6.5 mV | 73 mV of tail room at ss_cold and gm2 halved |
| OTA1 OUTP loads at L 2 | 14.0 mV (OUTP) | 1.8 degrees of lag in gm1 at 2 MHz, about 7 % of frequency |
| OTA1 limiter mirrors at L 2 | 8.1 mV (OUTN) | 2.2 degrees of lag in the limited output |
| op-amp M3, M4 at L 4 | 2.9 mV (with the 7/2.1 pair) | 0.6 degrees more excess phase |

frequency_typ keeps only 5 % of margin at tt, and a degree of lag in a section costs
about 4 % of frequency, so the OTA1 changes were left out.

**The ring.** osc over the 20 samples at tt, extracted core. Changing a netlist deals
the mismatch draws anew, so a sample number is a different circuit before and after;
compare the worst cases and spreads. The runs with k lowered add 3.6 uA to each IB2
(18 fingers of gain_mirror's unit on its PG) in a scratch copy, placed last in the
netlist so that the samples keep their draws. The run before the change reproduces the
diagnosis in the architecture (111.8 mV, 5.16 degrees and 8.4 % THD).

| Worst of 20 | Before | After | Before, k lowered | After, k lowered |
|---|---|---|---|---|
| Output offset (offset_mv) | 135.8 mV | 102.3 mV | 111.8 mV | 76.9 mV |
| Phase spacing error (phase_error_deg) | 6.32 deg | 3.09 deg | 5.16 deg | 3.10 deg |
| THD (thd_pct) | 19.86 % | 13.05 % | 8.38 % | 8.78 % |
| Smallest amplitude (amplitude_mv) | 220.8 mV | 259.7 mV | 51.4 mV | 121.2 mV |
| Slowest start-up (startup_us) | 2.79 us | 2.71 us | 7.55 us | 4.39 us |

The mean output offset fell from 69 to 51 mV (from 55 to 41 mV with k lowered) and the
mean THD from 10.3 to 8.7 % (5.1 to 4.9 %). The phase spacing misses by 0.1 degrees in one
sample, the same sample in both runs, and THD over mismatch is still over 3 %. That
sample has 77 mV of offset (62 mV with k lowered), while the others with 60 to 80 mV sit
at 0.5 to 2 degrees, so part of the spacing error comes from the sections' gain spread
rather than the offset. What is left at PH is about 31 mV from OTA2 (its pair now half
of it), 18 mV from OTA1 at OUTP, 16 mV from the op-amp and about 14 mV from OTA1's limited
output, one sigma each before the ring's feedback. The 50 mV
budget needs about half of that again, which the block benches above only reach at a
cost in lag that frequency_typ cannot carry.

**The whole circuit at the corners.** osc with no mismatch, extracted core; the figures
before are those of the op-amp's RD entry.

| Corner | Frequency (MHz) | Amplitude (mV) | THD (%) | Start-up (us) | Rail room (mV) |
|---|---|---|---|---|---|
| tt | 1.787 / 1.793 | 295.7 / 305.4 | 5.51 / 5.83 | 2.24 / 2.23 | 580.6 / 566.0 |
| ss_hot | 1.356 / 1.349 | 307.7 / 334.0 | 4.34 / 4.88 | 2.95 / 2.97 | 489.4 / 455.2 |
| ss_cold | 1.400 / 1.410 | 243.1 / 250.2 | 4.91 / 5.17 | 3.57 / 3.55 | 466.6 / 459.4 |
| ff_cold | 2.167 / 2.176 | 267.2 / 274.6 | 5.99 / 6.30 | 1.85 / 1.84 | 406.5 / 432.2 |
| ff_hot | 2.052 / 1.992 | 391.3 / 440.6 | 7.03 / 7.77 | 2.19 / 2.26 | 524.2 / 463.9 |

In each pair of figures the first is before the change and the second after it.

k rose slightly, because OTA2's gm2 fell by 1 % at tt and 4 % at ff_hot: section_gain
gives k = 2.244 at tt (2.216 before), 2.165 at ff_hot (2.082) and 2.360 at ss_cold (2.323),
with gm1 R unchanged (0.235 at tt). The larger k at ff_hot goes with 13 % more amplitude
and 0.7 points more THD there, which the regulated k takes back. The section's local loop keeps
83.1 to 87.2 degrees of margin (section_loop, five corners, schematic; 83.5 at ff_hot
before), and the op-amp's gain-bandwidth is unchanged (5.41 MHz at tt, opamp_loaded). The
power-down current at ff_hot is 1.61 uA (powerdown, 1.67 uA before). The drawn core
passes `signoff run signoff/core.toml` (DRC, LVS, and core_ring at 0.24, 0.22 and 0.24
degrees at tt, ss_hot and ff_cold), and its area fell from 1.91e5 to 1.82e5 um2 with the
spare branches gone.

**A planted fault that no longer applied.** `signoff run signoff/core.toml` failed its
faults check after OTA2 lost its spare ports, because the patch of core_loop_outputs
carried gain_ota's old port list in its context. The context now holds the new list, and
the fault fails LVS again as planted.

## Trim search

**The first-order law missed at ff.** At ff_cold and ff_hot the mid code ran at 2.749 MHz.
The law f proportional to (32 + TRIM) chose code 15, the one-code move took code 14, and
that still ran at 2.068 MHz, 3.38 % high (first sign-off run). The frequency falls less
than in proportion with IB1 at the low codes. The search now takes up to three secant
steps through the two codes nearest the target, which chose code 12 at ff_cold with an
error of 0.93 % (trim at ff_cold).


## Held frequency

All figures in this part are schematic runs with estimated wire loads, from the
opamp_loaded and section_gain benches and from osc and trim.

**The op-amp's B rose with the supply.** freq_held missed at ss (12.95 % at ss_cold and
11.99 % at ss_hot in trim). At ss_cold from 1.62 to 1.98 V the section's unity frequency
rose 11.6 %, B rose 9.6 % (4.13 to 4.53 MHz, opamp_loaded) and gm1 R only 1.9 % (0.211 to
0.215, section_gain), so neither the servo nor the DAC ratio was the cause. The pair's
current rose 8.2 %, from the gm_bias output (4.3 %, the drains of its M4 and M5 follow
VDD), the op-amp's own NMOS copy (2.2 %), the L 1 tail against its diode (1.5 %) and the
pair's body effect (1.6 %, its source rides on VR). The op-amp's own excess phase was
0.5 degrees at the section's unity frequency, so its second pole was not the cause. We
now sink the op-amp bias through cascoded NMOS copies in gm_bias (MK1 to MK3 with MKC1 to
MKC3) straight into the op-amp's PMOS diode, the core's NMOS copies got the same
cascodes, the PMOS mirror went to W/L 16/2 and the pair's body to its tail. B now rises
1.9 % at ss_cold and 4.3 % at ss_hot from 1.62 to 1.98 V.

**The body on the tail steepens B over temperature.** B then fell 13 % from ss_cold to
ss_hot at 1.62 V, against 9 % with the body at VDD. The body stays on the tail because it
halves the supply share, and a larger PTAT share takes the extra slope.

**A pair at L 2 raised THD at ss_cold.** With the pair at W/L 5/2 the op-amp compressed
less, the amplitude settled about 20 % higher, and THD reached 3.07 % at ss, -40 C and
1.62 V (osc at code 46). The pair is W/L 5/1.5 with Cc 30.5 um square.

**PTAT share of the DAC unit.** With B held over supply the ring at ss still fell 3.8 % at
-40 C and 10.0 % at 125 C (osc at code 46, 1.8 V). The PTAT share of the DAC unit went
from 25 % to 45 % (trim_dac MQD 37 units, gain_mirror MN1 120 and MN2 233 units), and the
schematic trim then held 9.87 % at ss_cold and 9.98 % at ss_hot. What is left is
curvature, since the frequency at ss peaks near 27 C, mostly from gm1 R against
IB1/I_rep (2.6 % low at -40 C and 5.7 % low at 125 C, section_gain), because OTA1's NMOS
pair and the servo's PMOS replica pair work at different inversion levels. A replica pair
of OTA1's own device type and current density is the next step.

**The replica of OTA1's pair.** With the PMOS replica, gm1 R over IB1/I_rep fell against
27 C by 2.25 % at -40 C and 4.36 % at 125 C at ss, and by 2.80 % and 3.65 % at ff
(section_gain). With OTA1's own pair in the servo (see Servo offset) and a null at MA
= 4 MB it rose instead, -3.9 % and +3.1 % at ss. The pair works in moderate inversion
(27 mV between its gates for a 2:1 split at tt, so n UT near 39 mV), and a smaller null
brings its large-signal split nearer to OTA1's small-signal gm. At MA = 2 MB the ratio is
-1.70 % and +2.15 % at ss and -1.41 % and +2.61 % at ff (section_gain, with the 55 % PTAT
share below, figure gm1r_irep), nearly a straight line in temperature where the old one
peaked at 27 C, so the DAC's PTAT share can take it. It is still outside the 1.5 % that
the plan asks. ITEST went from 11 to 6.2 uA (MPT 31 fingers) to keep R's value at the 2:1
null.

**The new servo loop rang.** The NMOS pair drives E through the PMOS mirror from its weak
side, so its transconductance at the null is (1 + 4) times the change in MA instead of
1.25 times, and with the old CC (26 um square) and RZ (L 100) the first cut had -5 degrees
at tt (servo_loop). RZ is now L 12 and CC 50 um square, the output stage eight lvt W 2 L 1
units against a sink of five IREP units, and the margin is 72.4 (ff_cold) to 87.3 degrees
(ss_hot). The planted fault puts RZ back at L 100, which leaves 33.3 degrees at ss_cold.

**The new servo came up late.** osc at ff_cold (extracted core) gave 268.7 mV of rail
room after EN, against 422.1 mV in the sign-off run. VC stayed near 0 V until 0.8 us after
EN: E was parked at VDD, and the ITEST mirror (W 20 L 5, six gates) reached its current
0.2 us after the replica tail, so the servo read X = Y as an R far too small and held VC
down. With R open the three phases fell together to 0.27 V at 1.0 us. E now parks at VSS
with the output stage's supply opened by MS11, so VC rises to about 1.4 V within 0.1 us
of EN, and the ITEST mirror is W 10 L 2.5. The same run gives 659.1 mV.

**Power-down current through the replica pair.** With E parked at VSS and D at VDD, the
pair's gates still sat near VCM through the dividers, so MB and MA carried current from D
to E, and powerdown at ff_hot read 299.4 uA. The dividers now open at their VCM ends
(MDA, MDB, lvt W 10 L 0.15) and MS12 and MS13 park the pair's gates at VSS: 2.217 uA at
ff_hot, against 1.575 uA with the PMOS replica.

**B over supply, second step.** At ss and 27 C, B still rose 2.3 % from 1.62 to 1.98 V
(4.699 to 4.807 MHz, opamp_loaded) with the op-amp bias up 1.5 %. The NMOS copies in
gm_bias (L 8, drains near 0.12 V) sat behind cascodes of L 0.5, whose drains moved 4 mV
with VDD, and M2's cascode MC2 (L 1) let M2's Vsd move 6 mV. The NMOS cascodes are now
W 40 L 2 in eight fingers and MC2 W 20 L 4: the bias rises 0.27 % and B 1.46 % (4.722 to
4.791 MHz). What is left is the op-amp's own tail, whose Vsd grows by 0.27 V. The ring
itself at ss and 27 C (osc at code 49, extracted core) runs 1.43 % faster at 1.8 V than at
1.62 V.

**PTAT share with the new replica.** osc at code 49 at ss (extracted core, a copy of the
osc deck at a fixed code), against 27 C and 1.8 V. With the 45 % share the ring fell
2.39 % at -40 C and 4.87 % at 125 C at 1.8 V, and 3.74 % and 7.60 % at 1.62 V, against
10.2 % and 13.0 % at 125 C with the PMOS replica. With 55 % (trim_dac MQD 30 units,
gain_mirror MN1 147 and MN2 285 units, the unit current kept) it falls 4.04 % and 3.50 %
at 1.8 V, and 5.33 % and 6.23 % at 1.62 V. The trim bench (extracted core, the other
blocks as schematic) then gives:

| Corner | Code | freq_held | Over temperature at 1.8 V | Trim error | Model error | THD | Start-up |
|---|---|---|---|---|---|---|---|
| ss_hot | 47 | 5.91 % | 3.59 % | 0.27 % | 1.68 % | 2.38 % | 5.24 us |
| ss_cold | 47 | 4.72 % | 3.83 % | 0.27 % | 0.60 % | 1.69 % | 5.76 us |
| ff_hot | 19 | 4.11 % | 7.75 % | 0.18 % | 1.07 % | 2.10 % | 2.71 us |
| ff_cold | 19 | 2.62 % | 3.73 % | 0.03 % | 1.07 % | 1.84 % | 4.41 us |
| tt | 33 | 0.09 % | 0.09 % | 0.09 % | 0.71 % | 1.72 % | 3.50 us |

At ss_hot the held frequency falls 3.59 % from temperature (125 C at 1.8 V) and about 2.4
points more from the supply (1.62 V). The runs at ss_hot, ss_cold and ff_hot were made
before the pair's gates got their power-down parks and the dividers their switches
(above), which moved VC by under 1 mV at tt. ff_hot still misses the 4 % stretch over
temperature, because the ring at ff falls at both ends (4.0 % at -40 C, 7.5 % at 125 C at
code 20, osc), a curvature that the PTAT share cannot take.

**A larger op-amp pair for offset raised THD.** The op-amp's input offset is 4.0 mV one
sigma (opamp_loaded, 20 samples at tt). A pair of W/L 7/2.1 gives 3.3 mV, but the held
runs at ss and code 56 then gave 3.04 % THD at -40 C and 1.62 V, so the pair stayed at
W/L 5/1.5. It is now W/L 7/2.1, because the regulated amplitude takes over from the
compression (see Offset sources).

## Drawn core

**Extracted ring much slower than the schematic.** The first extracted core ran at
1.483 MHz against 2.285 MHz on the schematic (osc at tt, mid code), with 8.2 % THD. The
same netlist with every parasitic capacitor removed gave 2.426 MHz, so the wiring was the
cause. Tracks that ran the whole width of each leaf carried 14.4 pF in all. Cutting them
to their stubs, packing them and giving OTA1's taps, loads, tails and limiter nets their
own levels brought the wiring to 8.4 pF and the ring to 1.728 MHz with 4.83 % THD.
Removing the capacitance of one group of nets at a time showed OTA1's load nodes (50 to
70 fF each, at a few uA) as the main lag, then the op-amp's and OTA2's nets. The estimates
of 30 to 50 fF on V1, V2 and PH in the schematic did not cover them.

**Nulling resistor as a phase lead.** Each degree of lag per section costs about 4 % of
frequency and raises THD, because the ring then runs where the sections have more gain
than k/2. A nulling resistor above 1/gm6 puts the Miller zero where it leads at 2 MHz, and
Rz tracks Rb, so the lead follows B over process. On the extracted core at tt and the mid
code (osc), Rz at L 2.5, 5.5, 6.5, 7.5 and 8 gave 1.46, 1.65, 1.75, 1.87 and 1.94 MHz with
5.05, 3.27, 2.58, 1.80 and 1.35 % THD and 292, 228, 199, 162 and 137 mV of amplitude. At
L 9.5 the ring no longer started (17 mV after 12 us), and on the schematic, which lacks
the wiring lag, L 6 already barely starts. Cc at 27.5 um square with Rz at L 7 and 8.5
raised the frequency (2.03 and 2.22 MHz) but also the lag, with 3.69 and 2.62 % THD, so Cc
stays at 30.5 um.

**The lead is too strong at ss and too weak at ff.** With Rz at L 7.5 the extracted ring
at ss_hot and the mid code swung only 84 mV, under the amplitude row, the trim run held at
ss_hot (125 C, 1.62 V) swung 50 mV, and sample 7 of the 20 mismatch samples at tt did not
start (10 mV after 12 us). At ff the trimmed THD was 3.03 % (ff_cold) and 3.33 % (ff_hot).
The lead goes with Rz Cc, which is high at ss and low at ff, while OTA1's lag goes with
1/IB1 and with temperature, and the trim sets IB1 low at ff and high at ss, so the two move
apart. With Rz at L 6.5 the amplitude held at every corner and sample 7 started, at the cost of
THD at ff (3.7 % at ff_cold and 4.0 % at ff_hot in trim).

**The lead leaves the in-phase mode without margin.** When the three phases move
together, each op-amp is fed back through OUTP and R and through OUTN and the next
section's OTA2, about 0.8 of a follower's feedback. Above the zero of Rz the op-amp's gain
levels out near gm(pair) (Rz - 1/gm6), and with Rz at L 7.5 that loop has no gain margin
left near 40 to 50 MHz (loop gain -0.09 dB at tt and +0.93 dB at ff_cold, an AC deck with
one section broken at PH and OUTN on its own V1, schematic), against about 9 dB at L 2.5.
The schematic ring at L 6.5 oscillates at 42 MHz in phase on all three outputs (osc at
tt, schematic), and the extracted core rings in that mode with a Q near 12 after the
release.

**Code 32 below 1.7 MHz on the extracted core.** With Rz back at L 2.5 the extracted ring
ran at 1.455 MHz at the mid code at tt (osc), under frequency_typ, and the trim at ss ran
out of codes (17.3 % at code 63). Cc went from 30.5 to 27 um square and Rz to L 3.5, a
small lead that keeps an estimated 7 to 9 dB in the in-phase loop (interpolated between
L 2.5 and 7.5, not run). The extracted ring then runs at 1.799 MHz at tt and trims at
code 59 at ss and 25 at ff, while THD stays at 5.8 to 6.8 % until OTA1 is reworked.

**The in-phase loop, measured, misses at ff_hot.** The inphase_loop bench breaks all three
sections at the op-amp's output pin and drives the three breaks alike, so that every V1
takes its neighbour's OUTN as in the in-phase mode and VR, VCM and VC carry the three
sections' currents added. Each section's leaves carry their share of the drawn core's
wiring, split as for the model's block runs, with the wiring of V1, V2, PH, VR, VCM and VC
to ground. The loop gain comes from a voltage run and a current run at each break
(Middlebrook's two injections), because near 20 MHz the 2 pF coil-driver load is no longer
light against the op-amp's output. The gain margin is the least over every passage of the
phase through -180 degrees. If the phase never gets there, the bench gives the loop gain
where it comes closest and prints phase_crossings = 0, so that a near miss does not read
as an infinite margin. The deck's first version had its breaks between the coil-driver
load and OTA1 and read 31 dB at -175 degrees, flat down to 0.1 Hz. PH still reached OTA1's
INN through the load's current into VCM, and that path was all the deck saw. With the
break ahead of the load, the bench gives (inphase_loop, section leaves with the extracted
wiring, no IB2 added and 8 uA added to each IB2):

| Corner | Margin, no IB2 added | Margin, 8 uA added | Phase margin at unity, no IB2 added |
|---|---|---|---|
| tt | 7.50 dB at 18.8 MHz | 8.77 dB at 21.3 MHz | 79.6 deg at 4.0 MHz |
| ss_hot | 8.59 dB at 15.1 MHz | 10.00 dB at 16.6 MHz | 81.9 deg at 2.9 MHz |
| ss_cold | 9.37 dB at 19.5 MHz | 10.65 dB at 22.4 MHz | 82.9 deg at 3.1 MHz |
| ff_cold | 7.31 dB at 22.6 MHz | 8.78 dB at 25.9 MHz | 78.0 deg at 4.9 MHz |
| ff_hot | 5.84 dB at 16.7 MHz | 7.22 dB at 18.8 MHz | 74.1 deg at 4.7 MHz |

The phase crosses -180 degrees at 15 to 26 MHz, not at the 40 to 50 MHz where the lead of
Rz acts, and the margin is set at V1. OTA2 wired as 1/gm2 turns inductive through the lag
of its inner nets and resonates with the 180 to 200 fF of wiring on V1. Scratch runs of
the same deck at ff_hot with no IB2 added show it: without OTA2's inner wiring the margin
is 9.17 dB, and without that on DA and DB alone 7.58 dB, on GA and GB 7.29 dB, on PA and
PB 6.73 dB. Without V1's wiring it falls to 0.74 dB at 29 MHz, and without any wiring it
is 4.18 dB at 40 MHz, the schematic case of the entry above (the bench with `--schematic`
gives 2.58 dB at 47 MHz at tt). Rz at L 2.5 and L 5 gives 6.10 and 5.29 dB, an ideal VR
6.60 dB and an ideal VCM 5.73 dB. Added IB2 raises gm2 and adds 1.3 to 1.5 dB at every
corner, so amplitude regulation only helps, and the ring starts with the least margin. The
estimate of 7 to 9 dB above was about right at four corners.

inphase_gain_margin therefore misses at ff_hot with no IB2 added (5.84 against 6 dB) and
went on the pending list. At the four crossings it is met, 6.56 dB at ff_hot_low_vdd and
6.57 dB at ss_cold_low_rc being the least with no IB2 added (inphase_loop on
bench/crossings.toml). DA, DB, PA and PB in OTA2's drawn nets carry 75 to 95 fF each (the
next entry has the fix). OTA2's spare outputs OUTP and OUTN, which section.spice
returns to VDD, hang four more gates on the same nets: at W 0.42 they give 6.59 dB at
ff_hot (scratch), a thin pass that would need the core redrawn and its benches rerun. The
osc run at ff_hot (extracted core) agrees with a stable but lightly damped mode: the
common mode of the three outputs settles within about 80 ns after the op-amps wake, with
one overshoot near 15 MHz and no lasting ringing. The bench leaves out the comparator's
input on PHA (about 30 fF) and the preset's hold switches on the three V1 (a few
femtofarads each).

**OTA2's lag, V1 and the ring's frequency.** OTA2's mirrors at L 2 (see Offset sources)
took the margin down to 4.50 dB at 15.6 MHz at ff_hot with no IB2 added, and the row then
missed at tt (5.50 dB) and ff_cold (5.08 dB) as well (inphase_loop, section leaves with the
extracted wiring). Probing V1 in the bench's deck at ff_hot shows the resonance: V1 over
PH is 0.52 at 0.1 MHz and 1.39 at 15.9 MHz, where the phase of the loop nears -180
degrees. The same lag also sets the ring's frequency. OTA2 behaves roughly as
gm2/(1 + s tau), so V1's impedance leads at 2 MHz and the ring runs faster for it. Every
change that made OTA2 faster also slowed the ring, by 2 to 3.5 % for each degree that
OTA2's admittance gained at 2 MHz. A speed-up alone is therefore paid for at ss, where the
trim already runs near its last code.

We ranked the candidates on scratch copies of the bench's deck at ff_hot with no IB2
added (the leaves patched, the extracted wiring kept), with the phase of OTA2's admittance
at 2 MHz from an AC run of OTA2 alone at tt, and with osc at tt on the extracted netlist
carrying the same patch:

| Change | Margin at ff_hot | OTA2 at 2 MHz | osc at tt |
|---|---|---|---|
| none | 4.50 dB | -8.0 deg | 1.793 MHz |
| no wiring on any inner net of OTA2 | 7.92 dB | -6.1 deg | |
| no wiring on DA, DB and PB | 7.20 dB | | 1.712 MHz |
| the same, and 30 % less wiring on V1 | 7.14 dB | | 1.781 MHz |
| mirrors back at L 1, source mirror lvt | 7.15 dB | -6.4 deg | |
| sink mirrors at W 3 | 3.60 dB | | |
| VNC raised (MNW at L 12) | 5.46 dB | | |
| pair's body on its tail | 2.06 dB | | |
| taps moved three units toward V1 | 6.77 dB | -3.8 deg | 1.538 MHz |
| attenuator units at L 7.2 | 7.44 dB | | 1.704 MHz |
| attenuator units at L 5.1 | 9.52 dB | -4.8 deg | 1.661 MHz |
| L 5.1, and Cc 8 % smaller | 8.88 dB | | 1.754 MHz |
| L 5.1, and Rz at L 5 | 9.14 dB | | 1.732 MHz |

The mirrors at L 1 bring back the offset that L 2 removed (13.9 mV over 200 seeds). At W 3
the sink mirrors leave saturation, because MBA already has only 0.21 V across it against a
Vdsat of 0.20 V at ff_hot. A higher VNC would take room from OUT's cascode, whose source
sits at 0.21 V at ff_hot while V1 swings down to about 0.3 V. The pair's body on its
tail drops its threshold to 0.2 V and puts it in triode at ff_hot. Moving the taps gives
the attenuator a lead, which costs far too much frequency. The attenuator's taps are the
largest single lag, each a pair gate and about 30 fF of wiring behind about 90 kOhm, and a
shorter string cuts it at the best ratio of margin to frequency. A smaller Cc gives the
frequency back but raises THD (6.22 % against 5.83 % at tt), because the lag is still
there, while a longer Rz gives it back as a lead and lowers THD (5.03 %).

The fix has three parts:
- OTA2's row is reordered so that the sink mirrors sit beside the pair, with the source
  mirror and both output cascodes at the left end by OUT's port, and DA, DB and PB are
  quiet nets. In section A's extracted wiring DA and DB fall from 83 to 45 fF, PB from 67
  to 15 fF and V1 from 190 to 163 fF. This alone gives 5.57 dB at ff_hot, and osc gives
  1.782 MHz at tt and 1.341 MHz at ss_hot (extracted core).
- The attenuator's 36 units are L 7.2 instead of L 10.2, 290 instead of 400 kOhm in all.
  Its conductance at V1 rises from 2.5 to 3.4 uS, so k falls 2 % (section_gain,
  schematic: 2.198 against 2.244 at tt, 2.112 against 2.165 at ff_hot).
- Rz goes from L 3.5 to L 5.5 (6.4 kOhm), a lead at 2 MHz in place of the one that OTA2's
  lag gave.

The attenuator and Rz were chosen on the reordered layout (scratch, as above; osc at tt
and ss_hot on the extracted netlist):

| Attenuator unit, Rz | Margin at ff_hot | osc at tt | osc at ss_hot |
|---|---|---|---|
| L 7.2, L 4.5 | 8.15 dB | 1.745 MHz | 1.316 MHz |
| L 7.2, L 5 | | 1.773 MHz | 1.337 MHz |
| L 7.6, L 5 | 7.50 dB | 1.785 MHz | 1.346 MHz |
| L 8, L 5 | 7.07 dB | | 1.355 MHz |
| L 7.2, L 5.5 | 7.65 dB | 1.802 MHz | 1.360 MHz |

The bench on the drawn core (inphase_loop, section leaves with the extracted wiring),
before the change and after it:

| Corner | No IB2 added | 8 uA added |
|---|---|---|
| tt | 5.50 / 8.15 dB at 20.8 MHz | 6.27 / 9.26 dB at 23.5 MHz |
| ss_hot | 6.72 / 9.28 dB at 16.8 MHz | 7.99 / 10.49 dB at 18.1 MHz |
| ss_cold | 6.83 / 9.09 dB at 21.5 MHz | 7.57 / 9.89 dB at 24.0 MHz |
| ff_cold | 5.08 / 8.02 dB at 24.8 MHz | 6.02 / 9.41 dB at 28.4 MHz |
| ff_hot | 4.50 / 7.65 dB at 18.3 MHz | 5.82 / 9.24 dB at 20.1 MHz |

At the four crossings of bench/crossings.toml the least is now 7.04 dB at ss_cold_low_rc
with no IB2 added (inphase_loop, same wiring).

The whole circuit with no mismatch (osc, extracted core), before and after:

| Corner | Frequency (MHz) | Amplitude (mV) | THD (%) | Start-up (us) | Rail room (mV) |
|---|---|---|---|---|---|
| tt | 1.793 / 1.803 | 305.4 / 279.1 | 5.83 / 4.95 | 2.23 / 2.50 | 566.0 / 584.6 |
| ss_hot | 1.349 / 1.361 | 334.0 / 299.7 | 4.88 / 4.00 | 2.97 / 2.94 | 455.2 / 494.1 |
| ss_cold | 1.410 / 1.428 | 250.2 / 228.9 | 5.17 / 4.41 | 3.55 / 3.50 | 459.4 / 461.0 |
| ff_cold | 2.176 / 2.173 | 274.6 / 255.7 | 6.30 / 5.53 | 1.84 / 1.84 | 432.2 / 411.6 |
| ff_hot | 1.992 / 1.987 | 440.6 / 406.1 | 7.77 / 6.77 | 2.26 / 2.26 | 463.9 / 507.8 |

The lead lowers the amplitude by 7 to 10 % and THD by 0.8 to 1.0 points at every corner.
Over the 20 mismatch samples at tt (osc, extracted core) the phase spacing error is at
most 2.35 degrees (3.09 before), so phase_spacing is met. The smallest amplitude is 238.5
mV, the slowest start-up 2.77 us, the largest output offset 97 mV and THD 4.2 to 11.0 %,
so THD over mismatch still misses. OTA2's input offset is 6.89 mV (offset_gain_ota, 20
samples at tt, schematic; 7.04 mV before), with its pair and mirrors as they were. The
section's local loop keeps 84.5 to 88.5 degrees (section_loop, five corners, schematic),
and the current with EN low at ff_hot is 1.50 uA (powerdown, extracted core; 1.61 uA
before). The op-amp's phase at the section's unity frequency is now a lead of 0.59 degrees
(opamp_loaded at tt, schematic; 0.07 to 1.08 degrees at the other corners), so the
reported row opamp_second_pole, a single pole fitted to that phase, reads -131 MHz at tt
and -52 to -1365 MHz at the other corners. The drawn core passes `signoff run
signoff/core.toml` (DRC, LVS, and core_ring at 0.23, 0.21 and 0.23 degrees at tt, ss_hot
and ff_cold), and its area fell from 1.82e5 to 1.80e5 um2. The trim and model benches were
not rerun, because at this revision the model's detector deck stops on amp_control and a
gm_bias output that are not in the netlists yet. Of the crossing benches only inphase_loop
was run.

**A feed-forward capacitor across OTA1 lags.** A MIM from PH to OTA1's limited output
would give a lead that scales with 1/gm of the limiter, as the lag does. Because OUTN is
the inverted output, its current adds with the wrong sign, and with 200 fF (10 um square)
and Rz back at L 2.5 the extracted ring fell to 1.06 MHz at tt with 9.9 % THD (osc). It was
dropped. A lead that follows IB1 needs an inverted tap, or OTA1's load nodes must be
made fast enough that no lead is needed.

**The held frequency at ss.** On the extracted core the trim held at ss_hot falls 12.4 %
from 27 C and 1.8 V to 125 C and 1.62 V (trim, Rz at L 6.5), where the schematic fell
9.98 %. The lasting fix is in OTA1 (load nodes that tolerate about 60 fF, or more current
there) and is not done.

**MIM plates counted twice.** The extraction adds 96 fF between the Miller capacitor's
plates and 12 fF across OTA1's 11 um feed-forward capacitor, metal4 over metal3 inside the
capacitor, which the top plate shields in silicon. It lowers the ring's frequency by about
4 % and is left as extracted.

**Layout slips caught by DRC and LVS.** The first split of the Miller capacitor into
generator units came out at 1040 um2 against 1072.5 um2, because the script divided the
width as two integers in Tcl. The preset's 46 and 3.1 um resistors were abutted like equal
units, which gave 22 licon.2 errors. Every L 0.15 switch carried a second gate contact
whose pad fails the metal1 area rule (80 met1.6 errors), so the devices are generated
without it, and the vias had to move with the diffusion (1234 met1.2 errors in the next
run). PRESET's lone trunk was under the metal4 area rule. Each is fixed in layout/core.tcl.

## Amplitude regulation

`amp_control` holds the ring at a target amplitude by adding a current to each IB2 on
top of gain_mirror's fixed 18.2 uA. k then falls from its start-up value of about 2.2 to
where the ring's loop gain at the target is one, and OTA1's limiter only acts while the
ring grows. The block sits in `spice/euphony.spice` beside the core, as a schematic, until
the core's layout takes it in.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| VCM | in | DC level of the detector's inputs, no current |
| PHA, PHB, PHC | in | the phase outputs, through 2.5 pF each |
| IBIAS | in | 2.5 uA from gm_bias (IAMP) |
| EN | in | low: no current, integrator emptied |
| PRESET | in | high: integrator held at the preset current |
| IKA, IKB, IKC | out | added current into IB2A..C, the NMOS diodes of OTA2's tail |

**Detector.** Each phase reaches a node X through a 2.5 pF MIM, and each X takes its DC
from VCM through its own 1 MOhm, so no DC offset of a phase reads as amplitude. A star of
res_high_po (500 kOhm a half) gives the mean N of the three X and taps halfway to it
(+v/2), and three more chains give the midpoint of each pair (-v/2 of the third phase).
Six source-coupled nfet_01v8_lvt followers (W/L 32/1, deep weak inversion like OTA1's
pair) on these six levels give S, a soft maximum of |v|/2 with a ripple at 6 f0, and six
equal followers at N with half the tail give SR. S equals SR where the time average of
ln of the mean of exp(v_k / n UT) over the six levels equals ln 2, which is at
x = A / (2 n UT) near 2, so the target follows n UT, the tanh scale of OTA1's own pair.
Each PH sees about 200 kOhm through 2.5 pF.

**Loop.** A standard-Vt PMOS pair (W/L 32/4, 1 uA) compares S with SR into VREG, which
carries RZ (0.9 MOhm) in series with CREG (1 pF) and CF (6 um square) against the ripple.
VREG drives an lvt NMOS with 25 kOhm of degeneration into a PMOS diode with three 1:1
outputs. While PRESET is high, VREG and CREG are tied to VPRE, the gate of two copies of
that NMOS on half its resistor fed with 5 uA, so the loop starts from about 2.5 uA of
added current. EN low pulls VREG and CREG to VSS and the output gates to VDD.

The ring with the regulator (osc at each corner, mid code, extracted core with
amp_control as schematic, no mismatch; the added current and the block's supply current
from a copy of the osc deck that also saves them):

| Corner | Added IB2 | Amplitude | THD | Frequency | Start-up | Rail room | amp_control current |
|---|---|---|---|---|---|---|---|
| tt | 4.26 uA | 139.4 mV | 1.51 % | 1.970 MHz | 3.05 us | 601 mV | 20.5 uA |
| ss_hot | 2.73 uA | 177.9 mV | 1.72 % | 1.441 MHz | 3.82 us | 562 mV | 14.5 uA |
| ss_cold | 3.89 uA | 110.8 mV | 1.24 % | 1.532 MHz | 4.90 us | 477 mV | 18.0 uA |
| ff_cold | 5.26 uA | 113.5 mV | 1.38 % | 2.406 MHz | 2.49 us | 404 mV | 24.5 uA |
| ff_hot | 5.41 uA | 182.5 mV | 2.35 % | 2.277 MHz | 1.98 us | 721 mV | 26.9 uA |

The block's current includes its three outputs (three times the added IB2) and leaves out
the 2.5 uA of IAMP. Power at tt is 1.607 mW, against 1.461 mW before, mostly in OTA2,
whose currents follow IB2. The osc run at tt before amp_control gave 295.7 mV, 5.51 % THD
and 1.787 MHz. The ripple of IKA over the last 2 us is 40 nA peak to peak at tt and 73 nA at
ff_hot, 0.2 to 0.3 % of IB2. Powerdown at ff_hot gives 1.738 uA (1.668 uA before).

From -40 to 125 C the amplitude rises by 1.61 times at both ss and ff, against 1.71 for
a pure PTAT law, so the target runs slightly under the OTAs' scale. THD at 125 C stays
under 2.5 % (2.35 % at ff_hot), and at -40 C the amplitude stays over 100 mV (110.8 mV at
ss_cold). Over the 20 mismatch samples at tt (osc) the rms of the three phases'
amplitudes is 141.2 mV with a sigma of 6.6 mV (128 to 151 mV), while the smallest phase
ranges from 106 to 147 mV, since the phase offsets (up to 211 mV in sample 16) leave the
three phases unequal.

**Target slope and the held frequency.** The trim bench with amp_control (extracted core)
holds its code with a drift of 13.1 % at ss_hot (code 62, 2.314 MHz at 27 C and 1.8 V,
2.010 MHz at 125 C and 1.62 V), 6.5 % at ss_cold, 7.6 % at ff_hot and 2.1 % at ff_cold,
with THD from 1.60 % (tt) to 2.48 % (ss_hot). A PTAT target keeps the OTAs' compression
constant, but at a fixed temperature the frequency also falls with the amplitude in volts
(4 to 7 % for each 100 mV), so the larger amplitude at 125 C adds to the ring's own drift.
To see how much the slope can buy, we changed the replica tail in copies of the osc decks
at the mid code (scratch): at ss_hot a target lowered from 177.9 to 110.6 mV raised the
frequency by 2.9 % and brought THD from 1.72 to 0.85 %, and at ss_cold a target raised from
110.8 to 131.1 mV lowered it by 1.3 % and raised THD from 1.24 to 1.67 %. A target held
near 140 mV at both ends would therefore gain about 1.6 points at ss_hot and lose about 1.9
at ss_cold, which is not enough for 9 % by itself. It needs a
temperature-flat offset in the detector (an IREF current through poly), so the bias would
come from gain_mirror instead of gm_bias. The PTAT target stays until the DAC's PTAT share
is reworked for the regulated ring.

`regulator_range` gives the ends of the added current per output (schematic block bench):
under 0.01 uA with the ring off at every corner, and at most 22.2 uA (tt), 8.8 uA (ss_hot),
15.1 uA (ss_cold), 32.2 uA (ff_cold) and 26.0 uA (ff_hot). The preset gives 2.59 uA at
tt, 1.68 uA at ss_cold and 3.77 uA at ff_hot.

**Plant and loop figures.** The plant is the envelope's answer to the added current. Copies
of the osc deck with a fixed extra IB2 from ideal sources (a diagnosis, not a bench)
stepped by 0.2 uA at 8 us gave 41 mV per uA at tt and ss_cold and 39 mV per uA at
ff_hot, with a lag of 0.8, 1.1 and 0.5 us. The loop figures below come from the
`regulation` bench (a step of the target in the running ring, extracted core): a
first-order plant with the loop's integrator, zero (0.91 us) and CF pole (2.2 MHz) was
fitted to each envelope step by least squares, which gives the integral gain and the plant
lag, and from them the crossover and the phase margin. The fit is our own analysis of the
bench's records and is not part of the repository.

| Corner | Step | Overshoot | Settling to 2 % | Integral gain | Crossover | Margin |
|---|---|---|---|---|---|---|
| tt | 13.2 % | 0.46 % | 0.86 us | 1.9e6 /s | 277 kHz | 81 deg |
| ss_hot | 10.9 % | 0.74 % | 1.13 us | 1.3e6 /s | 193 kHz | 82 deg |
| ss_cold | 11.4 % | 0.47 % | 1.42 us | 1.2e6 /s | 152 kHz | 75 deg |
| ff_cold | 15.1 % | 0.08 % | 0.65 us | 2.5e6 /s | 363 kHz | 79 deg |
| ff_hot | 13.8 % | 0.18 % | 0.58 us | 2.5e6 /s | 435 kHz | 82 deg |

The planted fault `regulator_zero_shorted` puts CREG straight on VREG, which leaves RZ out
of the loop. On a patched copy the regulation bench gives 24.7 % overshoot at tt and
21.8 % at ff_hot, over the 20 % row, and 4.9 % at ss_cold.

**The level before the step.** The regulation bench took the envelope's level in the
microsecond before the target step at 7.5 us, while a slow corner or a faulted ring could
still be moving there (the faulted ring at ss_cold read a 38 % step). The step now comes at
9.5 us, and the post script prints the envelope's change over the microsecond that ends a
period before the step (drift_pct, the envelope being a two-period average). A ring still
moving at the step is then a failed figure on its own row (regulation_drift, at most 2 %,
the settling band), not an error that would leave a planted fault uncaught. From the
regulation bench (extracted core, this revision):

| Corner | Design: overshoot, settling, drift | regulator_zero_shorted: overshoot, settling, drift |
|---|---|---|
| tt | 0.93 %, 1.15 us, 0.02 % | 6.21 %, 1.97 us, 1.61 % |
| ss_cold | 1.54 %, 1.89 us, 0.63 % | 0.64 %, 2.68 us, 2.33 % |
| ff_cold | 0.28 %, 0.92 us, 0.02 % | 21.3 %, 2.81 us, 1.83 % |

The fault is caught at ff_cold on a settled ring (21.3 % against the 20 % row, drift
under 2 %); at ss_cold the faulted ring is still moving at 9.5 us and fails the drift row.

**Ratios from finger counts.** The replica tail was first drawn as W 4 in four fingers
against a main tail of W 9 in nine fingers. The kit bins its models by total width, so the
two used different models and the replica carried 0.227 uA instead of 0.444 uA (scratch
block run at tt). Every ratio in the block now comes from repeated equal instances.

**A broken model bin.** pfet_01v8 at W 4 L 4 in two fingers stops ngspice with a negative
Vsat at every temperature (scratch block run). The PMOS mirrors are pfet_01v8_lvt units of
W/L 4/4, which also leave the outputs more room into IB2.

**A slow pole near the zero.** The first loop had CREG 2.7 pF, RZ 0.8 MOhm and the
error amplifier at 1 uA, an integral gain near 1e6 per second. After start-up the envelope
took 9 us to fall from 167 mV to 139 mV at tt (osc, extracted core), because the closed
loop kept a pole near the zero at 2.2 us. CREG went to 1 pF and RZ to 0.9 MOhm.

**Offsets read as amplitude.** With the star straight on the phase outputs, the 20
mismatch samples at tt (osc) gave 77 to 161 mV, and sample 16 stopped: its outputs sat
+207, -71 and -14 mV from VCM, the detector read that as amplitude over the target and
raised the added current until the ring died. The inputs are now coupled through 2.5 pF.

**Common-mode current through the star.** The first coupled version biased only N from
VCM, through 500 kOhm. The coupling capacitors' common-mode charge then flowed through the
star's halves and moved the taps against N with a time constant of about 5 us, and the
amplitude was still falling (121 to 115 mV from 7 to 11.5 us) at ss_cold (osc). Each X now
has its own 1 MOhm to VCM and N carries no current, and the same run settles within 0.1 %
by 8 us.

**Detector mismatch.** With lvt followers of W/L 8/1, an lvt pair of W/L 8/2 and bias
units of W/L 2/4, a scratch block bench with ideal three-phase sources and a fixed plant
of 40 mV per uA gave a sigma of 12.1 mV in the regulated amplitude over 12 seeds at tt.
The lvt pair was most of it. A standard-Vt pair of W/L 32/4, followers of W/L 32/1 and
units of W/L 4/8 bring it to 3.1 mV.

**Ringing at ff_hot.** With the larger pair the error amplifier at 2 uA reached an
integral gain of 5.9e6 per second and a crossover near 800 kHz at ff_hot, and the
envelope rang at about 1 MHz after the target step, with 16 % overshoot (regulation,
ff_hot). At 1 uA the crossover is 435 kHz and the overshoot 0.18 %.

**The drawn detector read low.** With amp_control drawn in one row in the order of its
table, the followers sat at one end and the 100 um resistor chains at the other, so each tap
(TA..TC, MA..MC) and the star point N carried a metal3 track of several hundred microns:
150 to 200 fF on nodes of about 250 kOhm, a pole near 4 MHz. The detector then read the
phases low and late, and the ring settled at 182 mV with 2.55 % THD at tt (osc, extracted
core, against 150 mV with the regulator as schematic). The row now places the coupling
MIMs, then the chains with the star and midpoint chains last, then the followers beside
them. The taps fell to 30 to 48 fF and N to 79 fF, and the ring settles at 150 mV with
1.75 % THD at tt (osc, extracted core). The model's run of amp_control carries the drawn
regulator's wiring (euphony.blocks.regulator_copy), which puts its amplitude at 154 mV.

**The regulator's row was 991 um long.** The leaf drawer put every device of a cell in one
row, and amp_control's 105 resistor units of L 100, six MIM units and 120 bias fingers of
L 4 to 8 made it 991 um by 123 um, three times as wide as a section. The core's bounding
box grew from 0.18 to 0.62 mm2 (core.area_um2 621,750 um2 in the clean-clone sign-off
run), most of it empty beside the sections. The drawer now takes row breaks (a `|` in a
cell's placement list) and lays every row over its own channel of tracks, with a metal4
riser for each net that is used in more than one row. amp_control is drawn in four rows:
the PMOS bias, switches and the error amplifier's pair, then the NMOS bias, then the
detector's chains with the followers beside them, and the MIMs on top. The taps and N
stay inside one channel as before (TA..TC 30 to 31 fF, MA..MC 42 to 46 fF, N 69 fF,
extracted). The block is 330 um by 207 um and the core 385 um by 684 um, 0.263 mm2. The
other leaves are drawn exactly as before (their GDS XOR to nothing).

**The bias woke after the release.** PB carried 14 PMOS units of W/L 4/4 (about 1.9 pF)
pulled down by 1 uA, the error amplifier's tail CSO then charged the pair at 1 uA, and
the followers' sources S and SR, which float high while the block is off, came down on
their own tails of 1 and 0.5 uA. At ss_cold IAMP itself is up only about 2 us after EN
and PRESET falls near 2.7 us, so the loop was still open while the ring grew. PB now
has a diode of six units pulled by 3 uA (the same 0.5 uA a unit, so every copy keeps its
current), and while PRESET is high eight light W/L 2/2 units add about 4 uA into CSO and
two W/L 4/1 units pull about 4 uA each from S and SR, equal so that they fall together.
At the release CSO is within 60 mV of its level and S and SR have come down from their
off-state levels at ss_cold, ss_hot and ff_hot. The envelope's peak
over its final value and the start-up time (copies of the osc deck at the mid code with
amp_control's nodes saved, extracted core):

| Corner | Before: peak, start-up | After: peak, start-up |
|---|---|---|
| ss_cold | 165.3 mV, 38.4 % over 119.4 mV, 4.60 us | 158.1 mV, 31.2 % over 120.5 mV, 5.22 us |
| ss_hot | 192.6 mV, 8.2 % over 178.1 mV, 3.89 us | 230.5 mV, 28.0 % over 180.1 mV, 4.21 us |
| ff_hot | 229.8 mV, 17.4 % over 195.8 mV, 2.29 us | 278.1 mV, 40.4 % over 198.1 mV, 2.96 us |

With the loop awake the overshoot is no longer the preset's but the loop's own. During
the growth the amplitude is far under the target, the error amplifier's output current
flows through RZ, and VREG drops 0.2 to 0.3 V under VINT (ss_hot: 0.54 V on
VINT, 0.34 V on VREG 0.3 us after the release), which takes away most of the added
current until the ring has overshot. Before, the sleeping amplifier left VREG on the
preset, which at ss_hot and ff_hot happened to sit near the final level. A start-up
overshoot under about 20 % therefore needs the loop's proportional path sized for this
large error (the error amplifier's current against RZ), which belongs to the loop's
redesign with the soft limiter.

**The held frequency at ss_hot with the regulated ring.** The target rises with absolute
temperature, as the OTAs' scale does, so at 125 C and 1.62 V PH sits near 197 mV against
152 mV at 27 C and 1.8 V, and the frequency falls about 3 % more than before. In trim runs
of this revision before OTA2's redraw (code 48 at ss_hot) the held frequency fell from
1.995 to 1.743 MHz, 12.6 % against the 10 % row, where the limiter alone gave 9.40 %; in
the clean-clone sign-off run (code 49) it falls 13.37 %. A
flatter target trades this point for ss_cold (about 1.6 points gained at ss_hot and 1.9
lost at ss_cold, scratch runs), because both ss corners sit at 1.62 V and fall with the
supply. The replica of OTA1's own pair and a PTAT share of 55 % later took it to 5.91 %
(trim at ss_hot, code 47, see Held frequency).

**The regulator loses the amplitude at ff, 125 C and 1.62 V.** At the crossing of ff
devices with the low supply when hot (make crossings, extracted core) the ring at the mid
code settles at 305 mV with 7.4 % THD and 47 mV of offset, against 199 mV and 2.26 % at
ff_hot (1.98 V), and the trim's held run there falls 22.4 %. The regulator is not
holding its target at that crossing. The same osc run on the schematic holds 190 mV with
2.8 % THD and 12.8 mV of offset (signoff sim with --schematic), and regulator_range still
gives 19.9 uA there, so the headroom that we first suspected is not the cause.

**What the drawing adds at ff, 125 C and 1.62 V.** We split the crossing on scratch copies
of the osc deck at the mid code, with groups of the extracted wiring capacitors taken out
(extracted core before the fold; these copies ran without the bench's ngspice settings,
and there the drawn core gives 302 mV and the schematic 196 mV). The devices are not the
cause: the extracted transistors, resistors and MIMs equal the schematic's finger by
finger, the extra junction area sits on dummies tied to their own nets, and the extracted
core without any wiring capacitance gives 196 mV and 3.5 % THD. amp_control's own wiring
is not it either (302 mV without it). The lag is spread over two groups, each worth about
half: OTA1's inner nodes (246 mV without them, mostly the pair drains, mirrors and
cascodes) and the three V1 nets (246 mV without their 190 to 210 fF each, of which 42 fF
goes to VSS, 26 fF to VDD, 21 fF to the V2 of the section that drives it and 24 fF to the
next V1). The ring then runs at 1.81 MHz against 2.66 MHz on the schematic and stays
clipped at VCM + 250 mV, with VREG at its top (1.35 V under CSO at 1.40 V). More current
does not take it out: 4 uA added to each IB2 by ideal sources (a diagnosis copy with the
bench's settings) gave 318 mV instead of 305 mV, and a copy with MPD and MKA..C doubled
gave 307 mV, so amp_control's range is not what is missing. Moving the preset next to the
sections shortened the V1 nets only to 177 to 197 fF, and the crossing still gives
301 mV and 7.3 % THD (osc, ff_hot_low_vdd, extracted core, this revision). Not mended.
The case is kept as the row thd_hot_low_supply (osc at ff_hot with VDD at 1.62 V), and
the lag has to come back out of OTA1's inner wiring and the V1 nets.

**k at the hot corners with the NMOS replica.** The old replica pair and OTA2 were both
PMOS, so k = I_rep/(N IB2) was a ratio of currents. The new replica sets R from the slope
factor of OTA1's NMOS pair, while gm2 still comes from OTA2's PMOS pair, and k now moves
with temperature: section_gain at the mid code (schematic) gives 1.900 at ss_hot against
2.155 before, 1.984 at ff_hot against 2.112, 2.176 at ss_cold and 2.134 at tt. The ring
still starts at every corner (osc, extracted core: 3.13 us at ss_hot), but at ss_hot the
regulator has almost nothing left to remove, and with the replica's offset a sample whose
R sits 2 sigma high would settle under 100 mV there (review copies of osc at ss_hot with
ITEST lowered: 121.7 mV at R + 5.9 %, 71.7 mV at R + 9.2 %). A share of the fixed IB2
mirror that follows the NMOS replica would re-centre k. Not done in this revision.

**A softer limiter, tried and not taken.** THD over the 20 mismatch samples comes from the
output offsets (20 to 70 mV at PH), which put OTA1's limiter off centre so that its limited
output carries second harmonic. The limiter pair sits on the taps at 3/10 and 7/10 of the
attenuator (share 0.4) with half the main pair's tail, so at the 140 mV target its tanh
argument is x = 0.84. We moved it onto the main pair's taps (share 0.2) at the main pair's
size and tail (IB1), which halves x to 0.42 and keeps the small-signal gain on OUTN, with a
soft clamp on OUTN (the next V1) from a VCM divider as the backstop. osc over the 20
samples at tt (extracted core) then gave 3.14 % at worst (sample 9, next 2.61 %), against
8.03 %, and 0.87 to 1.0 % at tt without mismatch, but the limiter's compression was also
the envelope's restoring term. The envelope became an integrator (about 50 mV per uA per
us of added IB2 at tt), the old loop overshot 50 % (regulation, tt), and the ring grew far
over the target at the release because the preset had not finished charging CREG. Four
loops were tried (the last an lvt error pair with 100 kOhm in each source, RZ 0.9 MOhm,
CREG 2 pF, CF 3.5 um square, the preset fed with 10 uA). The best of them met start-up
(3.96 to 7.97 us), rail room (434 mV at worst) and overshoot (16.2 % at worst) at every
corner, but the envelope was still moving when the target stepped at 9.5 us: drift 2.38 %
at tt and 8.02 % at ss_cold against the 2 % row, and 3.09 us of settling at ss_cold
(regulation, extracted core). The added current that the soft limiter needs at the target
runs from about 3.5 uA at ss_hot to about 9 uA at the other corners, so no single preset
suits them all: a larger preset stopped the ring at ss_hot, and a later release did too.
Those rows were met with the old limiter, so the old limiter stays, and thd_mismatch stays
on the pending list. A preset that follows each corner's need (from the same replica that
sets the target, say) is the next step. An intermediate limiter at x = 0.63 (taps 3 and 6,
two thirds of IB1) started no faster at ss_cold (8.08 us) and raised THD at ss to 1.9 to
2.2 %.

**The regulator at its lower end at ss_hot.** With the new servo replica the ring at ss_hot
needs almost no added IB2 at the target, so the regulation bench's target step (30 kOhm in
series with each detector input) moves the envelope only 3.1 % there, against 11.7 to
15.8 % at the other corners (regulation, extracted core). The loop is at the end of its
range and the limiter holds the amplitude, at 182 mV and 1.87 % THD (osc, ss_hot). The planted
fault regulator_zero_shorted then moves the envelope only 1.6 % at ss_hot, which the post
script reports as an error (no step), and at ff_cold it gives 19.4 % of overshoot, under
the 20 % row (0.36 % on the design). The fault is a listed miss until the loop has range
at every corner again.

**The mid code at tt after OTA2's redraw.** The regulated ring ran at 1.960 MHz at the mid
code at tt before OTA2's attenuator went to L 7.2 and at 1.926 MHz after it (osc, extracted
core), 3.7 % under 2.0 MHz, a little outside the 3 % that centring the trim range aimed at.
frequency_typ (1.7 to 2.3 MHz) holds, and the trim keeps codes 20 to 49 at the corners.

## Departures from the plan

**Replica pair's common mode.** The servo's replica pair is OTA1's own device at OTA1's
density, but its dividers return X and Y toward VCM at OTA1's share of 1/5, so its gates
sit at VCM - (VCM - VR)/5, about 90 mV under OTA1's common mode, and its sources 90 mV
lower too. gm1 R over IB1/I_rep stays within about 2 to 3 % over temperature instead of
the 1.5 % of the plan (see Held frequency).

**gm_bias core devices.** The op-amp's input pair is pfet_01v8_lvt, but gm_bias's
constant-gm core is built from plain pfet_01v8. B then follows 1/(Rb Cc) only as far as
the two device kinds track, and the PTAT share of the DAC takes the difference.

**mos_resistor distortion.** R is two nfet_01v8_lvt W 3.5 L 8 in parallel with their
drain and source swapped. The square law cancels only to first order, and with VC near
1.39 V (servo_loop, tt) the residual second harmonic is of the order of the signal over
four overdrives. This adds to the limiter's THD and is not budgeted separately yet.

**Counter pins.** The counter also brings out its count, COUNT[9:0], so that a tester can
read the nearer of two codes directly, and it takes EN as its reset. A clear from EN or TM
is asserted at once and released on the second CLK edge after both are high.

## Model

The model's runs below are at code 32 or the trimmed code on the extracted core, against
the trim bench's transistor runs of the same code and condition (build/run_main/final2,
before the op-amp's RD). The model was run through euphony/model.py's predict, the code
that the model bench calls, on the extracted netlist of those runs.

**The small-signal ring runs 15 % fast.** Closing the three sections' small-signal
responses in a ring gives 2.08 MHz at code 32 and tt, where the transistors run at
1.80 MHz. At 300 mV of PH OTA1 compresses, and the compressed blocks lose phase. The model
now drives the three sections with sines of rising amplitude (model_drive) and takes each
block's describing response over its small-signal one, which gives 1.79 MHz and 308 mV
against 1.80 MHz and 304 mV. A describing function of OTA1 alone, from a DC sweep, left
the schematic ring 10 % fast and its amplitude at 116 mV against 178 mV, and the sweep
took 200 s.

**The op-amp's gain depends on how the section is fed.** Read as PH / (V1 - V2) with
OTA1's input driven through its series source, the op-amp's gain was 1.4 degrees short
of the same op-amp fed at V1 (-91.3 against -92.7 degrees at 2.45 MHz, schematic). The
injected source moves OTA1's gate apart from PH, and its gate current then loads PH
through the op-amp's output resistance. 1.4 degrees is about 6 % of frequency. Every
response is now read with V1 fed by a current, as the previous section feeds it.

**One section alone moves VR and VCM.** A single section's currents into VR and VCM move
both nodes (7 mV and 3 mV at 170 mV of PH), which the three phases of the ring cancel.
The block decks drive the three sections 120 degrees apart.

**The drive frequency matters.** The compressed blocks' phase moves with frequency. At
ss, code 59, the drive at the small-signal 2.38 MHz gave 1.87 MHz and a drive at 1.95 MHz
gave 1.99 MHz, against 1.99 MHz on transistors. The drive is repeated at the solved
frequency, by secant after the second run, until the two agree within 1.5 %.

**A section without its wiring rings at 36 MHz.** At ff_cold the drive deck's sections
oscillated near 36 MHz at V1 (364 mV) with no drive at all, which put the model at
1.52 MHz against 2.00 MHz. The extracted core does not ring there. The block decks now
carry the extracted wiring of V1, V2 and PH (about 190, 60 and 100 fF), which also takes
those capacitances out of the model's equations and into its measured responses.

**The drive deck's start.** With EN high from time zero the operating point at ss left a
self-biased block off and PH collapsed. EN now rises at the start of the run, the first
step waits 6 us, and each step's fundamental is fitted together with an offset, a drift
and harmonics 2 to 5, because at ss_cold the servo still moves after 4 us and a plain
correlation over one period took the drift for signal.

**OUTN held at VR.** In the ring OUTN drives the next V1, which swings 150 to 200 mV
about VR (0.45 V), while the drive deck holds OUTN at VR. OUTN into a copy of the next
section's OTA2 gave 1.766 MHz against 1.755 MHz held at VR at ss_hot, code 59
(transistors 1.801 MHz), and 1.956 against 1.974 MHz at ss, 27 C. Neither is better at
both, so OUTN stays held at VR. The model's worst error, -2.6 % at ss_hot, has the model's
amplitude 10 % above the transistors', which points at this output.

**The op-amp's RD moved the model low.** With RD in the op-amp the model runs 2.4 % low
at ss and 27 C (code 62, 1.987 against 2.036 MHz) and 3.6 % low at ss_hot held (1.777
against 1.844 MHz), where before RD it was 1.2 and 2.5 % low (code 60). ff_cold, held,
is 2.3 % low (trim at each corner). Holding each amplitude step five periods instead of
two, in case RD's lag of about 0.9 us left the output stage unsettled, moved the ss_hot
figure by 0.1 % (1.7769 against 1.7784 MHz), so that is not the cause. The model's PH
amplitude there is 375 mV, 13 % above the ring's 331 mV, and OUTN's output swing into the next
V1 is the suspect left. With RD tied out of the model's op-amp copies (MO's gates on
IBIAS) at tt, code 43, the model moves only from 1.9819 to 1.9884 MHz (0.33 %), so RD's own
small- and large-signal figures are not what moved its error; the transistors run at
2.0252 MHz there. The extracted couplings between the three sections are the same before
and after RD (144 fF in all). model_agreement stays on the pending list.

**The model at the regulated amplitude.** The model no longer searches for a limit cycle.
amp_control is run alone against a stand-in ring whose amplitude falls 37 mV for each uA
added to IB2 (bench/model_detector.spice); where it settles is where the detector meets
its target, whatever that slope. The ring is then solved at that amplitude for its
frequency and the rise of gm2 that brings the loop gain to one. At tt the model gives
154 mV and gm2 up 22 %, against 150 mV and 4.3 uA added (26 % of IB2) on transistors
(model and osc benches, extracted core). Its frequency runs about 3 % low (1.923 against
1.988 MHz at code 33, trim at tt), so the confirmation on transistors moved three codes.
The model's small-signal ring runs at 2.03 MHz, about 5 % under the transistors'
frequency extrapolated to zero amplitude, so the error sits in the small-signal block
runs rather than in the compression.

**One drive for every code.** The first version of the regulated model shared the
large-signal drive of the first code it ran among all codes of a condition. At ss the
search runs codes whose rings lie 1.5 to 2.1 MHz apart, and a drive taken 20 % away from
the ring's frequency moves the model by several percent. A condition now keeps a drive for
each frequency that its codes need, and a code whose solved frequency lies more than 3 %
from the nearest drive gets a drive of its own.

## Test-mode counter

**SQA high at the release counted as an edge.** The first run of the self-checking bench
(Icarus, RTL, five cases, seed 7) failed 15 of 223 checks. Counts came out short by up to
one SQA period. The synchroniser flops were reset to 0, so when SQA was already high as
the clear lifted, the first sample read as a rising edge and the count started part of a
period early. About half of all measurements start that way, because SQA runs at 50 %
duty. In the whole circuit with d_cosim (testmode, tt) a copy of the deck with TM at
5.4 us instead of 5.2 us read 354 against 355.69 with the old RTL. The three flops
(sqa_meta, sqa_sync, sqa_last) are now set at the clear, so only a sampled low followed by
a high counts as an edge. The slip is kept as the planted fault counter_sync_reset_low.

**A clear held from time zero has no edge.** With EN declared low at time zero, the RTL
flops never saw a negative edge on their asynchronous clear, and every output stayed
unknown until the first clock, which the clock gate holds off while EN is low. The
silicon clears on the level, so this is a simulation hazard only. Both benches start EN
and TM unknown and drive them low 1 ns later, as at power-up.

**Checks right after a clear on the gate netlist.** The first gate-level run (kit cell
models, unit delay) failed 12 checks, all in the cycle where a clear or DONE was judged
1 ns after its cause. The benches now judge a clear 10 ns after TM or EN falls, and time
DONE from the CLK edge that raised it.

**Counter leakage in the powerdown deck.** The powerdown deck carries the counter's gate
netlist (134 cells of sky130_fd_sc_hd) with EN low, TM high and CLK running. It adds
0.133 uA at ff_hot (1.668 uA with it, 1.535 uA without). The kit's standard-cell SPICE
has no junction areas, so drain junction leakage is not in these figures. The kit's
ff_100C_1v95 Liberty gives 1.43 uW of cell leakage for the same cells, about 0.73 uA at
100 C; even doubled for 125 C the row would sit near 3 uA against its 5 uA limit.

**TM in the testmode deck.** The fixture drives TM from a DC source, and a second source
through another resistor would only split the pin. The testmode deck gives the fixture's
Vtm a PULSE with `alter @vtm[pulse]`, so TM rises at 5.2 us with the 1 ns edge and 1 kOhm
of every static pin.

**Bridge thresholds.** adc_bridge reports an unknown between in_low and in_high, and a 0
to x to 1 edge on the counter's clock is two posedges in Verilog. The deck sets both to
VDD/2, so every edge of GCLK and SQA reaches the counter as one transition.

