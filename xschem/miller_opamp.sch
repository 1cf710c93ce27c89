v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MEN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=ENB}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {W/L 0.42/0.15: logic only} -60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MEN2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VDD}
T {W/L 0.84/0.15: logic only} 240 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MB3 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l20 lab=VDD}
T {W/L 16/2: diode of the sunk bias, L 2 for tail current held over supply} 540 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MT[3:0] L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l23 lab=IBIAS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l24 lab=VDD}
T {four units: 20 uA tail, L 2 against the tail's Vds swing with VDD} -60 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MO[7:0] L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l27 lab=IBO}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l28 lab=VDD}
T {eight units: 40 uA output stage, same unit as the tail} 240 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=M1 L=2.1 W=7 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l30 lab=X1}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l31 lab=INP}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l32 lab=TAIL}
T {LVT W/L 7/2.1 nf 2: gm/Id near 7, so B follows the tail current less than in proportion. Body on the tail, so Vsb does not move with VR. Twice the area of 5/1.5 for the input offset, which PH takes four times} -60 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -800 0 0 {name=M2 L=2.1 W=7 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l34 lab=D2}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l35 lab=INN}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l36 lab=TAIL}
T {LVT W/L 7/2.1 nf 2: pair} 240 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=M3 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l37 lab=D2}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l39 lab=D2}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l40 lab=VSS}
T {W/L 8/2 nf 2: mirror diode, same unit as M6} 540 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=M4 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l41 lab=X1}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l43 lab=D2}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l44 lab=VSS}
T {W/L 8/2 nf 2: mirror output} 840 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=M6[3:0] L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l47 lab=X1}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l48 lab=VSS}
T {four load units: 40 uA at the load Vgs, gm6 near 520 uS} -60 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -1000 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -1030 0 1 {name=l49 lab=X1}
C {devices/lab_pin.sym} 300 -970 0 1 {name=l50 lab=NZ}
T {27 x 27 MIM, 1.5 pF: code 32 near 1.8 MHz at tt on the drawn core} 240 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1000 0 0 {name=RZ L=5.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -1030 0 1 {name=l51 lab=NZ}
C {devices/lab_pin.sym} 600 -970 0 1 {name=l52 lab=OUT}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l53 lab=VSS}
T {L 5.5, about 6.5 kOhm: a lead at 2 MHz in place of the one that OTA2's slower attenuator gave V1, still small for the in-phase loop} 540 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1000 0 0 {name=RD[31:0] L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -1030 0 1 {name=l66 lab=RDN[30:0],IBO}
C {devices/lab_pin.sym} 900 -970 0 1 {name=l67 lab=IBIAS,RDN[30:0]}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l68 lab=VSS}
T {32 units of L 12 in series, about 410 kOhm: with the 2 pF of MO's gates the output stage wakes about 0.9 us after the tail, so M6 is ready before MO sources into PH} 840 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1200 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l59 lab=IBIAS}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l60 lab=EN}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l61 lab=VDD}
T {W/L 0.42/0.15: lifts the PMOS gates} 240 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l62 lab=X1}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l64 lab=ENB}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l65 lab=VSS}
T {W/L 0.42/0.15: holds M6 off, OUT floats} 540 -1280 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -400 -440 0 0 {name=p7 lab=EN}
