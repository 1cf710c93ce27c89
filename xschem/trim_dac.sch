v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MQD L=4 W=15.0 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=IPTAT}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=IPTAT}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=SQD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {IPTAT diode: 30 units, 83 nA each: 55 % of the DAC unit, cancels the fall of B with temperature} -60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MQDS L=0.15 W=15.0 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l5 lab=SQD}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l8 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MR6 L=4 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l10 lab=NREF}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l11 lab=SR6}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l12 lab=VSS}
T {fixed 32 units, NREF share} -60 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -500 0 0 {name=MR6S L=0.15 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -530 0 1 {name=l13 lab=SR6}
C {devices/lab_pin.sym} 400 -500 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 440 -470 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 440 -500 0 1 {name=l16 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 360 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -500 0 0 {name=MQ6 L=4 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -530 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l18 lab=IPTAT}
C {devices/lab_pin.sym} 860 -470 0 1 {name=l19 lab=SQ6}
C {devices/lab_pin.sym} 860 -500 0 1 {name=l20 lab=VSS}
T {fixed 32 units, PTAT share} 780 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -500 0 0 {name=MQ6S L=0.15 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -530 0 1 {name=l21 lab=SQ6}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 1280 -470 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l24 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 1200 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MR5 L=4 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l25 lab=PB}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l26 lab=NREF}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l27 lab=SR5}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l28 lab=VSS}
T {bit 5: 32 units, NREF share} -60 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -800 0 0 {name=MR5S L=0.15 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -830 0 1 {name=l29 lab=SR5}
C {devices/lab_pin.sym} 400 -800 0 0 {name=l30 lab=TRIM[5]}
C {devices/lab_pin.sym} 440 -770 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 440 -800 0 1 {name=l32 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 360 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -800 0 0 {name=MQ5 L=4 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -830 0 1 {name=l33 lab=PB}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l34 lab=IPTAT}
C {devices/lab_pin.sym} 860 -770 0 1 {name=l35 lab=SQ5}
C {devices/lab_pin.sym} 860 -800 0 1 {name=l36 lab=VSS}
T {bit 5: 32 units, PTAT share} 780 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -800 0 0 {name=MQ5S L=0.15 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -830 0 1 {name=l37 lab=SQ5}
C {devices/lab_pin.sym} 1240 -800 0 0 {name=l38 lab=TRIM[5]}
C {devices/lab_pin.sym} 1280 -770 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1280 -800 0 1 {name=l40 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 1200 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1100 0 0 {name=MR4 L=4 W=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l41 lab=PB}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l42 lab=NREF}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l43 lab=SR4}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l44 lab=VSS}
T {bit 4: 16 units, NREF share} -60 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -1100 0 0 {name=MR4S L=0.15 W=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -1130 0 1 {name=l45 lab=SR4}
C {devices/lab_pin.sym} 400 -1100 0 0 {name=l46 lab=TRIM[4]}
C {devices/lab_pin.sym} 440 -1070 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 440 -1100 0 1 {name=l48 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 360 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1100 0 0 {name=MQ4 L=4 W=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -1130 0 1 {name=l49 lab=PB}
C {devices/lab_pin.sym} 820 -1100 0 0 {name=l50 lab=IPTAT}
C {devices/lab_pin.sym} 860 -1070 0 1 {name=l51 lab=SQ4}
C {devices/lab_pin.sym} 860 -1100 0 1 {name=l52 lab=VSS}
T {bit 4: 16 units, PTAT share} 780 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1100 0 0 {name=MQ4S L=0.15 W=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -1130 0 1 {name=l53 lab=SQ4}
C {devices/lab_pin.sym} 1240 -1100 0 0 {name=l54 lab=TRIM[4]}
C {devices/lab_pin.sym} 1280 -1070 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1280 -1100 0 1 {name=l56 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 1200 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1400 0 0 {name=MR3 L=4 W=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l57 lab=PB}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l58 lab=NREF}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l59 lab=SR3}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l60 lab=VSS}
T {bit 3: 8 units, NREF share} -60 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -1400 0 0 {name=MR3S L=0.15 W=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -1430 0 1 {name=l61 lab=SR3}
C {devices/lab_pin.sym} 400 -1400 0 0 {name=l62 lab=TRIM[3]}
C {devices/lab_pin.sym} 440 -1370 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 440 -1400 0 1 {name=l64 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 360 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1400 0 0 {name=MQ3 L=4 W=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -1430 0 1 {name=l65 lab=PB}
C {devices/lab_pin.sym} 820 -1400 0 0 {name=l66 lab=IPTAT}
C {devices/lab_pin.sym} 860 -1370 0 1 {name=l67 lab=SQ3}
C {devices/lab_pin.sym} 860 -1400 0 1 {name=l68 lab=VSS}
T {bit 3: 8 units, PTAT share} 780 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1400 0 0 {name=MQ3S L=0.15 W=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -1430 0 1 {name=l69 lab=SQ3}
C {devices/lab_pin.sym} 1240 -1400 0 0 {name=l70 lab=TRIM[3]}
C {devices/lab_pin.sym} 1280 -1370 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1280 -1400 0 1 {name=l72 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 1200 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1700 0 0 {name=MR2 L=4 W=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1730 0 1 {name=l73 lab=PB}
C {devices/lab_pin.sym} -20 -1700 0 0 {name=l74 lab=NREF}
C {devices/lab_pin.sym} 20 -1670 0 1 {name=l75 lab=SR2}
C {devices/lab_pin.sym} 20 -1700 0 1 {name=l76 lab=VSS}
T {bit 2: 4 units, NREF share} -60 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -1700 0 0 {name=MR2S L=0.15 W=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -1730 0 1 {name=l77 lab=SR2}
C {devices/lab_pin.sym} 400 -1700 0 0 {name=l78 lab=TRIM[2]}
C {devices/lab_pin.sym} 440 -1670 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 440 -1700 0 1 {name=l80 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 360 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1700 0 0 {name=MQ2 L=4 W=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -1730 0 1 {name=l81 lab=PB}
C {devices/lab_pin.sym} 820 -1700 0 0 {name=l82 lab=IPTAT}
C {devices/lab_pin.sym} 860 -1670 0 1 {name=l83 lab=SQ2}
C {devices/lab_pin.sym} 860 -1700 0 1 {name=l84 lab=VSS}
T {bit 2: 4 units, PTAT share} 780 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1700 0 0 {name=MQ2S L=0.15 W=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -1730 0 1 {name=l85 lab=SQ2}
C {devices/lab_pin.sym} 1240 -1700 0 0 {name=l86 lab=TRIM[2]}
C {devices/lab_pin.sym} 1280 -1670 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1280 -1700 0 1 {name=l88 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 1200 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -2000 0 0 {name=MR1 L=4 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -2030 0 1 {name=l89 lab=PB}
C {devices/lab_pin.sym} -20 -2000 0 0 {name=l90 lab=NREF}
C {devices/lab_pin.sym} 20 -1970 0 1 {name=l91 lab=SR1}
C {devices/lab_pin.sym} 20 -2000 0 1 {name=l92 lab=VSS}
T {bit 1: 2 units, NREF share} -60 -2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -2000 0 0 {name=MR1S L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -2030 0 1 {name=l93 lab=SR1}
C {devices/lab_pin.sym} 400 -2000 0 0 {name=l94 lab=TRIM[1]}
C {devices/lab_pin.sym} 440 -1970 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 440 -2000 0 1 {name=l96 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 360 -2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -2000 0 0 {name=MQ1 L=4 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -2030 0 1 {name=l97 lab=PB}
C {devices/lab_pin.sym} 820 -2000 0 0 {name=l98 lab=IPTAT}
C {devices/lab_pin.sym} 860 -1970 0 1 {name=l99 lab=SQ1}
C {devices/lab_pin.sym} 860 -2000 0 1 {name=l100 lab=VSS}
T {bit 1: 2 units, PTAT share} 780 -2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -2000 0 0 {name=MQ1S L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -2030 0 1 {name=l101 lab=SQ1}
C {devices/lab_pin.sym} 1240 -2000 0 0 {name=l102 lab=TRIM[1]}
C {devices/lab_pin.sym} 1280 -1970 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1280 -2000 0 1 {name=l104 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 1200 -2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -2300 0 0 {name=MR0 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -2330 0 1 {name=l105 lab=PB}
C {devices/lab_pin.sym} -20 -2300 0 0 {name=l106 lab=NREF}
C {devices/lab_pin.sym} 20 -2270 0 1 {name=l107 lab=SR0}
C {devices/lab_pin.sym} 20 -2300 0 1 {name=l108 lab=VSS}
T {bit 0: 1 unit, NREF share} -60 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -2300 0 0 {name=MR0S L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -2330 0 1 {name=l109 lab=SR0}
C {devices/lab_pin.sym} 400 -2300 0 0 {name=l110 lab=TRIM[0]}
C {devices/lab_pin.sym} 440 -2270 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 440 -2300 0 1 {name=l112 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 360 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -2300 0 0 {name=MQ0 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -2330 0 1 {name=l113 lab=PB}
C {devices/lab_pin.sym} 820 -2300 0 0 {name=l114 lab=IPTAT}
C {devices/lab_pin.sym} 860 -2270 0 1 {name=l115 lab=SQ0}
C {devices/lab_pin.sym} 860 -2300 0 1 {name=l116 lab=VSS}
T {bit 0: 1 unit, PTAT share} 780 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -2300 0 0 {name=MQ0S L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -2330 0 1 {name=l117 lab=SQ0}
C {devices/lab_pin.sym} 1240 -2300 0 0 {name=l118 lab=TRIM[0]}
C {devices/lab_pin.sym} 1280 -2270 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1280 -2300 0 1 {name=l120 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 1200 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -2600 0 0 {name=MPS L=7 W=21 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -2630 0 1 {name=l121 lab=VSB}
C {devices/lab_pin.sym} 20 -2570 0 1 {name=l122 lab=PB}
C {devices/lab_pin.sym} -20 -2600 0 0 {name=l123 lab=PB}
C {devices/lab_pin.sym} 20 -2600 0 1 {name=l124 lab=VDD}
T {lvt 21/7: Vov 0.3 V at 10 uA, 0.45 % sigma per output} -60 -2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -2600 0 0 {name=MPA L=7 W=21 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -2630 0 1 {name=l125 lab=VSB}
C {devices/lab_pin.sym} 440 -2570 0 1 {name=l126 lab=IB1A}
C {devices/lab_pin.sym} 400 -2600 0 0 {name=l127 lab=PB}
C {devices/lab_pin.sym} 440 -2600 0 1 {name=l128 lab=VDD}
T {output A, equal to the diode} 360 -2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -2600 0 0 {name=MPB L=7 W=21 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -2630 0 1 {name=l129 lab=VSB}
C {devices/lab_pin.sym} 860 -2570 0 1 {name=l130 lab=IB1B}
C {devices/lab_pin.sym} 820 -2600 0 0 {name=l131 lab=PB}
C {devices/lab_pin.sym} 860 -2600 0 1 {name=l132 lab=VDD}
T {output B} 780 -2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -2600 0 0 {name=MPC L=7 W=21 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -2630 0 1 {name=l133 lab=VSB}
C {devices/lab_pin.sym} 1280 -2570 0 1 {name=l134 lab=IB1C}
C {devices/lab_pin.sym} 1240 -2600 0 0 {name=l135 lab=PB}
C {devices/lab_pin.sym} 1280 -2600 0 1 {name=l136 lab=VDD}
T {output C} 1200 -2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -2900 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -2930 0 1 {name=l137 lab=ENB}
C {devices/lab_pin.sym} -20 -2900 0 0 {name=l138 lab=EN}
C {devices/lab_pin.sym} 20 -2870 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 20 -2900 0 1 {name=l140 lab=VSS}
T {enable inverter, logic only} -60 -2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -2900 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -2930 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 440 -2870 0 1 {name=l142 lab=ENB}
C {devices/lab_pin.sym} 400 -2900 0 0 {name=l143 lab=EN}
C {devices/lab_pin.sym} 440 -2900 0 1 {name=l144 lab=VDD}
T {W/L 0.84/0.15: logic only} 360 -2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -2900 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -2930 0 1 {name=l145 lab=NREF}
C {devices/lab_pin.sym} 820 -2900 0 0 {name=l146 lab=ENB}
C {devices/lab_pin.sym} 860 -2870 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 860 -2900 0 1 {name=l148 lab=VSS}
T {off state: NREF low} 780 -2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -2900 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -2930 0 1 {name=l149 lab=IPTAT}
C {devices/lab_pin.sym} 1240 -2900 0 0 {name=l150 lab=ENB}
C {devices/lab_pin.sym} 1280 -2870 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1280 -2900 0 1 {name=l152 lab=VSS}
T {off state: IPTAT low} 1200 -2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -2900 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -2930 0 1 {name=l153 lab=VSB}
C {devices/lab_pin.sym} 1700 -2870 0 1 {name=l154 lab=PB}
C {devices/lab_pin.sym} 1660 -2900 0 0 {name=l155 lab=EN}
C {devices/lab_pin.sym} 1700 -2900 0 1 {name=l156 lab=VDD}
T {off state: output gates to their source} 1620 -2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -2900 0 0 {name=MS4 L=0.5 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -2930 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 2120 -2870 0 1 {name=l158 lab=VSB}
C {devices/lab_pin.sym} 2080 -2900 0 0 {name=l159 lab=ENB}
C {devices/lab_pin.sym} 2120 -2900 0 1 {name=l160 lab=VDD}
T {common source switch, standard Vt, L 0.5, 25 mV drop: lvt outputs leak 0.1 uA at ff, 125 C} 2040 -2980 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -450 -400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -400 0 0 {name=p3 lab=NREF}
C {devices/ipin.sym} -150 -400 0 0 {name=p4 lab=IPTAT}
C {devices/ipin.sym} -600 -450 0 0 {name=p5 lab=TRIM[5]}
C {devices/ipin.sym} -450 -450 0 0 {name=p6 lab=TRIM[4]}
C {devices/ipin.sym} -300 -450 0 0 {name=p7 lab=TRIM[3]}
C {devices/ipin.sym} -150 -450 0 0 {name=p8 lab=TRIM[2]}
C {devices/ipin.sym} -600 -500 0 0 {name=p9 lab=TRIM[1]}
C {devices/ipin.sym} -450 -500 0 0 {name=p10 lab=TRIM[0]}
C {devices/ipin.sym} -300 -500 0 0 {name=p11 lab=EN}
C {devices/opin.sym} -150 -500 0 0 {name=p12 lab=IB1A}
C {devices/opin.sym} -600 -550 0 0 {name=p13 lab=IB1B}
C {devices/opin.sym} -450 -550 0 0 {name=p14 lab=IB1C}
