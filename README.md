# euphony-phase

euphony-phase is a three-phase 2 MHz sine source for the transmit coil driver of an
automotive inductive position sensor. It is built on the SKY130 1.8 V devices, runs from
1.62 to 1.98 V and -40 to 125 C, and sleeps between bursts, so it must be back at
amplitude within 10 us of EN.

The oscillator is a ring of three lossy integrators with no capacitor outside each
op-amp's own Miller capacitor. In each section a two-stage Miller op-amp integrates,
a weak-inversion OTA (OTA1) closes a local loop through a two-MOSFET electronic
resistor R, and a second OTA (OTA2) wired as a resistor 1/gm2 sets the section's DC gain
k = 1/(R gm2). Three sections in a ring oscillate at sqrt(3) gm1 R B, where B is the
op-amp's gain-bandwidth, once k passes 2. A servo holds R at a fixed multiple of a
replica pair's 1/gm, so k is a ratio of matched currents (2.2) and the frequency follows
IB1, which a 6-bit DAC trims. OTA1's output to the next section limits softly at half its
tail current, which sets the amplitude. At enable, phase A is released from a preset
offset, so start-up never waits on noise.

## Block diagram

```
 IREF ─► gain_mirror ─┬─ NREF ─► trim_dac ─ IB1A..C ─┐
                      ├─ IB2A..C ────────────────────┤
                      └─ IREP, ITEST ─► resistor_servo ─ VR, VC ─┐
 EN ──► gm_bias ─ IBOA1..3, IPTAT, ICMP, IREL          │         │
                                                       ▼         ▼
        release ─ PRESET ─►  core:  section A ─► section C ─► section B ─┐
                                       ▲                                 │
                                       └─────────────────────────────────┘
                                    PHA, PHB, PHC (2 pF ∥ 200 kΩ coil-driver inputs)
 PHA ─► comparator ─► SQA          CLK, EN, TM ─► clock_gate ─► GCLK (counter, not built)
```

Each section is one `section` subcircuit:

```
 IN ──► V1 ──┬── OTA2 (OUT on its own INN, INP = VR): 1/gm2 to VR
             └── op-amp INP             op-amp OUT = PH
 V2 ──┬── op-amp INN                          │
      ├── R (mos_resistor, gate VC) ── VR     ▼
      └── OTA1 OUTP ◄────────────── OTA1 (INP = PH, INN = VCM)
                                     OTA1 OUTN (limited) ──► OUT, the next section's IN
```

## Results

The drawn core (three sections and the preset, `layout/core.tcl`) is what osc and trim
simulate: its netlist is extracted with capacitance from the layout, and the blocks
around it (mirrors, gm_bias, DAC, servo, release, comparator, clock gate) stay schematic
with estimated wire loads on their long nets. The block benches (powerdown, section_loop,
servo_loop, bias_startup, opamp_loaded, section_gain, the offset and comparator benches)
run on the schematic. The extracted columns come from `signoff sim signoff/euphony.toml`
on this revision at tt, ss_hot, ss_cold, ff_cold and ff_hot and over the 20 fixed-seed
mismatch samples at tt, which are the runs that CI's `signoff run` repeats. The schematic
column is the same osc and trim benches at tt with `--schematic` (the core's schematic,
without wire estimates inside it).

| Row | Limit | tt, schematic core | tt, extracted core | Worst, extracted core | Bench | Status |
|---|---|---|---|---|---|---|
| Frequency at the mid code (frequency_typ) | 1.7 to 2.3 MHz | 2.449 MHz | 1.799 MHz | | osc | met |
| Frequency before trim (freq_untrimmed) | reported | 2.449 MHz | 1.799 MHz | 1.366 to 2.181 MHz | osc | |
| Frequency after trim, error (freq_trimmed) | 3 % | 0.37 % (code 20) | 0.38 % (code 41) | 0.51 % at ff_cold (code 25); ss code 59 | trim | met |
| Frequency with trim held (freq_held) | 10 % | 0.37 % | 0.38 % | 9.94 % at ss_hot | trim | met |
| Frequency held over temperature (freq_held_temp, stretch) | 4 % | 0.37 % | 0.38 % | 8.79 % at ff_hot | trim | stretch, missed |
| Start-up, EN to 10 % of final amplitude (startup) | 10 us | 2.99 us | 2.51 us | 3.51 us at ss_cold | trim | met |
| THD, worst phase (thd) | 3 % | 1.89 % | 6.13 % | 6.83 % at ff_hot | trim | pending |
| THD at typical (thd_typ, stretch) | 1 % | 1.89 % | 6.13 % | | trim | stretch, missed |
| Phase spacing error (phase_spacing) | 3 deg | 0.008 deg | 0.25 deg | 4.02 deg, sample 1 of 20 | osc | pending |
| Amplitude (amplitude) | 100 mV min | 178 mV | 304 mV | 248 mV at ss_cold | osc | met |
| Amplitude over mismatch (own row) | 100 mV min | | | 188 mV, sample 7 of 20 | osc | met |
| Start-up over mismatch (own row) | 10 us | | | 3.25 us, sample 1 of 20 | osc | met |
| THD over mismatch (own row) | 3 % | | | 16.9 %, sample 17 of 20 | osc | pending |
| Offset of a phase output from VCM (offset) | reported | 1.0 mV | 7.2 mV | 8.1 mV at the corners | osc | |
| Power at tt (power) | 3 mW | 1.46 mW | 1.46 mW | | osc | met |
| Rail room of the phase outputs from EN on (own row) | 300 mV min | 287 mV | 276 mV | 171 mV at ss_cold | osc | pending |
| Rail room of the phase outputs, settled (own row) | 300 mV min | 718 mV | 577 mV | 481 mV at ss_hot | osc | met |
| Power-down current, CLK running (powerdown) | 5 uA | 0.0049 uA, schematic | | 1.53 uA at ff_hot, schematic | powerdown | met |
| Section loop phase margin (section_stability) | 60 deg min | 86.5 deg, schematic | | 83.3 deg at ff_hot, schematic | section_loop | met |
| Servo loop phase margin (servo_stability) | 60 deg min | 75.6 deg, schematic | | 67.0 deg at ff_cold, schematic | servo_loop | met |
| Bias start-up (bias_startup) | 2 us | 0.81 us, schematic | | 1.20 us at ss_hot, schematic | bias_startup | met |
| Model agreement (model_agreement) | 3 % | | | | trim | pending, no model yet |
| Core area (area) | reported | | 190,200 um2 | | core.toml | |

signoff labels every row of these runs "on the schematic", because the blocks around the
core are schematic. The core in osc and trim is the extracted one, which `signoff run
signoff/core.toml` also checks by itself: zero DRC errors in KLayout and Magic, an LVS
match, and its own row, the phase spacing of the extracted ring (core_ring), at tt, ss_hot
and ff_cold.

The extracted core runs about 25 % slower than its schematic at the same code and with
about three times the THD. OTA1's load nodes run at a few microamps and take 40 to 70 fF
of wiring each, and each degree of lag in a section costs about 4 % of frequency and
raises the limiter's THD. The trim takes up the frequency, but THD stays over 3 % until
OTA1 is reworked; the design notes have the attempts. The block parameters that the model
will use (opamp_gbw, opamp_dc_gain, section_gm1r, section_k and others) print as reported
rows of the same runs, and `doc/crossings.md` records the runs at the crossings of the
ranges.

![osc at tt](doc/osc_tt.png)

The plot shows the three outputs of the osc run at tt from EN; it is drawn by
`doc/plot_startup.py` from that run's raw file. The layout of the core, drawn by
`layout/core_png.py` from the GDS:

![core layout](doc/core_layout.png)

## Running it

| Command | What it does |
|---|---|
| `make typ` | the whole circuit from EN at the mid code, typical corner: frequency, amplitude, THD, phase spacing, start-up and power |
| `make check` | the measurement tests, the layout, then `signoff run` on every configuration in `signoff/` (this is the test command, and what CI runs) |
| `make corners`, `make mc` | the osc bench at every corner, and over 20 fixed-seed mismatch samples at tt |
| `make trim CORNER=ss_hot` | the trim bench at one corner: code, trimmed and held frequency, THD and start-up |
| `make layout` | draws the core from `layout/core.tcl` in Magic, into `build/layout/` |
| `make core` | the layout, `signoff run signoff/core.toml` (DRC, LVS, extraction and its row), then osc and trim on the extracted core at tt |
| `make crossings` | outside CI: the block benches, osc and trim at the four crossings of supply, temperature and passives, written to `doc/crossings.md` |

The project needs ngspice, xschem, Magic, netgen, KLayout, the SKY130 kit at `$PDK_ROOT`
and the sign-off command `signoff`, which judges every row. Only a run whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, and the project's `xschemrc` |
| `spice/` | `section`, `core` and `euphony`, hand-written SPICE above the leaf cells |
| `layout/` | `core.tcl`, the Magic script that draws the core, and the script that draws its picture |
| `bench/` | one ngspice deck per bench, their shared pin sources, the trim command, and the crossing corners with their table writer |
| `euphony/` | the measurement module that reads ngspice raw files |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `tests/` | pytest tests, `cases/` (synthetic raw files and their generator), `faults/` (planted bugs) |
| `doc/` | the review table, the design notes, the crossings record, and the plots with their scripts |


## Pending

Everything that is not met or not built yet is listed in `signoff/pending`, which CI
prints after the sign-off run:

| Item | Why it is open |
|---|---|
| thd | 5.8 to 6.8 % on the extracted core at every corner, from the wiring lag at OTA1's load nodes |
| phase_spacing, THD over mismatch | the offsets of OTA2, OTA1 and the op-amp put the outputs off VCM and the limiter off centre (about 170 mV at PH at three sigma against about 25 mV for 3 % THD) |
| rail room from EN on | at ss_cold the op-amps wake before the servo has raised VC, and an output comes within 171 mV of a rail |
| model_agreement | the Python model is not built yet |
| the counter and its rows | freq_counter, its bench and its flow are not built yet |
| two planted faults | in the model and the logic, which come with those parts |
