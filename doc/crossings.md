# Crossings

These runs cross the locked corners: each process extreme at the other end of supply
and temperature, and each with the passives of the other extreme. They are made by
`make crossings` outside CI, once for each bench named in the Makefile, with the
drawn core extracted in osc and trim and every other block as schematic (signoff
labels such mixed runs as schematic). This file is written from signoff's tables by
`bench/crossings_table.py`. A status other than met is a finding; the design notes
and signoff/pending say what became of it.

## ss_cold_high_vdd

Transistors at ss, -40 C and 1.98 V, high resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 0.17932 | % | ss_cold_high_vdd | 0.17932 | 0.17932 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 3.0401 | % | ss_cold_high_vdd | 3.0401 | 3.0401 | met on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 4.1683 | us | ss_cold_high_vdd | 4.1683 | 4.1683 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 1.6784 | % | ss_cold_high_vdd | 1.6784 | 1.6784 | met on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.3761 | mW | ss_cold_high_vdd | 1.3761 | 1.3761 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 0.0058477 | uA | ss_cold_high_vdd | 0.0058477 | 0.0058477 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 4.0374 | % | ss_cold_high_vdd | 4.0374 | 4.0374 | missed on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 1.6784 | % | ss_cold_high_vdd | 1.6784 | 1.6784 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 1.6288 | MHz | ss_cold_high_vdd | 1.6288 | 1.6288 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 1.9964 | MHz | ss_cold_high_vdd | 1.9964 | 1.9964 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 1.1683 | mV | ss_cold_high_vdd | 1.1683 | 1.1683 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 1.6288 | MHz | ss_cold_high_vdd | 1.6288 | 1.6288 | missed on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 115.17 | mV | ss_cold_high_vdd | 115.17 | 115.17 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 88.347 | deg | ss_cold_high_vdd | 88.347 | 88.347 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 79.409 | deg | ss_cold_high_vdd | 79.409 | 79.409 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.48109 | us | ss_cold_high_vdd | 0.48109 | 0.48109 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 | 0.24899 | % | ss_cold_high_vdd | 0.24899 | 0.24899 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 634.4 | mV | ss_cold_high_vdd | 634.4 | 634.4 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 866.87 | mV | ss_cold_high_vdd | 866.87 | 866.87 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 5.0023 | MHz | ss_cold_high_vdd | 5.0023 | 5.0023 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 70.347 | dB | ss_cold_high_vdd | 70.347 | 70.347 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 94.211 | deg | ss_cold_high_vdd | 94.211 | 94.211 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | -0.97441 | deg | ss_cold_high_vdd | -0.97441 | -0.97441 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | -63.412 | MHz | ss_cold_high_vdd | -63.412 | -63.412 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.20755 |  | ss_cold_high_vdd | 0.20755 | 0.20755 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.1695 |  | ss_cold_high_vdd | 2.1695 | 2.1695 | measured on the schematic (stretch) |
| gm1 R of section A over IB1/I_rep, which the servo's replica pair holds over temperature | no limit | 0.24382 |  | ss_cold_high_vdd | 0.24382 | 0.24382 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 0.85122 |  | ss_cold_high_vdd | 0.85122 | 0.85122 | measured on the schematic (stretch) |
| Drain voltage of the servo's replica tail above its saturation voltage, least at ss_cold | no limit | 0.24907 | V | ss_cold_high_vdd | 0.24907 | 0.24907 | measured on the schematic (stretch) |
| THD of the worst phase output at the mid code, ff devices at 125 C and 1.62 V (extracted core) | at most 3 | 1.344 | % | ss_cold_high_vdd vdd=1.62 | 1.344 | 1.344 | met on the schematic |
| Hysteresis of the comparator on a slow ramp about VCM | at least 5 | 10.294 | mV | ss_cold_high_vdd | 10.294 | 10.294 | met on the schematic |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 5.73 | ns | ss_cold_high_vdd | 5.73 | 5.73 | measured on the schematic (stretch) |
| Gain margin of the ring's in-phase mode (three sections moving together), with nothing and with 33 uA added to each IB2 | at least 6 | 9.763 | dB | ss_cold_high_vdd ib2_extra=0 | 9.763 | 12.43 | met on the schematic |
| Codes left between the trimmed code and the nearer end of the 6-bit range, at 27 C and 1.8 V | at least 4 | 17 | codes | ss_cold_high_vdd | 17 | 17 | met on the schematic |

## ff_hot_low_vdd

Transistors at ff, 125 C and 1.62 V, low resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 0.69825 | % | ff_hot_low_vdd | 0.69825 | 0.69825 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 23.951 | % | ff_hot_low_vdd | 23.951 | 23.951 | missed on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 2.9792 | us | ff_hot_low_vdd | 2.9792 | 2.9792 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 7.1865 | % | ff_hot_low_vdd | 7.1865 | 7.1865 | missed on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.8618 | mW | ff_hot_low_vdd | 1.8618 | 1.8618 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 1.3777 | uA | ff_hot_low_vdd | 1.3777 | 1.3777 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 7.7412 | % | ff_hot_low_vdd | 7.7412 | 7.7412 | missed on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 7.1865 | % | ff_hot_low_vdd | 7.1865 | 7.1865 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 1.8222 | MHz | ff_hot_low_vdd | 1.8222 | 1.8222 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 2.014 | MHz | ff_hot_low_vdd | 2.014 | 2.014 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 48.648 | mV | ff_hot_low_vdd | 48.648 | 48.648 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 1.8222 | MHz | ff_hot_low_vdd | 1.8222 | 1.8222 | met on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 318.67 | mV | ff_hot_low_vdd | 318.67 | 318.67 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 84.515 | deg | ff_hot_low_vdd | 84.515 | 84.515 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 81.446 | deg | ff_hot_low_vdd | 81.446 | 81.446 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 1.228 | us | ff_hot_low_vdd | 1.228 | 1.228 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 | 10.952 | % | ff_hot_low_vdd | 10.952 | 10.952 | missed on the schematic |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 153.32 | mV | ff_hot_low_vdd | 153.32 | 153.32 | missed on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 411.13 | mV | ff_hot_low_vdd | 411.13 | 411.13 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 5.4665 | MHz | ff_hot_low_vdd | 5.4665 | 5.4665 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 51.493 | dB | ff_hot_low_vdd | 51.493 | 51.493 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 89.312 | deg | ff_hot_low_vdd | 89.312 | 89.312 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | -0.5151 | deg | ff_hot_low_vdd | -0.5151 | -0.5151 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | -185.03 | MHz | ff_hot_low_vdd | -185.03 | -185.03 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.29742 |  | ff_hot_low_vdd | 0.29742 | 0.29742 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.2366 |  | ff_hot_low_vdd | 2.2366 | 2.2366 | measured on the schematic (stretch) |
| gm1 R of section A over IB1/I_rep, which the servo's replica pair holds over temperature | no limit | 0.24745 |  | ff_hot_low_vdd | 0.24745 | 0.24745 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 1.2019 |  | ff_hot_low_vdd | 1.2019 | 1.2019 | measured on the schematic (stretch) |
| Drain voltage of the servo's replica tail above its saturation voltage, least at ss_cold | no limit | 0.21826 | V | ff_hot_low_vdd | 0.21826 | 0.21826 | measured on the schematic (stretch) |
| THD of the worst phase output at the mid code, ff devices at 125 C and 1.62 V (extracted core) | at most 3 | 7.7643 | % | ff_hot_low_vdd vdd=1.62 | 7.7643 | 7.7643 | missed on the schematic |
| Hysteresis of the comparator on a slow ramp about VCM | at least 5 | 11.938 | mV | ff_hot_low_vdd | 11.938 | 11.938 | met on the schematic |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 3.89 | ns | ff_hot_low_vdd | 3.89 | 3.89 | measured on the schematic (stretch) |
| Gain margin of the ring's in-phase mode (three sections moving together), with nothing and with 33 uA added to each IB2 | at least 6 | 8.102 | dB | ff_hot_low_vdd ib2_extra=0 | 8.102 | 9.875 | met on the schematic |
| Codes left between the trimmed code and the nearer end of the 6-bit range, at 27 C and 1.8 V | at least 4 | 19 | codes | ff_hot_low_vdd | 19 | 19 | met on the schematic |

## ss_cold_low_rc

Transistors at ss, -40 C and 1.62 V, low resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 0.64747 | % | ss_cold_low_rc | 0.64747 | 0.64747 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 5.3784 | % | ss_cold_low_rc | 5.3784 | 5.3784 | met on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 6.0377 | us | ss_cold_low_rc | 6.0377 | 6.0377 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 1.8189 | % | ss_cold_low_rc | 1.8189 | 1.8189 | met on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.3247 | mW | ss_cold_low_rc | 1.3247 | 1.3247 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 0.0039952 | uA | ss_cold_low_rc | 0.0039952 | 0.0039952 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 3.7696 | % | ss_cold_low_rc | 3.7696 | 3.7696 | met on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 1.8189 | % | ss_cold_low_rc | 1.8189 | 1.8189 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 2.8305 | MHz | ss_cold_low_rc | 2.8305 | 2.8305 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 2.013 | MHz | ss_cold_low_rc | 2.013 | 2.013 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 4.818 | mV | ss_cold_low_rc | 4.818 | 4.818 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 2.8305 | MHz | ss_cold_low_rc | 2.8305 | 2.8305 | missed on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 129.82 | mV | ss_cold_low_rc | 129.82 | 129.82 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 84.961 | deg | ss_cold_low_rc | 84.961 | 84.961 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 74.104 | deg | ss_cold_low_rc | 74.104 | 74.104 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 1.2259 | us | ss_cold_low_rc | 1.2259 | 1.2259 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 | 0.94605 | % | ss_cold_low_rc | 0.94605 | 0.94605 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 494.61 | mV | ss_cold_low_rc | 494.61 | 494.61 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 667.46 | mV | ss_cold_low_rc | 667.46 | 667.46 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 8.0419 | MHz | ss_cold_low_rc | 8.0419 | 8.0419 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 70.155 | dB | ss_cold_low_rc | 70.155 | 70.155 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 88.859 | deg | ss_cold_low_rc | 88.859 | 88.859 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | 0.08456 | deg | ss_cold_low_rc | 0.08456 | 0.08456 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | 1419 | MHz | ss_cold_low_rc | 1419 | 1419 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.24553 |  | ss_cold_low_rc | 0.24553 | 0.24553 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.1407 |  | ss_cold_low_rc | 2.1407 | 2.1407 | measured on the schematic (stretch) |
| gm1 R of section A over IB1/I_rep, which the servo's replica pair holds over temperature | no limit | 0.23249 |  | ss_cold_low_rc | 0.23249 | 0.23249 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 1.0561 |  | ss_cold_low_rc | 1.0561 | 1.0561 | measured on the schematic (stretch) |
| Drain voltage of the servo's replica tail above its saturation voltage, least at ss_cold | no limit | 0.10619 | V | ss_cold_low_rc | 0.10619 | 0.10619 | measured on the schematic (stretch) |
| THD of the worst phase output at the mid code, ff devices at 125 C and 1.62 V (extracted core) | at most 3 | 1.7677 | % | ss_cold_low_rc vdd=1.62 | 1.7677 | 1.7677 | met on the schematic |
| Hysteresis of the comparator on a slow ramp about VCM | at least 5 | 10.599 | mV | ss_cold_low_rc | 10.599 | 10.599 | met on the schematic |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 5.28 | ns | ss_cold_low_rc | 5.28 | 5.28 | measured on the schematic (stretch) |
| Gain margin of the ring's in-phase mode (three sections moving together), with nothing and with 33 uA added to each IB2 | at least 6 | 7.19 | dB | ss_cold_low_rc ib2_extra=0 | 7.19 | 12.38 | met on the schematic |
| Codes left between the trimmed code and the nearer end of the 6-bit range, at 27 C and 1.8 V | at least 4 | 9 | codes | ss_cold_low_rc | 9 | 9 | met on the schematic |

## ff_hot_high_rc

Transistors at ff, 125 C and 1.98 V, high resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 1.1354 | % | ff_hot_high_rc | 1.1354 | 1.1354 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 4.5548 | % | ff_hot_high_rc | 4.5548 | 4.5548 | met on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 4.2988 | us | ff_hot_high_rc | 4.2988 | 4.2988 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 2.1871 | % | ff_hot_high_rc | 2.1871 | 2.1871 | met on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.5551 | mW | ff_hot_high_rc | 1.5551 | 1.5551 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 2.2275 | uA | ff_hot_high_rc | 2.2275 | 2.2275 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 8.9236 | % | ff_hot_high_rc | 8.9236 | 8.9236 | missed on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 2.1871 | % | ff_hot_high_rc | 2.1871 | 2.1871 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 1.3326 | MHz | ff_hot_high_rc | 1.3326 | 1.3326 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 1.9773 | MHz | ff_hot_high_rc | 1.9773 | 1.9773 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 3.2031 | mV | ff_hot_high_rc | 3.2031 | 3.2031 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 1.3326 | MHz | ff_hot_high_rc | 1.3326 | 1.3326 | missed on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 183.37 | mV | ff_hot_high_rc | 183.37 | 183.37 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 87.986 | deg | ff_hot_high_rc | 87.986 | 87.986 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 80.535 | deg | ff_hot_high_rc | 80.535 | 80.535 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.94495 | us | ff_hot_high_rc | 0.94495 | 0.94495 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 | 0.75515 | % | ff_hot_high_rc | 0.75515 | 0.75515 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 752.13 | mV | ff_hot_high_rc | 752.13 | 752.13 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 796.36 | mV | ff_hot_high_rc | 796.36 | 796.36 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 3.7146 | MHz | ff_hot_high_rc | 3.7146 | 3.7146 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 57.553 | dB | ff_hot_high_rc | 57.553 | 57.553 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 93.606 | deg | ff_hot_high_rc | 93.606 | 93.606 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | -1.2263 | deg | ff_hot_high_rc | -1.2263 | -1.2263 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | -42.641 | MHz | ff_hot_high_rc | -42.641 | -42.641 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.23845 |  | ff_hot_high_rc | 0.23845 | 0.23845 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.0288 |  | ff_hot_high_rc | 2.0288 | 2.0288 | measured on the schematic (stretch) |
| gm1 R of section A over IB1/I_rep, which the servo's replica pair holds over temperature | no limit | 0.24729 |  | ff_hot_high_rc | 0.24729 | 0.24729 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 0.96425 |  | ff_hot_high_rc | 0.96425 | 0.96425 | measured on the schematic (stretch) |
| Drain voltage of the servo's replica tail above its saturation voltage, least at ss_cold | no limit | 0.36059 | V | ff_hot_high_rc | 0.36059 | 0.36059 | measured on the schematic (stretch) |
| THD of the worst phase output at the mid code, ff devices at 125 C and 1.62 V (extracted core) | at most 3 | 3.5602 | % | ff_hot_high_rc vdd=1.62 | 3.5602 | 3.5602 | missed on the schematic |
| Hysteresis of the comparator on a slow ramp about VCM | at least 5 | 11.664 | mV | ff_hot_high_rc | 11.664 | 11.664 | met on the schematic |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 5.37 | ns | ff_hot_high_rc | 5.37 | 5.37 | measured on the schematic (stretch) |
| Gain margin of the ring's in-phase mode (three sections moving together), with nothing and with 33 uA added to each IB2 | at least 6 | 10.39 | dB | ff_hot_high_rc ib2_extra=0 | 10.39 | 14.72 | met on the schematic |
| Codes left between the trimmed code and the nearer end of the 6-bit range, at 27 C and 1.8 V | at least 4 | 0 | codes | ff_hot_high_rc | 0 | 0 | missed on the schematic |
