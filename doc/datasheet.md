# euphony-phase datasheet

euphony-phase is a three-phase 2 MHz sine source for the transmit coil driver of an
inductive position sensor. It is built on the SKY130 1.8 V devices. Three lossy
integrators in a ring make three sines, 120 degrees apart, centred on VCM. The IP runs in
bursts and sleeps between them, so it must be back at amplitude within 10 us of EN.

Each section of the ring is a two-stage Miller op-amp whose dominant pole integrates, a
weak-inversion OTA that closes a local loop through a two-MOSFET electronic resistor R,
and a second OTA that sets the section's DC gain k = 1/(R gm2). A servo holds R at a fixed
multiple of a replica pair's 1/gm, so k is a ratio of matched currents and the frequency
follows the bias current IB1 of the first OTA, which a 6-bit DAC sets. The first OTA's
output to the next section limits softly, which stops the growth at start-up. Then the
amplitude regulator (amp_control) raises the second OTA's current until the outputs sit at
a target that follows the OTAs' own scale, about 150 mV at 27 C. A comparator
squares PHA into SQA, and in test mode a counter measures SQA against the 10 MHz clock, so
a tester can trim the frequency without an analog probe.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | supply and ground, one substrate ground |
| IREF | in | 10 uA sunk | reference current from the sensor chip's bias block, opened when EN is low |
| VCM | in | VDD/2 | mid-rail reference |
| EN | in | logic | high runs the IP, low powers it down and clears the counter |
| TRIM[5:0] | in | logic | frequency trim code, mid code 32 |
| TM | in | logic | test mode, passes CLK and SQA to the counter |
| CLK | in | logic, 10 MHz | counter clock, may keep running in power-down |
| WIN_LO[9:0], WIN_HI[9:0] | in | logic | count window of the counter |
| PHA, PHB, PHC | out | sine about VCM | three-phase outputs to the coil driver, PHB lags PHA and PHC lags PHB by 120 degrees |
| SQA | out | logic | PHA squared against VCM |
| COUNT[9:0] | out | logic | CLK periods over 64 periods of SQA |
| DONE | out | logic | the count is complete and held |
| BELOW, ABOVE | out | logic | the count is below WIN_LO or above WIN_HI |

Logic pins swing from VSS to VDD. The figures were taken with every static input driven
through 1 kOhm and CLK with 1 ns edges through 200 Ohm.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| IREF | 10 uA, from a PMOS mirror on VDD |
| VCM | VDD/2 through 2 kOhm, 10 pF at the pin |
| CLK | 10 MHz, 0 to VDD |
| Load on each of PHA, PHB, PHC | 2 pF to VSS and 200 kOhm to VCM |

Every figure below holds for these conditions, except with ff transistors hot at low
supply. At ff, 125 C and 1.62 V the ring loses its amplitude regulation (held frequency
24 %, THD 7.8 % at the mid code), which is listed as unmet. The held frequency is the trim
bench's at the crossing ff_hot_low_vdd (`make crossings`, `doc/crossings.md`), and the THD
is the osc bench's thd_hot_low_supply row in the sign-off run that the rows table names,
both on the extracted core.

The corners of the sign-off run are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold
(1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C), with the passives at
the end that goes with the transistors. The figures hold at typical, slow and fast
transistors with the passives that follow them. With fast NMOS and slow PMOS (fs), hot and
at low supply, the ring loses its amplitude regulation and clips. With ff transistors and
high passives at 125 C and 1.62 V its THD passes the 3 % row: 3.6 % at the mid code at
the crossing ff_hot_high_rc at 1.62 V (`make crossings`, osc, extracted core). Neither
case is a corner of the sign-off run, and no bench of the project runs fs transistors.
The trim code is always set at 27 C and 1.8 V and then held at the corner's own supply and
temperature.

## Performance

`make datasheet` writes the table from the run folders named above it, which for a release
are those of the sign-off run. A row that those runs did not reach reads "not run". Every
row gives its typical value (tt) and its worst value with the corner or mismatch sample
where it occurs. Phase spacing is read from the phases of the three fundamentals over the
whole periods in the last eight periods of the record, the window in which THD is taken,
not from zero crossings, which each phase's harmonics and offset move. The Netlist column
says what was simulated. The drawn core (three sections and the preset) is extracted from
the layout with its capacitance in every bench that holds the whole IP (osc, trim, testmode,
powerdown, regulation), while the blocks around it (mirrors, bias, DAC, servo, release, comparator,
clock gate) stay schematic with estimated wire loads. The benches of single blocks and
sections run on the schematic. signoff
prints "on the schematic" for every row of this configuration, because some blocks of each
bench are schematic. The Status column leaves those words out where the Netlist column names
the drawn core.

In this revision the table comes from the sign-off run of CI on a clean clone of the
repository at commit a062cea (its build/signoff/euphony, every corner and the 20
mismatch samples at tt).

<!-- rows table: generated by doc/datasheet.py from spec/values.csv of the sign-off run, do not edit -->

From `build/signoff/euphony/spec/values.csv`.

| Row | Limit | Typical (tt) | Worst | Netlist | Bench | Status |
|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V (`freq_trimmed`) | at most 3 % | 0.6429 % | 0.6983 % at ff_cold | extracted core | trim | met |
| Frequency with the 27 C trim held (`freq_held`) | at most 10 % | 0.6429 % | 6.073 % at ss_hot | extracted core | trim | met |
| Enable to every phase within 10 % of its final amplitude (`startup`) | at most 10 us | 3.229 us | 4.755 us at ss_cold | extracted core | trim | met |
| THD of the worst of the three phase outputs (`thd`) | at most 3 % | 1.717 % | 2.314 % at ss_hot | extracted core | trim | met |
| Largest departure of the three phase spacings from 120 degrees (`phase_spacing`) | at most 3 deg |  | 2.948 deg at tt sample 10 | extracted core | osc | met |
| Supply power while running (`power`) | at most 3 mW | 1.432 mW | 1.432 mW at tt | extracted core | osc | met |
| Current into the supply and reference pins with enable low and the clock running (`powerdown`) | at most 5 uA | 0.006771 uA | 2.228 uA at ff_hot | extracted core | powerdown | met |
| Frequency with the 27 C trim held (`freq_held_temp`) | at most 4 %, stretch | 0.6429 % | 7.741 % at ff_hot | extracted core | trim | missed (stretch) |
| THD of the worst phase output at typical (`thd_typ`) | at most 1 %, stretch | 1.717 % | 1.717 % at tt | extracted core | trim | missed (stretch) |
| Frequency before trim (`freq_untrimmed`) | reported | 1.985 MHz | 1.588 at ss_cold to 2.372 MHz at ff_cold | extracted core | osc | measured (stretch) |
| Frequency after trim at 27 C and 1.8 V (`freq_after_trim`) | reported | 2.013 MHz | 1.996 at ss_hot to 2.014 MHz at ff_cold | extracted core | trim | measured (stretch) |
| Largest untrimmed DC offset of a phase output from VCM (`offset`) | reported | 2.062 mV | 1.463 at ff_cold to 4.142 mV at ff_hot | extracted core | osc | measured (stretch) |
| Area of the drawn oscillator core (`area`) | reported |  | 2.668e+05 um2 at the bounding box of core | layout | core | measured (stretch) |
| Frequency at the mid trim code (`frequency_typ`) | 1.7 to 2.3 MHz | 1.985 MHz | 1.985 MHz at tt | extracted core | osc | met |
| Smallest peak amplitude of the three phase outputs at the mid trim code (`amplitude`) | at least 100 mV | 150.1 mV | 117 mV at ss_cold | extracted core | osc | met |
| Phase margin of a section's local loop (`section_stability`) | at least 60 deg | 86.68 deg | 83.88 deg at ff_hot | schematic | section_loop | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate (`servo_stability`) | at least 60 deg | 77.36 deg | 72.4 deg at ff_cold | schematic | servo_loop | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current (`bias_startup`) | at most 2 us | 1.05 us | 1.505 us at ss_hot | schematic | bias_startup | met on the schematic |
| Model frequency against the transistors at the same code and conditions (`model_agreement`) | at most 3 % | 0.829 % | 1.532 % at ss_hot | model against the extracted core | trim | met |
| Failed checks of the self-checking counter bench (`logic_bench`) | at most 0 | 0 | 0 at tt | RTL and gate netlist | logic | met |
| Outputs unknown after reset in Icarus (`logic_reset`) | at most 0 | 0 | 0 at tt | RTL and gate netlist | logic | met |
| Worst setup slack of the routed counter (`logic_setup`) | at least 0 ns | 77.53 ns | 77.53 ns at tt | placed and routed counter | flow | met |
| Worst hold slack of the routed counter (`logic_hold`) | at least 0 ns | 0.249 ns | 0.249 ns at tt | placed and routed counter | flow | met |
| Routing violations of the counter after detailed routing (`logic_route`) | at most 0 | 0 | 0 at tt | placed and routed counter | flow | met |
| Model frequency at the mid code (`model_frequency`) | 1.7 to 2.3 MHz | 1.97 MHz | 1.97 MHz at tt | model, block runs with the extracted wiring | model | met |
| Model's small-signal loop gain per section at its small-signal frequency (`model_startup_margin`) | reported | 0.2293 | 0.07203 at ss_hot to 0.2917 at ff_cold | model, block runs with the extracted wiring | model | measured (stretch) |
| Estimate (`model_noise_estimate`) | reported | 1040 uV | 947.3 at ss_cold to 1143 uV at ff_hot | model, block runs with the extracted wiring | model | measured (stretch) |
| Smallest phase amplitude at the mid code (`amplitude_mismatch`) | at least 100 mV |  | 136.3 mV at tt sample 11 | extracted core | osc | met |
| Enable to every phase within 10 % of its final amplitude at the mid code (`startup_mismatch`) | at most 10 us |  | 4.154 us at tt sample 8 | extracted core | osc | met |
| Closest approach of any op-amp output (phase output) to either rail after enable (`opamp_rail_room`) | at least 300 mV | 610.3 mV | 482.7 mV at ss_cold | extracted core | osc | met |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run (`opamp_rail_room_running`) | at least 300 mV | 741 mV | 617.5 mV at ss_hot | extracted core | osc | met |
| Op-amp unity-gain frequency B with the coil-driver load (`opamp_gbw`) | reported | 5.542 MHz | 4.254 at ss_hot to 6.945 MHz at ff_cold | schematic | opamp_loaded | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section (`opamp_dc_gain`) | reported | 66.57 dB | 57.68 at ff_hot to 69.4 dB at ss_cold | schematic | opamp_loaded | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load (`opamp_margin`) | reported | 91.71 deg | 88.84 at ff_hot to 94.13 deg at ss_cold | schematic | opamp_loaded | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency (`opamp_excess_phase`) | reported | -0.59 deg | -1.096 at ss_hot to -0.05792 deg at ff_hot | schematic | opamp_loaded | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency (`opamp_second_pole`) | reported | -135.5 MHz | -1781 at ff_hot to -58.84 MHz at ss_hot | schematic | opamp_loaded | measured on the schematic (stretch) |
| Op-amp input offset in the section's local loop (sigma of 20 samples) (`opamp_offset`) | reported |  | 3.662 mV at tt, sigma of 20 samples | schematic | opamp_loaded | measured on the schematic (stretch) |
| gm1 R of section A at the mid code (`section_gm1r`) | reported | 0.2417 | 0.2062 at ss_cold to 0.2909 at ff_hot | schematic | section_gain | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) (`section_k`) | reported | 2.134 | 1.9 at ss_hot to 2.187 at ff_cold | schematic | section_gain | measured on the schematic (stretch) |
| gm1 R of section A over IB1/I_rep (`section_gm1r_irep`) | reported | 0.2423 | 0.2324 at ff_cold to 0.2522 at ss_hot | schematic | section_gain | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code (`tuning_ratio`) | reported | 0.9974 | 0.8497 at ss_cold to 1.202 at ff_hot | schematic | section_gain | measured on the schematic (stretch) |
| Input offset of OTA2 wired as 1/gm2 at VR (sigma of 20 samples) (`gain_ota_offset`) | reported |  | 6.894 mV at tt, sigma of 20 samples | schematic | offset_gain_ota | measured on the schematic (stretch) |
| Input offset of OTA1 at OUTP with OUTP held at VR (sigma of 20 samples) (`loop_ota_offset`) | reported |  | 18.93 mV at tt, sigma of 20 samples | schematic | offset_loop_ota | measured on the schematic (stretch) |
| Input offset of OTA1 at the limited OUTN with OUTN held at VR (sigma of 20 samples) (`loop_ota_limit_offset`) | reported |  | 15.52 mV at tt, sigma of 20 samples | schematic | offset_loop_ota | measured on the schematic (stretch) |
| THD of the worst phase at the mid code (`thd_mismatch`) | at most 3 % |  | 7.888 % at tt sample 11 | extracted core | osc | missed |
| Drain voltage of the servo's replica tail above its saturation voltage (`servo_tail_room`) | reported | 0.2273 V | 0.1071 at ss_cold to 0.36 V at ff_hot | schematic | servo_loop | measured on the schematic (stretch) |
| Overshoot of the amplitude envelope past its new final value after a step of the regulation target (`regulation_overshoot`) | at most 20 % | 1.073 % | 5.571 % at ss_hot | extracted core | regulation | met |
| Time from a step of the regulation target until the amplitude envelope stays within 2 % of its final value (`regulation_settle`) | at most 3 us | 1.188 us | 1.943 us at ss_cold | extracted core | regulation | met |
| Change of the amplitude envelope over the microsecond before the target step (`regulation_drift`) | at most 2 % | 0.04126 % | 0.7697 % at ss_hot | extracted core | regulation | met |
| THD of the worst phase output at the mid code (`thd_hot_low_supply`) | at most 3 % |  | 7.764 % at ff_hot vdd=1.62 | extracted core | osc | missed |
| Current that amp_control adds to each IB2 with no amplitude at its inputs (`regulator_current_min`) | reported | 7.977e-06 uA | 1.395e-06 at ss_cold to 0.008988 uA at ff_hot | schematic | regulator_range | measured on the schematic (stretch) |
| Current that amp_control adds to each IB2 with its inputs far over the target (`regulator_current_max`) | reported | 22.64 uA | 15.74 at ss_hot to 32.24 uA at ff_cold | schematic | regulator_range | measured on the schematic (stretch) |
| Change of IKA over the last 2 us before the high end is read (`regulator_current_max_drift`) | reported | 0.004152 % | 0.0003412 at ff_cold to 0.1167 % at ss_hot | schematic | regulator_range | measured on the schematic (stretch) |
| Current that amp_control adds to IB2A while PRESET holds its integrator (`regulator_preset_current`) | reported | 2.537 uA | 1.634 at ss_cold to 3.7 uA at ff_hot | schematic | regulator_range | measured on the schematic (stretch) |
| Hysteresis of the comparator on a slow ramp about VCM (`comparator_hysteresis`) | at least 5 mV | 10.72 mV | 9.658 mV at ff_cold | schematic | comparator | met on the schematic |
| Comparator delay on PHA's 2 MHz swing (`comparator_delay`) | reported | 5.36 ns | 4.69 at ff_cold to 6.2 ns at ss_cold | schematic | comparator | measured on the schematic (stretch) |
| Gain margin of the ring's in-phase mode (`inphase_gain_margin`) | at least 6 dB | 8.57 dB at ib2_extra=0 | 7.818 dB at ff_hot ib2_extra=0 | section leaves with the extracted wiring | inphase_loop | met |
| Counter's count over 64 periods of the transistor SQA against 64 x 10 MHz / f (`testmode_count`) | at most 1 counts | 0.6613 counts | 0.6613 counts at tt | extracted core | testmode | met |
| Codes left between the trimmed code and the nearer end of the 6-bit range (`trim_code_room`) | at least 4 codes | 30 codes | 17 codes at ss_hot | extracted core | trim | met |

<!-- end of the generated rows table -->

## Normal operation

With EN high, the three outputs run at the frequency that TRIM sets. The figure shows the
osc bench at tt (nominal, no mismatch sample, extracted core) from EN at the mid code.

![three outputs from EN](osc_tt.png)

The outputs are filtered by the ring itself, with no capacitor outside each op-amp's
Miller capacitor. With the amplitude regulated the limiter barely compresses, and most of
the distortion is the OTAs' own tanh at the regulated swing. The spectrum is PHA of the same run, over the
last eight periods of the record, which is the window in which the osc bench takes THD.

![spectrum of PHA](spectrum_tt.png)

## Start-up

EN turns on the references, mirrors and op-amps together. Each op-amp's output stage wakes
a few tenths of a microsecond after its input stage, behind a 410 kOhm gate resistor, so
that the outputs are not lifted towards VDD as the Miller node comes up. The release block holds the first
section's V1 36 mV above VR and the other two at VR until a timer, charged from the bias,
runs out, so the ring starts from a known state and never waits on noise. A second wake
after a short sleep (0.5 to 3 us at ss_cold) starts as the first does. The startup rows count from EN to
every output within 10 % of its final amplitude, at the trimmed code (trim bench) and at
the mid code over mismatch (osc bench).

## Power-down

With EN low every block is off, IREF is opened and the clock gate holds the counter's
clock low, so the counter stays cleared even with CLK running. The powerdown row is the
current into VDD and IREF with EN low, TM high and CLK running, averaged over a transient
after the nodes have settled, because an operating point can leave a latch undecided. In
power-down the outputs sit at VCM, where the coil driver's 200 kOhm holds them (the first
0.2 us of the figure above).

## Trim

The DAC gives IB1 = Iu (32 + TRIM). To first order the frequency is proportional to
32 + TRIM, so the codes would span 0.5 to 1.48 times the mid-code frequency, with a step of
1.6 % of the frequency at the mid code and 2 % near code 18. These are first-order
figures: on transistors the frequency rises less than in proportion to IB1, so the span
and the step are smaller. In the sign-off run that the rows table names (extracted core),
the mid code runs at 1.985 MHz at tt (osc) and code 33 at 2.013 MHz (trim), a step of
1.4 %. The model's recorded code curve at tt (`doc/model_codes.csv`, `make model-curves`,
from the model before the regulator) spans 0.56 to 1.32 times the mid-code frequency. The
tester's search (Test mode) counts at every step and does not rely on the step's size.

In the same run the trim keeps code 33 at tt, 46 at ss and 19 at ff, at least 17 codes
from either end (trim_code_room). The crossing of ff transistors with high passives at
125 C and 1.98 V needs code 63 (make crossings, doc/crossings.md).

The figure gives the frequency at 27 C and 1.8 V at the codes that the trim bench ran on
transistors for each corner (extracted core). The model's recorded code curves
(`doc/model_codes.csv`, `make model-curves`) are from the model before the regulator and
are not drawn; they were not rerun for this revision.

![frequency against trim code](trim_codes.png)

Once set, the code is held over supply and temperature. The figure gives the held
frequency against temperature (left) and supply (right). The full dots are the trim
bench's held runs at the corner's own supply and temperature, so each dot moves both, and
the hollow dots are the trimmed runs at 27 C and 1.8 V. The model's held records
(`doc/model_held.csv`, `make model-held`) are from the model before the regulator and are
not drawn. The grey band is 2.0 MHz within 10 %, and every corner of the sign-off run
holds inside it (6.07 % at worst, ss_hot), but ff at 125 C and 1.62 V does not (24 %).

![held frequency against temperature and supply](held.png)

## Test mode

In test mode the IP measures its own frequency. With TM high, the clock gate passes CLK
to the counter and the counter synchronises SQA to CLK with two flops. It counts CLK
periods from one rising SQA edge to the edge 64 periods later, which is 320 at 2.0 MHz and
10 MHz, then raises DONE and holds COUNT. BELOW rises with a count under WIN_LO and ABOVE
with one over WIN_HI. TM low or EN low clears the counter; DONE and COUNT hold until then.
A count started once the ring has settled is good to one count (0.31 % at 320). A count
started with EN reads high, because its window then takes in the ring's start-up, during
which the ring runs slower. A higher count means a lower frequency. COUNT saturates at
1023, which is any frequency under 0.63 MHz.

The tester sets WIN_LO and WIN_HI to 320 and searches the code from the MSB in six steps.
Each step sets the next bit, drops TM to clear the counter, raises it again once the ring
has settled on the new code, waits for DONE and keeps the bit while the count stays above
320 (still too slow). After the sixth step, the code and the one above it are the two
neighbours of 2.0 MHz, and the tester takes the one whose count is nearer 320. The code
is then confirmed on the bench. For example, if the mid code counted 356 and the
frequency followed 32 + TRIM exactly, the steps would try 32, 48, 40, 36, 38 and 39 and keep
39 (321 counts, against 316 at code 40).

The testmode bench runs the whole circuit at tt with the counter in the same ngspice run
(Icarus through d_cosim, extracted core, mid code). EN rises at 0.2 us and TM at 5.2 us,
after the ring has settled, so the bench does not measure a count started with EN. The
testmode_count row compares the counter's result with 64 x 10 MHz / f, where f is PHA's
frequency over exactly the SQA periods that were counted. `make testmode` on this revision
(build/run_tm, extracted core) gives the row's figure of the sign-off run that the rows
table names, 0.66 counts: PHA runs at 1.9835 MHz over the counted window, which gives
322.66, and the counter reads 322 with ABOVE raised against the window of 320.

The counter's synchroniser is set at the clear, so a counted window always starts on a
real rising edge of SQA, whether SQA is high or low as TM rises.

## Model

The frequency comes from a Python model of the ring (`euphony/model.py`) built from block
runs of the three sections at the corner, with the extracted core's wiring. amp_control
is run alone against a stand-in ring at the same condition, with the drawn regulator's
wiring, and where it settles gives the regulated amplitude (154.6 mV at tt in the model
bench on this revision). The ring is then solved at that amplitude for its frequency and
for the rise of gm2 that brings its loop gain to one, with each block's compression taken
from a large-signal drive near the ring's frequency. The trim bench runs the tester's
search on the model and confirms the chosen code on transistors, and model_agreement holds
the model to 3 % of the transistors at the confirmed code, trimmed and held. In the
sign-off run that the rows table names the model agrees within 0.83 % at tt and 1.53 % at
worst (ss_hot). The model's noise figure (model_noise_estimate, at PH from 0.1 to 10 MHz)
is an estimate from `.noise` of one section, because ngspice has no periodic noise
analysis.

## Output load

The figures hold for the coil driver's input on each output, 2 pF to VSS and 200 kOhm to
VCM. A heavier load adds phase lag at each op-amp's output, and every degree of lag in a
section costs about 4 % of frequency. The table compares the osc bench at tt with 4 pF and
100 kOhm on every output (bench/osc_heavy.spice through bench/heavy.toml, `make heavy`,
outside CI) with the osc bench at tt with the normal load (`make typ`), both at the mid
code on the extracted core and on this revision. `make typ` gives the same frequency,
amplitude and power as the osc run at tt of the sign-off run that the rows table names.

| Load on each output | Frequency | Amplitude | THD, worst phase | Phase error | Start-up | Power |
|---|---|---|---|---|---|---|
| 2 pF, 200 kOhm | 1.985 MHz | 150.1 mV | 1.71 % | 0.22 deg | 3.27 us | 1.432 mW |
| 4 pF, 100 kOhm | 1.841 MHz | 149.5 mV | 1.77 % | 0.19 deg | 3.26 us | 1.471 mW |

The heavier load lowers the frequency by 7 %, about five codes at the 1.4 % step of the
mid code, while the regulator holds the amplitude and THD. The codes that the sign-off run
keeps leave at least 17 codes to spare, but the crossing of ff with high passives, which
already needs code 63, has none; the trim was not run with the heavier load. The rows
table does not hold for such a load.

## Layout

The core (three sections, the preset switch and amp_control) is drawn by a Magic Tcl script
and takes 266,845 um2, 385 by 684 um (core.area_um2, from `signoff run signoff/core.toml` on
this revision). amp_control is drawn in four rows, 330 by 207 um, below the preset and the
three sections. Its own sign-off configuration requires zero DRC errors in
KLayout and Magic and an LVS match in netgen. The blocks around it (mirrors, bias, DAC, servo,
release, comparator, clock gate) and the counter are not drawn, and their area is not
included.
