v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MSW L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=NREF}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {W/L 2/0.15: opens IREF when EN is low} -60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MN1 L=4 W=73.5 nf=147 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l5 lab=NREF}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l6 lab=NREF}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l7 lab=SN1}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l8 lab=VSS}
T {NREF diode: 147 units of 0.5/4, 68 nA each, which leaves the DAC unit its PTAT share} 360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=MN1S L=0.15 W=73.5 nf=147 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l9 lab=SN1}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l12 lab=VSS}
T {per-unit switch, as in the DAC units} 780 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=MN2 L=4 W=142.5 nf=285 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l13 lab=PG}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l14 lab=NREF}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l15 lab=SN2}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l16 lab=VSS}
T {285 units: 19.4 uA at 68 nA a unit} 1200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=MN2S L=0.15 W=142.5 nf=285 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l17 lab=SN2}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l20 lab=VSS}
T {per-unit source switch, 0.1 mV drop} 1620 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MPD L=8 W=42 nf=100 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l21 lab=VSG}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l22 lab=PG}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l23 lab=PG}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l24 lab=VDD}
T {lvt 0.42/8 per finger at 0.2 uA: diode, 20 uA} -60 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -500 0 0 {name=MPA L=8 W=38.22 nf=91 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -530 0 1 {name=l25 lab=VSG}
C {devices/lab_pin.sym} 440 -470 0 1 {name=l26 lab=IB2A}
C {devices/lab_pin.sym} 400 -500 0 0 {name=l27 lab=PG}
C {devices/lab_pin.sym} 440 -500 0 1 {name=l28 lab=VDD}
T {91 fingers: 18.2 uA} 360 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -500 0 0 {name=MPB L=8 W=38.22 nf=91 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -530 0 1 {name=l29 lab=VSG}
C {devices/lab_pin.sym} 860 -470 0 1 {name=l30 lab=IB2B}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l31 lab=PG}
C {devices/lab_pin.sym} 860 -500 0 1 {name=l32 lab=VDD}
T {91 fingers: 18.2 uA} 780 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -500 0 0 {name=MPC L=8 W=38.22 nf=91 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -530 0 1 {name=l33 lab=VSG}
C {devices/lab_pin.sym} 1280 -470 0 1 {name=l34 lab=IB2C}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=l35 lab=PG}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l36 lab=VDD}
T {91 fingers: 18.2 uA} 1200 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -500 0 0 {name=MPR L=8 W=21 nf=50 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=l37 lab=VSG}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l38 lab=IREP}
C {devices/lab_pin.sym} 1660 -500 0 0 {name=l39 lab=PG}
C {devices/lab_pin.sym} 1700 -500 0 1 {name=l40 lab=VDD}
T {50 fingers: 10 uA} 1620 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -500 0 0 {name=MPT L=8 W=13.02 nf=31 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l41 lab=VSG}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l42 lab=ITEST}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l43 lab=PG}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l44 lab=VDD}
T {31 fingers: 6.2 uA, the replica swing at a 2:1 null} 2040 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l45 lab=ENB}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l46 lab=EN}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l48 lab=VSS}
T {enable inverter, logic only} -60 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -800 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -830 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 440 -770 0 1 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 400 -800 0 0 {name=l51 lab=EN}
C {devices/lab_pin.sym} 440 -800 0 1 {name=l52 lab=VDD}
T {W/L 0.84/0.15: logic only} 360 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -800 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -830 0 1 {name=l53 lab=NREF}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l54 lab=ENB}
C {devices/lab_pin.sym} 860 -770 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 860 -800 0 1 {name=l56 lab=VSS}
T {off state: NREF low} 780 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -800 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -830 0 1 {name=l57 lab=VSG}
C {devices/lab_pin.sym} 1280 -770 0 1 {name=l58 lab=PG}
C {devices/lab_pin.sym} 1240 -800 0 0 {name=l59 lab=EN}
C {devices/lab_pin.sym} 1280 -800 0 1 {name=l60 lab=VDD}
T {off state: output gates to their source} 1200 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -800 0 0 {name=MS3 L=0.5 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -830 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1700 -770 0 1 {name=l62 lab=VSG}
C {devices/lab_pin.sym} 1660 -800 0 0 {name=l63 lab=ENB}
C {devices/lab_pin.sym} 1700 -800 0 1 {name=l64 lab=VDD}
T {common source switch, standard Vt, L 0.5, 25 mV drop: lvt outputs leak 0.1 uA at ff, 125 C} 1620 -880 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -450 -400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -400 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -150 -400 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -600 -450 0 0 {name=p5 lab=NREF}
C {devices/opin.sym} -450 -450 0 0 {name=p6 lab=IB2A}
C {devices/opin.sym} -300 -450 0 0 {name=p7 lab=IB2B}
C {devices/opin.sym} -150 -450 0 0 {name=p8 lab=IB2C}
C {devices/opin.sym} -600 -500 0 0 {name=p9 lab=IREP}
C {devices/opin.sym} -450 -500 0 0 {name=p10 lab=ITEST}
