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

Figures from the sign-off run of this revision (`signoff run signoff/euphony.toml`, as
CI runs it on a clean clone), all on the schematic netlists with estimated wire loads.
The tt column is the osc, trim or block bench at tt (1.8 V, 27 C). The worst column is
the worst over tt, ss_hot, ss_cold, ff_cold and ff_hot, or over 20 mismatch samples at tt
where the row says so.

| Row | Limit | tt | Worst | Bench | Status |
|---|---|---|---|---|---|
| Frequency at the mid code (frequency_typ) | 1.7 to 2.3 MHz | 2.209 MHz | | osc | met |
| Frequency before trim (freq_untrimmed) | reported | 2.209 MHz | 1.579 to 2.856 MHz | osc | |
| Frequency after trim, error (freq_trimmed) | 3 % | 0.83 % (code 26) | 0.93 % at ff_cold (code 12) | trim | met |
| Frequency with trim held (freq_held) | 10 % | 0.83 % | 12.95 % at ss_cold | trim | pending |
| Frequency held over temperature (freq_held_temp, stretch) | 4 % | 0.83 % | 11.26 % at ff_hot | trim | stretch, missed |
| Start-up, EN to 10 % of final amplitude (startup) | 10 us | 2.98 us | 2.98 us at tt | trim | met |
| THD, worst phase (thd) | 3 % | 1.95 % | 2.40 % at ss_cold | trim | met |
| THD at typical (thd_typ, stretch) | 1 % | 1.95 % | | trim | stretch, missed |
| Phase spacing error (phase_spacing) | 3 deg | 0.024 deg | 3.37 deg, sample 7 of 20 | osc | pending |
| Amplitude (amplitude) | 100 mV min | 182 mV | 172 mV at ss_hot | osc | met |
| Amplitude over mismatch (own row) | 100 mV min | | 81.7 mV, sample 13 of 20 | osc | pending |
| Start-up over mismatch (own row) | 10 us | | 5.20 us, sample 18 of 20 | osc | met |
| Offset of a phase output from VCM (offset) | reported | 1.5 mV | 7.2 mV at the corners; 100 mV over 20 mismatch samples (`make mc`) | osc | |
| Power at tt (power) | 3 mW | 1.49 mW | | osc | met |
| Power-down current, CLK running (powerdown) | 5 uA | 0.0026 uA | 1.52 uA at ff_hot | powerdown | met |
| Section loop phase margin (section_stability) | 60 deg min | 86.4 deg | 84.1 deg at ff_hot | section_loop | met |
| Servo loop phase margin (servo_stability) | 60 deg min | 75.6 deg | 67.0 deg at ff_cold | servo_loop | met |
| Bias start-up (bias_startup) | 2 us | 0.55 us | 0.74 us at ss_hot | bias_startup | met |
| Rail room of the phase outputs, settled (own row) | 300 mV min | 713 mV | 630 mV at ss_cold | osc | met |
| Rail room of the phase outputs from EN on (own row) | 300 mV min | 200 mV | 51.7 mV at ff_cold | osc | pending |
| Model agreement (model_agreement) | 3 % | | | trim | pending, no model yet |

At tt the servo holds VC at 1.391 V, 0.409 V below VDD (servo_loop), and the section's
local loop crosses unity at 1.26 MHz (section_loop). The plot shows the three outputs of
the osc run at tt from EN; it is drawn by `doc/plot_startup.py` from that run's raw file.

![osc at tt](doc/osc_tt.png)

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
| phase_spacing, amplitude over mismatch | OTA2's offset reaches the phase outputs multiplied by about 20 (its 1/5 attenuator, then 1/(gm1 R)), which leaves the outputs 28 to 100 mV off VCM and the limiter off centre |
| freq_held | 12.95 % at ss_cold and 11.99 % at ss_hot, where the frequency falls with supply as well as with temperature |
| rail room from EN on | the preset hold and the bias start bring an output within 52 mV of a rail at ff_cold, 200 mV at tt |
| model_agreement | the Python model is not built yet |
| the counter and its rows | freq_counter, its bench and its flow are not built yet |
| the drawn core | the Magic script, DRC, LVS and the extracted benches come with the layout |
| three planted faults | in the model, the layout and the logic, which come with those parts |
