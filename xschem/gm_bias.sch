v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=1 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=VP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=VP}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {W/L 2.5/1: gm unit of the core} -60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -200 0 0 {name=M2[15:0] L=1 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l5 lab=S2}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l6 lab=D2}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l7 lab=VP}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l8 lab=S2}
T {16 gm units, K = 16: a larger I Rb dilutes the Vt mismatch} 360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -200 0 0 {name=MC2 L=4 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l9 lab=D2}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l10 lab=VN}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l11 lab=VP}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l12 lab=D2}
T {lvt W/L 20/4 nf 4 cascode: holds M2 at 0.3 V Vsd, L 4 so that its own Vsd does not reach M2} 780 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 -200 0 0 {name=RB L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l14 lab=S2}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l15 lab=VSS}
T {Rb 46 k: 5 uA in the core, gm Rb = 1.77} 1200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=M3 L=8 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l16 lab=K3}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l17 lab=VN}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l19 lab=VSS}
T {W/L 20/8: diode of the NMOS side, drain held low by MC3} 1620 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M4 L=8 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l20 lab=K4}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l21 lab=VN}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l23 lab=VSS}
T {W/L 20/8: 1:1 with M3} 2040 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M5 L=8 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l24 lab=K5}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l25 lab=VN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l27 lab=VSS}
T {W/L 20/8: core copy into the output diode} -60 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MPO L=6 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l28 lab=VSO}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l29 lab=PO}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l30 lab=PO}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l31 lab=VDD}
T {lvt 1/6 per finger at 0.5 uA: Vsg 0.85 V, M5 keeps headroom} -60 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -800 0 0 {name=MD L=6 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -830 0 1 {name=l44 lab=VSO}
C {devices/lab_pin.sym} 1700 -770 0 1 {name=l45 lab=ICMP}
C {devices/lab_pin.sym} 1660 -800 0 0 {name=l46 lab=PO}
C {devices/lab_pin.sym} 1700 -800 0 1 {name=l47 lab=VDD}
T {10 fingers: 5 uA} 1620 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -800 0 0 {name=ME L=6 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l48 lab=VSO}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=l49 lab=IREL}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l50 lab=PO}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l51 lab=VDD}
T {2 fingers: 1 uA} 2040 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1100 0 0 {name=MF L=6 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l52 lab=VSO}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l53 lab=IPTAT}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l54 lab=PO}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l55 lab=VDD}
T {5 fingers: 2.5 uA} -60 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -1100 0 0 {name=MG L=6 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -1130 0 1 {name=l237 lab=VSO}
C {devices/lab_pin.sym} 440 -1070 0 1 {name=l238 lab=IAMP}
C {devices/lab_pin.sym} 400 -1100 0 0 {name=l239 lab=PO}
C {devices/lab_pin.sym} 440 -1100 0 1 {name=l240 lab=VDD}
T {as MF: 2.5 uA to amp_control} 360 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=MU1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l57 lab=XU}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l58 lab=ENB}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l59 lab=VDD}
T {two W/L 0.42/20 in series: weak start-up pull-up} -60 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -1400 0 0 {name=MU4 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -1430 0 1 {name=l60 lab=XU}
C {devices/lab_pin.sym} 440 -1370 0 1 {name=l61 lab=X}
C {devices/lab_pin.sym} 400 -1400 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 440 -1400 0 1 {name=l63 lab=VDD}
T {0.3 uA while the core runs} 360 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1400 0 0 {name=MU2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -1430 0 1 {name=l64 lab=X}
C {devices/lab_pin.sym} 820 -1400 0 0 {name=l65 lab=VN}
C {devices/lab_pin.sym} 860 -1370 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 860 -1400 0 1 {name=l67 lab=VSS}
T {W/L 4/4: core copy beats the pull-up} 780 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1400 0 0 {name=MU3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -1430 0 1 {name=l68 lab=VP}
C {devices/lab_pin.sym} 1240 -1400 0 0 {name=l69 lab=X}
C {devices/lab_pin.sym} 1280 -1370 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1280 -1400 0 1 {name=l71 lab=VSS}
T {W/L 0.42/1: pulls VP down until the core runs} 1200 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1700 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1730 0 1 {name=l72 lab=ENB}
C {devices/lab_pin.sym} -20 -1700 0 0 {name=l73 lab=EN}
C {devices/lab_pin.sym} 20 -1670 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 20 -1700 0 1 {name=l75 lab=VSS}
T {enable inverter, logic only} -60 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -1700 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -1730 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 440 -1670 0 1 {name=l77 lab=ENB}
C {devices/lab_pin.sym} 400 -1700 0 0 {name=l78 lab=EN}
C {devices/lab_pin.sym} 440 -1700 0 1 {name=l79 lab=VDD}
T {W/L 0.84/0.15: logic only} 360 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1700 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -1730 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 860 -1670 0 1 {name=l81 lab=VP}
C {devices/lab_pin.sym} 820 -1700 0 0 {name=l82 lab=EN}
C {devices/lab_pin.sym} 860 -1700 0 1 {name=l83 lab=VDD}
T {off state: VP high} 780 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1700 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -1730 0 1 {name=l84 lab=VN}
C {devices/lab_pin.sym} 1240 -1700 0 0 {name=l85 lab=ENB}
C {devices/lab_pin.sym} 1280 -1670 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1280 -1700 0 1 {name=l87 lab=VSS}
T {off state: VN low} 1200 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -1700 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -1730 0 1 {name=l88 lab=X}
C {devices/lab_pin.sym} 1660 -1700 0 0 {name=l89 lab=ENB}
C {devices/lab_pin.sym} 1700 -1670 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1700 -1700 0 1 {name=l91 lab=VSS}
T {off state: X low} 1620 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1700 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -1730 0 1 {name=l92 lab=VSO}
C {devices/lab_pin.sym} 2120 -1670 0 1 {name=l93 lab=PO}
C {devices/lab_pin.sym} 2080 -1700 0 0 {name=l94 lab=EN}
C {devices/lab_pin.sym} 2120 -1700 0 1 {name=l95 lab=VDD}
T {off state: output gates to their source} 2040 -1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -2000 0 0 {name=MS5 L=0.5 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -2030 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 20 -1970 0 1 {name=l97 lab=VSO}
C {devices/lab_pin.sym} -20 -2000 0 0 {name=l98 lab=ENB}
C {devices/lab_pin.sym} 20 -2000 0 1 {name=l99 lab=VDD}
T {common source switch, standard Vt, L 0.5, 25 mV drop: lvt outputs leak 0.1 uA at ff, 125 C} -60 -2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -2300 0 0 {name=MC3 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -2330 0 1 {name=l201 lab=VN}
C {devices/lab_pin.sym} -20 -2300 0 0 {name=l202 lab=VN}
C {devices/lab_pin.sym} 20 -2270 0 1 {name=l203 lab=K3}
C {devices/lab_pin.sym} 20 -2300 0 1 {name=l204 lab=VSS}
T {lvt W/L 40/2 nf 8, gate on VN: L 2 for output resistance, sets every copy's drain at the same 0.1 to 0.15 V, so the copies do not follow VDD} -60 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -2300 0 0 {name=MC4 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -2330 0 1 {name=l205 lab=VP}
C {devices/lab_pin.sym} 400 -2300 0 0 {name=l206 lab=VN}
C {devices/lab_pin.sym} 440 -2270 0 1 {name=l207 lab=K4}
C {devices/lab_pin.sym} 440 -2300 0 1 {name=l208 lab=VSS}
T {cascode of M4, as MC3} 360 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -2300 0 0 {name=MC5 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -2330 0 1 {name=l209 lab=PO}
C {devices/lab_pin.sym} 820 -2300 0 0 {name=l210 lab=VN}
C {devices/lab_pin.sym} 860 -2270 0 1 {name=l211 lab=K5}
C {devices/lab_pin.sym} 860 -2300 0 1 {name=l212 lab=VSS}
T {cascode of M5, as MC3} 780 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -2300 0 0 {name=MK1 L=8 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -2330 0 1 {name=l213 lab=KO1}
C {devices/lab_pin.sym} 1240 -2300 0 0 {name=l214 lab=VN}
C {devices/lab_pin.sym} 1280 -2270 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1280 -2300 0 1 {name=l216 lab=VSS}
T {W/L 20/8: sinks 5 uA from op-amp A's PMOS diode} 1200 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -2600 0 0 {name=MKC1 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -2630 0 1 {name=l217 lab=IBOA1}
C {devices/lab_pin.sym} 1240 -2600 0 0 {name=l218 lab=VN}
C {devices/lab_pin.sym} 1280 -2570 0 1 {name=l219 lab=KO1}
C {devices/lab_pin.sym} 1280 -2600 0 1 {name=l220 lab=VSS}
T {cascode of MK1, as MC3} 1200 -2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -2300 0 0 {name=MK2 L=8 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -2330 0 1 {name=l221 lab=KO2}
C {devices/lab_pin.sym} 1660 -2300 0 0 {name=l222 lab=VN}
C {devices/lab_pin.sym} 1700 -2270 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 1700 -2300 0 1 {name=l224 lab=VSS}
T {as MK1} 1620 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -2600 0 0 {name=MKC2 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -2630 0 1 {name=l225 lab=IBOA2}
C {devices/lab_pin.sym} 1660 -2600 0 0 {name=l226 lab=VN}
C {devices/lab_pin.sym} 1700 -2570 0 1 {name=l227 lab=KO2}
C {devices/lab_pin.sym} 1700 -2600 0 1 {name=l228 lab=VSS}
T {cascode of MK2, as MC3} 1620 -2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -2300 0 0 {name=MK3 L=8 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -2330 0 1 {name=l229 lab=KO3}
C {devices/lab_pin.sym} 2080 -2300 0 0 {name=l230 lab=VN}
C {devices/lab_pin.sym} 2120 -2270 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 2120 -2300 0 1 {name=l232 lab=VSS}
T {as MK1} 2040 -2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -2600 0 0 {name=MKC3 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -2630 0 1 {name=l233 lab=IBOA3}
C {devices/lab_pin.sym} 2080 -2600 0 0 {name=l234 lab=VN}
C {devices/lab_pin.sym} 2120 -2570 0 1 {name=l235 lab=KO3}
C {devices/lab_pin.sym} 2120 -2600 0 1 {name=l236 lab=VSS}
T {cascode of MK3, as MC3} 2040 -2680 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -450 -400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -400 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -150 -400 0 0 {name=p4 lab=IBOA1}
C {devices/opin.sym} -600 -450 0 0 {name=p5 lab=IBOA2}
C {devices/opin.sym} -450 -450 0 0 {name=p6 lab=IBOA3}
C {devices/opin.sym} -300 -450 0 0 {name=p7 lab=ICMP}
C {devices/opin.sym} -150 -450 0 0 {name=p8 lab=IREL}
C {devices/opin.sym} -600 -500 0 0 {name=p9 lab=IPTAT}
C {devices/opin.sym} -450 -500 0 0 {name=p10 lab=IAMP}
