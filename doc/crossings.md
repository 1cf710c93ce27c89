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
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 0.42962 | % | ss_cold_high_vdd | 0.42962 | 0.42962 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 1.8476 | % | ss_cold_high_vdd | 1.8476 | 1.8476 | met on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 5.1929 | us | ss_cold_high_vdd | 5.1929 | 5.1929 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 1.6553 | % | ss_cold_high_vdd | 1.6553 | 1.6553 | met on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.389 | mW | ss_cold_high_vdd | 1.389 | 1.389 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 0.0057997 | uA | ss_cold_high_vdd | 0.0057997 | 0.0057997 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 3.7147 | % | ss_cold_high_vdd | 3.7147 | 3.7147 | met on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 1.6553 | % | ss_cold_high_vdd | 1.6553 | 1.6553 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 1.5894 | MHz | ss_cold_high_vdd | 1.5894 | 1.5894 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 1.9914 | MHz | ss_cold_high_vdd | 1.9914 | 1.9914 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 1.1941 | mV | ss_cold_high_vdd | 1.1941 | 1.1941 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 1.5894 | MHz | ss_cold_high_vdd | 1.5894 | 1.5894 | missed on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 115.77 | mV | ss_cold_high_vdd | 115.77 | 115.77 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 88.458 | deg | ss_cold_high_vdd | 88.458 | 88.458 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 79.059 | deg | ss_cold_high_vdd | 79.059 | 79.059 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.35535 | us | ss_cold_high_vdd | 0.35535 | 0.35535 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 | 1.1441 | % | ss_cold_high_vdd | 1.1441 | 1.1441 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 680.59 | mV | ss_cold_high_vdd | 680.59 | 680.59 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 869.58 | mV | ss_cold_high_vdd | 869.58 | 869.58 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 4.9982 | MHz | ss_cold_high_vdd | 4.9982 | 4.9982 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 70.362 | dB | ss_cold_high_vdd | 70.362 | 70.362 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 94.33 | deg | ss_cold_high_vdd | 94.33 | 94.33 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | -0.9683 | deg | ss_cold_high_vdd | -0.9683 | -0.9683 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | -62.167 | MHz | ss_cold_high_vdd | -62.167 | -62.167 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.20224 |  | ss_cold_high_vdd | 0.20224 | 0.20224 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.2932 |  | ss_cold_high_vdd | 2.2932 | 2.2932 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 0.8792 |  | ss_cold_high_vdd | 0.8792 | 0.8792 | measured on the schematic (stretch) |
| Hysteresis of the comparator on a slow ramp about VCM | at least 5 | 10.301 | mV | ss_cold_high_vdd | 10.301 | 10.301 | met on the schematic |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 5.73 | ns | ss_cold_high_vdd | 5.73 | 5.73 | measured on the schematic (stretch) |
| Gain margin of the ring's in-phase mode (three sections moving together), with nothing and with 8 uA added to each IB2 | at least 6 | 9.424 | dB | ss_cold_high_vdd ib2_extra=0 | 9.424 | 10.61 | met on the schematic |

## ff_hot_low_vdd

Transistors at ff, 125 C and 1.62 V, low resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 0.10454 | % | ff_hot_low_vdd | 0.10454 | 0.10454 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 22.354 | % | ff_hot_low_vdd | 22.354 | 22.354 | missed on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 3.0031 | us | ff_hot_low_vdd | 3.0031 | 3.0031 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 6.7359 | % | ff_hot_low_vdd | 6.7359 | 6.7359 | missed on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.8244 | mW | ff_hot_low_vdd | 1.8244 | 1.8244 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 1.003 | uA | ff_hot_low_vdd | 1.003 | 1.003 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 11.497 | % | ff_hot_low_vdd | 11.497 | 11.497 | missed on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 6.7359 | % | ff_hot_low_vdd | 6.7359 | 6.7359 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 1.8127 | MHz | ff_hot_low_vdd | 1.8127 | 1.8127 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 1.9979 | MHz | ff_hot_low_vdd | 1.9979 | 1.9979 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 46.744 | mV | ff_hot_low_vdd | 46.744 | 46.744 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 1.8127 | MHz | ff_hot_low_vdd | 1.8127 | 1.8127 | met on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 304.59 | mV | ff_hot_low_vdd | 304.59 | 304.59 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 84.474 | deg | ff_hot_low_vdd | 84.474 | 84.474 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 85.338 | deg | ff_hot_low_vdd | 85.338 | 85.338 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.9518 | us | ff_hot_low_vdd | 0.9518 | 0.9518 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 | 9.7725 | % | ff_hot_low_vdd | 9.7725 | 9.7725 | missed on the schematic |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 204.84 | mV | ff_hot_low_vdd | 204.84 | 204.84 | missed on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 431.76 | mV | ff_hot_low_vdd | 431.76 | 431.76 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 5.4634 | MHz | ff_hot_low_vdd | 5.4634 | 5.4634 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 51.551 | dB | ff_hot_low_vdd | 51.551 | 51.551 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 89.346 | deg | ff_hot_low_vdd | 89.346 | 89.346 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | -0.5123 | deg | ff_hot_low_vdd | -0.5123 | -0.5123 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | -185.15 | MHz | ff_hot_low_vdd | -185.15 | -185.15 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.2961 |  | ff_hot_low_vdd | 0.2961 | 0.2961 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.1795 |  | ff_hot_low_vdd | 2.1795 | 2.1795 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 1.1664 |  | ff_hot_low_vdd | 1.1664 | 1.1664 | measured on the schematic (stretch) |
| Hysteresis of the comparator on a slow ramp about VCM | at least 5 | 11.94 | mV | ff_hot_low_vdd | 11.94 | 11.94 | met on the schematic |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 3.89 | ns | ff_hot_low_vdd | 3.89 | 3.89 | measured on the schematic (stretch) |
| Gain margin of the ring's in-phase mode (three sections moving together), with nothing and with 8 uA added to each IB2 | at least 6 | 8.174 | dB | ff_hot_low_vdd ib2_extra=0 | 8.174 | 9.281 | met on the schematic |

## ss_cold_low_rc

Transistors at ss, -40 C and 1.62 V, low resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 0.62626 | % | ss_cold_low_rc | 0.62626 | 0.62626 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 5.7029 | % | ss_cold_low_rc | 5.7029 | 5.7029 | met on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 5.7963 | us | ss_cold_low_rc | 5.7963 | 5.7963 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 1.7966 | % | ss_cold_low_rc | 1.7966 | 1.7966 | met on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.3198 | mW | ss_cold_low_rc | 1.3198 | 1.3198 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 0.0039562 | uA | ss_cold_low_rc | 0.0039562 | 0.0039562 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 3.161 | % | ss_cold_low_rc | 3.161 | 3.161 | met on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 1.7966 | % | ss_cold_low_rc | 1.7966 | 1.7966 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 2.6465 | MHz | ss_cold_low_rc | 2.6465 | 2.6465 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 2.0125 | MHz | ss_cold_low_rc | 2.0125 | 2.0125 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 5.7884 | mV | ss_cold_low_rc | 5.7884 | 5.7884 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 2.6465 | MHz | ss_cold_low_rc | 2.6465 | 2.6465 | missed on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 127.92 | mV | ss_cold_low_rc | 127.92 | 127.92 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 85.352 | deg | ss_cold_low_rc | 85.352 | 85.352 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 67.361 | deg | ss_cold_low_rc | 67.361 | 67.361 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.94495 | us | ss_cold_low_rc | 0.94495 | 0.94495 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 | 1.3163 | % | ss_cold_low_rc | 1.3163 | 1.3163 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 465.74 | mV | ss_cold_low_rc | 465.74 | 465.74 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 672.02 | mV | ss_cold_low_rc | 672.02 | 672.02 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 7.9394 | MHz | ss_cold_low_rc | 7.9394 | 7.9394 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 70.165 | dB | ss_cold_low_rc | 70.165 | 70.165 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 89.014 | deg | ss_cold_low_rc | 89.014 | 89.014 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | 0.06868 | deg | ss_cold_low_rc | 0.06868 | 0.06868 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | 1630.2 | MHz | ss_cold_low_rc | 1630.2 | 1630.2 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.23175 |  | ss_cold_low_rc | 0.23175 | 0.23175 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.24 |  | ss_cold_low_rc | 2.24 | 2.24 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 1.0384 |  | ss_cold_low_rc | 1.0384 | 1.0384 | measured on the schematic (stretch) |
| Hysteresis of the comparator on a slow ramp about VCM | at least 5 | 10.609 | mV | ss_cold_low_rc | 10.609 | 10.609 | met on the schematic |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 5.28 | ns | ss_cold_low_rc | 5.28 | 5.28 | measured on the schematic (stretch) |
| Gain margin of the ring's in-phase mode (three sections moving together), with nothing and with 8 uA added to each IB2 | at least 6 | 7.266 | dB | ss_cold_low_rc ib2_extra=0 | 7.266 | 8.529 | met on the schematic |

## ff_hot_high_rc

Transistors at ff, 125 C and 1.98 V, high resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 1.0198 | % | ff_hot_high_rc | 1.0198 | 1.0198 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 9.3261 | % | ff_hot_high_rc | 9.3261 | 9.3261 | met on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 4.0412 | us | ff_hot_high_rc | 4.0412 | 4.0412 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 2.0387 | % | ff_hot_high_rc | 2.0387 | 2.0387 | met on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.58 | mW | ff_hot_high_rc | 1.58 | 1.58 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 1.5743 | uA | ff_hot_high_rc | 1.5743 | 1.5743 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 12.606 | % | ff_hot_high_rc | 12.606 | 12.606 | missed on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 2.0387 | % | ff_hot_high_rc | 2.0387 | 2.0387 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 1.2632 | MHz | ff_hot_high_rc | 1.2632 | 1.2632 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 1.9796 | MHz | ff_hot_high_rc | 1.9796 | 1.9796 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 3.2933 | mV | ff_hot_high_rc | 3.2933 | 3.2933 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 1.2632 | MHz | ff_hot_high_rc | 1.2632 | 1.2632 | missed on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 184.53 | mV | ff_hot_high_rc | 184.53 | 184.53 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 88.25 | deg | ff_hot_high_rc | 88.25 | 88.25 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 83.805 | deg | ff_hot_high_rc | 83.805 | 83.805 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.75371 | us | ff_hot_high_rc | 0.75371 | 0.75371 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 | 1.1421 | % | ff_hot_high_rc | 1.1421 | 1.1421 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 738.57 | mV | ff_hot_high_rc | 738.57 | 738.57 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 797.58 | mV | ff_hot_high_rc | 797.58 | 797.58 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 3.7299 | MHz | ff_hot_high_rc | 3.7299 | 3.7299 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 57.644 | dB | ff_hot_high_rc | 57.644 | 57.644 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 93.9 | deg | ff_hot_high_rc | 93.9 | 93.9 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | -1.2462 | deg | ff_hot_high_rc | -1.2462 | -1.2462 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | -39.531 | MHz | ff_hot_high_rc | -39.531 | -39.531 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.22343 |  | ff_hot_high_rc | 0.22343 | 0.22343 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.1917 |  | ff_hot_high_rc | 2.1917 | 2.1917 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 0.97742 |  | ff_hot_high_rc | 0.97742 | 0.97742 | measured on the schematic (stretch) |
| Hysteresis of the comparator on a slow ramp about VCM | at least 5 | 11.643 | mV | ff_hot_high_rc | 11.643 | 11.643 | met on the schematic |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 5.85 | ns | ff_hot_high_rc | 5.85 | 5.85 | measured on the schematic (stretch) |
| Gain margin of the ring's in-phase mode (three sections moving together), with nothing and with 8 uA added to each IB2 | at least 6 | 10.13 | dB | ff_hot_high_rc ib2_extra=0 | 10.13 | 11.43 | met on the schematic |
