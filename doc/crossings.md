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
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 0.40049 | % | ss_cold_high_vdd | 0.40049 | 0.40049 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 2.0841 | % | ss_cold_high_vdd | 2.0841 | 2.0841 | met on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 3.387 | us | ss_cold_high_vdd | 3.387 | 3.387 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 5.7818 | % | ss_cold_high_vdd | 5.7818 | 5.7818 | missed on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.4528 | mW | ss_cold_high_vdd | 1.4528 | 1.4528 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 0.0035336 | uA | ss_cold_high_vdd | 0.0035336 | 0.0035336 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 4.0439 | % | ss_cold_high_vdd | 4.0439 | 4.0439 | missed on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 5.7818 | % | ss_cold_high_vdd | 5.7818 | 5.7818 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 1.4908 | MHz | ss_cold_high_vdd | 1.4908 | 1.4908 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 1.992 | MHz | ss_cold_high_vdd | 1.992 | 1.992 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 4.5517 | mV | ss_cold_high_vdd | 4.5517 | 4.5517 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 1.4908 | MHz | ss_cold_high_vdd | 1.4908 | 1.4908 | missed on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 238.68 | mV | ss_cold_high_vdd | 238.68 | 238.68 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 87.439 | deg | ss_cold_high_vdd | 87.439 | 87.439 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 79.059 | deg | ss_cold_high_vdd | 79.059 | 79.059 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.35539 | us | ss_cold_high_vdd | 0.35539 | 0.35539 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 |  | % |  |  |  | not measured |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 318.69 | mV | ss_cold_high_vdd | 318.69 | 318.69 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 738.23 | mV | ss_cold_high_vdd | 738.23 | 738.23 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 4.8775 | MHz | ss_cold_high_vdd | 4.8775 | 4.8775 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 69.234 | dB | ss_cold_high_vdd | 69.234 | 69.234 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 88.534 | deg | ss_cold_high_vdd | 88.534 | 88.534 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | 0.24868 | deg | ss_cold_high_vdd | 0.24868 | 0.24868 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | 243.27 | MHz | ss_cold_high_vdd | 243.27 | 243.27 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.2027 |  | ss_cold_high_vdd | 0.2027 | 0.2027 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.3089 |  | ss_cold_high_vdd | 2.3089 | 2.3089 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 0.8792 |  | ss_cold_high_vdd | 0.8792 | 0.8792 | measured on the schematic (stretch) |
| Hysteresis of the comparator on a slow ramp about VCM | no limit | 11.527 | mV | ss_cold_high_vdd | 11.527 | 11.527 | measured on the schematic (stretch) |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 9.81 | ns | ss_cold_high_vdd | 9.81 | 9.81 | measured on the schematic (stretch) |

## ff_hot_low_vdd

Transistors at ff, 125 C and 1.62 V, low resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 0.51275 | % | ff_hot_low_vdd | 0.51275 | 0.51275 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 9.5172 | % | ff_hot_low_vdd | 9.5172 | 9.5172 | met on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 2.1991 | us | ff_hot_low_vdd | 2.1991 | 2.1991 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 6.6861 | % | ff_hot_low_vdd | 6.6861 | 6.6861 | missed on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.5083 | mW | ff_hot_low_vdd | 1.5083 | 1.5083 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 0.98716 | uA | ff_hot_low_vdd | 0.98716 | 0.98716 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 8.7901 | % | ff_hot_low_vdd | 8.7901 | 8.7901 | missed on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 6.6861 | % | ff_hot_low_vdd | 6.6861 | 6.6861 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 1.9751 | MHz | ff_hot_low_vdd | 1.9751 | 1.9751 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 2.0103 | MHz | ff_hot_low_vdd | 2.0103 | 2.0103 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 2.2819 | mV | ff_hot_low_vdd | 2.2819 | 2.2819 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 1.9751 | MHz | ff_hot_low_vdd | 1.9751 | 1.9751 | met on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 389.19 | mV | ff_hot_low_vdd | 389.19 | 389.19 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 83.206 | deg | ff_hot_low_vdd | 83.206 | 83.206 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 85.338 | deg | ff_hot_low_vdd | 85.338 | 85.338 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.95178 | us | ff_hot_low_vdd | 0.95178 | 0.95178 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 |  | % |  |  |  | not measured |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 234.76 | mV | ff_hot_low_vdd | 234.76 | 234.76 | missed on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 404.88 | mV | ff_hot_low_vdd | 404.88 | 404.88 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 5.3348 | MHz | ff_hot_low_vdd | 5.3348 | 5.3348 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 50.568 | dB | ff_hot_low_vdd | 50.568 | 50.568 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 85.27 | deg | ff_hot_low_vdd | 85.27 | 85.27 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | 0.9421 | deg | ff_hot_low_vdd | 0.9421 | 0.9421 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | 102.21 | MHz | ff_hot_low_vdd | 102.21 | 102.21 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.30238 |  | ff_hot_low_vdd | 0.30238 | 0.30238 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 1.9684 |  | ff_hot_low_vdd | 1.9684 | 1.9684 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 1.1664 |  | ff_hot_low_vdd | 1.1664 | 1.1664 | measured on the schematic (stretch) |
| Hysteresis of the comparator on a slow ramp about VCM | no limit | 0.91399 | mV | ff_hot_low_vdd | 0.91399 | 0.91399 | measured on the schematic (stretch) |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 7.8 | ns | ff_hot_low_vdd | 7.8 | 7.8 | measured on the schematic (stretch) |

## ss_cold_low_rc

Transistors at ss, -40 C and 1.62 V, low resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 0.49765 | % | ss_cold_low_rc | 0.49765 | 0.49765 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 6.6028 | % | ss_cold_low_rc | 6.6028 | 6.6028 | met on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 2.3971 | us | ss_cold_low_rc | 2.3971 | 2.3971 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 6.8878 | % | ss_cold_low_rc | 6.8878 | 6.8878 | missed on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.2901 | mW | ss_cold_low_rc | 1.2901 | 1.2901 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 0.0028437 | uA | ss_cold_low_rc | 0.0028437 | 0.0028437 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 3.3585 | % | ss_cold_low_rc | 3.3585 | 3.3585 | met on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 6.8878 | % | ss_cold_low_rc | 6.8878 | 6.8878 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 2.3382 | MHz | ss_cold_low_rc | 2.3382 | 2.3382 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 2.0099 | MHz | ss_cold_low_rc | 2.0099 | 2.0099 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 14.338 | mV | ss_cold_low_rc | 14.338 | 14.338 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 2.3382 | MHz | ss_cold_low_rc | 2.3382 | 2.3382 | missed on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 312.92 | mV | ss_cold_low_rc | 312.92 | 312.92 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 84.195 | deg | ss_cold_low_rc | 84.195 | 84.195 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 67.361 | deg | ss_cold_low_rc | 67.361 | 67.361 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.94476 | us | ss_cold_low_rc | 0.94476 | 0.94476 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 |  | % |  |  |  | not measured |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 92.93 | mV | ss_cold_low_rc | 92.93 | 92.93 | missed on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 464.99 | mV | ss_cold_low_rc | 464.99 | 464.99 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 7.7276 | MHz | ss_cold_low_rc | 7.7276 | 7.7276 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 69.022 | dB | ss_cold_low_rc | 69.022 | 69.022 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 84.065 | deg | ss_cold_low_rc | 84.065 | 84.065 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | 1.4201 | deg | ss_cold_low_rc | 1.4201 | 1.4201 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | 79.063 | MHz | ss_cold_low_rc | 79.063 | 79.063 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.2327 |  | ss_cold_low_rc | 0.2327 | 0.2327 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.2577 |  | ss_cold_low_rc | 2.2577 | 2.2577 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 1.0384 |  | ss_cold_low_rc | 1.0384 | 1.0384 | measured on the schematic (stretch) |
| Hysteresis of the comparator on a slow ramp about VCM | no limit | 12.182 | mV | ss_cold_low_rc | 12.182 | 12.182 | measured on the schematic (stretch) |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 8.61 | ns | ss_cold_low_rc | 8.61 | 8.61 | measured on the schematic (stretch) |

## ff_hot_high_rc

Transistors at ff, 125 C and 1.98 V, high resistors and capacitors.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency after trim at 27 C and 1.8 V, error from 2.0 MHz, at the corner's process and passives (extracted core once drawn) | at most 3 | 8.3854 | % | ff_hot_high_rc | 8.3854 | 8.3854 | missed on the schematic |
| Frequency with the 27 C trim held, at the corner's supply and temperature: the larger of the change from the trimmed frequency and the error from 2.0 MHz | at most 10 | 13.043 | % | ff_hot_high_rc | 13.043 | 13.043 | missed on the schematic |
| Enable to every phase within 10 % of its final amplitude, trimmed | at most 10 | 3.0017 | us | ff_hot_high_rc | 3.0017 | 3.0017 | met on the schematic |
| THD of the worst of the three phase outputs, trimmed (extracted core once drawn) | at most 3 | 5.9632 | % | ff_hot_high_rc | 5.9632 | 5.9632 | missed on the schematic |
| Supply power while running, including the reference current drawn | at most 3 | 1.6505 | mW | ff_hot_high_rc | 1.6505 | 1.6505 | met on the schematic |
| Current into the supply and reference pins with enable low and the clock running (the specification names fast and 125 C, which ff_hot covers) | at most 5 | 1.5347 | uA | ff_hot_high_rc | 1.5347 | 1.5347 | met on the schematic |
| Frequency with the 27 C trim held, at the corner's temperature and 1.8 V, measured as freq_held | at most 4 | 15.03 | % | ff_hot_high_rc | 15.03 | 15.03 | missed on the schematic (stretch) |
| THD of the worst phase output at typical | at most 1 | 5.9632 | % | ff_hot_high_rc | 5.9632 | 5.9632 | missed on the schematic (stretch) |
| Frequency before trim, at the mid trim code | no limit | 1.2454 | MHz | ff_hot_high_rc | 1.2454 | 1.2454 | measured on the schematic (stretch) |
| Frequency after trim at 27 C and 1.8 V | no limit | 1.8323 | MHz | ff_hot_high_rc | 1.8323 | 1.8323 | measured on the schematic (stretch) |
| Largest untrimmed DC offset of a phase output from VCM | no limit | 10.492 | mV | ff_hot_high_rc | 10.492 | 10.492 | measured on the schematic (stretch) |
| Frequency at the mid trim code, typical corner | at least 1.7, at most 2.3 | 1.2454 | MHz | ff_hot_high_rc | 1.2454 | 1.2454 | missed on the schematic |
| Smallest peak amplitude of the three phase outputs at the mid trim code | at least 100 | 307.69 | mV | ff_hot_high_rc | 307.69 | 307.69 | met on the schematic |
| Phase margin of a section's local loop (op-amp, OTA1 and R, with real loads) | at least 60 | 87.154 | deg | ff_hot_high_rc | 87.154 | 87.154 | met on the schematic |
| Phase margin of the loop that sets the electronic resistor's gate | at least 60 | 83.805 | deg | ff_hot_high_rc | 83.805 | 83.805 | met on the schematic |
| Self-biased reference from its zero-current state to within 5 % of its final current, after enable | at most 2 | 0.75365 | us | ff_hot_high_rc | 0.75365 | 0.75365 | met on the schematic |
| Model frequency against the transistors at the same code and conditions, worst of the trim and held runs | at most 3 |  | % |  |  |  | not measured |
| Closest approach of any op-amp output (phase output) to either rail after enable | at least 300 | 436.19 | mV | ff_hot_high_rc | 436.19 | 436.19 | met on the schematic |
| Closest approach of any op-amp output (phase output) to either rail over the eight settled periods at the end of the run | at least 300 | 660.06 | mV | ff_hot_high_rc | 660.06 | 660.06 | met on the schematic |
| Op-amp unity-gain frequency B with the coil-driver load, OTA1 and wire load on PH | no limit | 3.6705 | MHz | ff_hot_high_rc | 3.6705 | 3.6705 | measured on the schematic (stretch) |
| Op-amp open-loop DC gain A0 in the section | no limit | 56.553 | dB | ff_hot_high_rc | 56.553 | 56.553 | measured on the schematic (stretch) |
| Op-amp phase margin at B with its section load | no limit | 88.755 | deg | ff_hot_high_rc | 88.755 | 88.755 | measured on the schematic (stretch) |
| Op-amp phase below an ideal integrator at the section's local-loop unity frequency | no limit | -0.04603 | deg | ff_hot_high_rc | -0.04603 | -0.04603 | measured on the schematic (stretch) |
| Single pole that gives the op-amp's excess phase at the section's unity frequency | no limit | -1092.2 | MHz | ff_hot_high_rc | -1092.2 | -1092.2 | measured on the schematic (stretch) |
| gm1 R of section A at the mid code, OTA1 biased by the DAC and R set by the servo | no limit | 0.22667 |  | ff_hot_high_rc | 0.22667 | 0.22667 | measured on the schematic (stretch) |
| Section DC gain k = 1/(R gm2) | no limit | 2.1477 |  | ff_hot_high_rc | 2.1477 | 2.1477 | measured on the schematic (stretch) |
| IB1 over the servo's replica current I_rep at the mid code | no limit | 0.97742 |  | ff_hot_high_rc | 0.97742 | 0.97742 | measured on the schematic (stretch) |
| Hysteresis of the comparator on a slow ramp about VCM | no limit | 0.92167 | mV | ff_hot_high_rc | 0.92167 | 0.92167 | measured on the schematic (stretch) |
| Comparator delay on PHA's 2 MHz swing, from the input's trip level to SQA's mid swing, the slower edge | no limit | 8.88 | ns | ff_hot_high_rc | 8.88 | 8.88 | measured on the schematic (stretch) |
