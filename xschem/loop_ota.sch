v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -300 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -300 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -40 -300 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 80 -300 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 -260 0 0 {name=p6 lab=OUTN}
C {devices/opin.sym} -280 -260 0 0 {name=p7 lab=OUTX}
C {devices/ipin.sym} -160 -260 0 0 {name=p8 lab=ITAIL}
C {devices/ipin.sym} -40 -260 0 0 {name=p9 lab=EN}
T {enable} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 90 0 1 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=VDD}
T {1/0.15: EN inverter} 40 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 240 60 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 280 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 60 0 1 {name=l8 lab=VSS}
T {0.5/0.15: EN inverter} 300 -15 0 0 0.16 0.16 {}
T {attenuator} -40 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 340 0 0 {name=RT1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 310 0 1 {name=l9 lab=T1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l10 lab=INN}
C {devices/lab_pin.sym} -20 340 0 0 {name=l11 lab=VSS}
T {L 20: unit of 10, taps 3, 4, 6, 7} 40 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 340 0 0 {name=RT2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 310 0 1 {name=l12 lab=T2}
C {devices/lab_pin.sym} 260 370 0 1 {name=l13 lab=T1}
C {devices/lab_pin.sym} 240 340 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 340 0 0 {name=RT3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 310 0 1 {name=l15 lab=GD}
C {devices/lab_pin.sym} 520 370 0 1 {name=l16 lab=T2}
C {devices/lab_pin.sym} 500 340 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 340 0 0 {name=RT4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 310 0 1 {name=l18 lab=GB}
C {devices/lab_pin.sym} 780 370 0 1 {name=l19 lab=GD}
C {devices/lab_pin.sym} 760 340 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 340 0 0 {name=RT5 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l21 lab=T5}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l22 lab=GB}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 340 0 0 {name=RT6 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l24 lab=GA}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l25 lab=T5}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 340 0 0 {name=RT7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 310 0 1 {name=l27 lab=GC}
C {devices/lab_pin.sym} 1560 370 0 1 {name=l28 lab=GA}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 340 0 0 {name=RT8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l30 lab=T8}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l31 lab=GC}
C {devices/lab_pin.sym} 1800 340 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 560 0 0 {name=RT9 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 530 0 1 {name=l33 lab=T9}
C {devices/lab_pin.sym} 0 590 0 1 {name=l34 lab=T8}
C {devices/lab_pin.sym} -20 560 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 560 0 0 {name=RT10 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 530 0 1 {name=l36 lab=INP}
C {devices/lab_pin.sym} 260 590 0 1 {name=l37 lab=T9}
C {devices/lab_pin.sym} 240 560 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 560 0 0 {name=CGA model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l39 lab=INP}
C {devices/lab_pin.sym} 520 590 0 1 {name=l40 lab=GA}
T {11x11: cancels the gate load on GA} 560 485 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 560 0 0 {name=CGB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 530 0 1 {name=l41 lab=INP}
C {devices/lab_pin.sym} 780 590 0 1 {name=l42 lab=GB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 560 0 0 {name=CGC model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 530 0 1 {name=l43 lab=INP}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l44 lab=GC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 560 0 0 {name=CGD model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l45 lab=INP}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l46 lab=GD}
T {tails} -40 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN0[1:0] L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 810 0 1 {name=l47 lab=ITAIL}
C {devices/lab_pin.sym} -20 840 0 0 {name=l48 lab=ITAIL}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 20 840 0 1 {name=l50 lab=VSS}
T {W/L 8/2: ITAIL diode, two units, low Vdsat} 40 765 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=MN1[1:0] L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 810 0 1 {name=l51 lab=CS}
C {devices/lab_pin.sym} 240 840 0 0 {name=l52 lab=ITAIL}
C {devices/lab_pin.sym} 280 870 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 280 840 0 1 {name=l54 lab=VSS}
T {main tail, IB1} 300 765 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=MN2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 810 0 1 {name=l55 lab=CL}
C {devices/lab_pin.sym} 500 840 0 0 {name=l56 lab=ITAIL}
C {devices/lab_pin.sym} 540 870 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 540 840 0 1 {name=l58 lab=VSS}
T {limiter tail, IB1/2} 560 765 0 0 0.16 0.16 {}
T {cascode bias} -40 940 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNV L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l59 lab=VPC}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l60 lab=ITAIL}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l62 lab=VSS}
T {2/2: about 1 uA for VPC} 40 1045 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1120 0 0 {name=MPV L=6 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1150 0 1 {name=l63 lab=VPC}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l64 lab=VPC}
C {devices/lab_pin.sym} 280 1090 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 280 1120 0 1 {name=l66 lab=VDD}
T {W/L 0.6/6: sets VPC} 300 1045 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1120 0 0 {name=MPW L=6 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l67 lab=VNC}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l68 lab=VPC}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 540 1120 0 1 {name=l70 lab=VDD}
T {copy of MPV current} 560 1045 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1120 0 0 {name=MNW L=6 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1090 0 1 {name=l71 lab=VNC}
C {devices/lab_pin.sym} 760 1120 0 0 {name=l72 lab=VNC}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 800 1120 0 1 {name=l74 lab=VSS}
T {W/L 0.6/6: sets VNC} 820 1045 0 0 0.16 0.16 {}
T {input pairs} -40 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MA L=0.5 W=50 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l75 lab=DA}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l76 lab=GA}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l77 lab=CS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l78 lab=VSS}
T {W/L 50/0.5: weak inversion, lvt for tail room} 40 1325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1400 0 0 {name=MB L=0.5 W=50 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l79 lab=DB}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l80 lab=GB}
C {devices/lab_pin.sym} 280 1430 0 1 {name=l81 lab=CS}
C {devices/lab_pin.sym} 280 1400 0 1 {name=l82 lab=VSS}
T {main pair, taps 4 and 6} 300 1325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1400 0 0 {name=MC L=0.5 W=25 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l83 lab=DC}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l84 lab=GC}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l85 lab=CL}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l86 lab=VSS}
T {W/L 25/0.5: limiter, same density} 560 1325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1400 0 0 {name=MD L=0.5 W=25 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l87 lab=DD}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l88 lab=GD}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l89 lab=CL}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l90 lab=VSS}
T {limiter pair, taps 3 and 7} 820 1325 0 0 0.16 0.16 {}
T {loads and source mirrors} -40 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1680 0 0 {name=MQA L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l91 lab=DA}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l92 lab=VPC}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l93 lab=QA}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l94 lab=VDD}
T {W/L 8/1: cascode} 40 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1680 0 0 {name=MRA L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1710 0 1 {name=l95 lab=QA}
C {devices/lab_pin.sym} 240 1680 0 0 {name=l96 lab=DA}
C {devices/lab_pin.sym} 280 1650 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 280 1680 0 1 {name=l98 lab=VDD}
T {W/L 4/1: load diode, wide swing} 300 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1680 0 0 {name=MQB L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1710 0 1 {name=l99 lab=DB}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l100 lab=VPC}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l101 lab=QB}
C {devices/lab_pin.sym} 540 1680 0 1 {name=l102 lab=VDD}
T {cascode} 560 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1680 0 0 {name=MRB L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1710 0 1 {name=l103 lab=QB}
C {devices/lab_pin.sym} 760 1680 0 0 {name=l104 lab=DB}
C {devices/lab_pin.sym} 800 1650 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 800 1680 0 1 {name=l106 lab=VDD}
T {load diode} 820 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1680 0 0 {name=MQC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1710 0 1 {name=l107 lab=DC}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l108 lab=VPC}
C {devices/lab_pin.sym} 1060 1650 0 1 {name=l109 lab=QC}
C {devices/lab_pin.sym} 1060 1680 0 1 {name=l110 lab=VDD}
T {W/L 4/1: cascode} 1080 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1680 0 0 {name=MRC L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1710 0 1 {name=l111 lab=QC}
C {devices/lab_pin.sym} 1280 1680 0 0 {name=l112 lab=DC}
C {devices/lab_pin.sym} 1320 1650 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1320 1680 0 1 {name=l114 lab=VDD}
T {W/L 2/1: load diode, wide swing} 1340 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1680 0 0 {name=MQD L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1710 0 1 {name=l115 lab=DD}
C {devices/lab_pin.sym} 1540 1680 0 0 {name=l116 lab=VPC}
C {devices/lab_pin.sym} 1580 1650 0 1 {name=l117 lab=QD}
C {devices/lab_pin.sym} 1580 1680 0 1 {name=l118 lab=VDD}
T {cascode} 1600 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1680 0 0 {name=MRD L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 1710 0 1 {name=l119 lab=QD}
C {devices/lab_pin.sym} 1800 1680 0 0 {name=l120 lab=DD}
C {devices/lab_pin.sym} 1840 1650 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1840 1680 0 1 {name=l122 lab=VDD}
T {load diode} 1860 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1900 0 0 {name=MRO1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l123 lab=QO1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l124 lab=DA}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l126 lab=VDD}
T {DA copy} 40 1825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1900 0 0 {name=MQO1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1930 0 1 {name=l127 lab=OUTP}
C {devices/lab_pin.sym} 240 1900 0 0 {name=l128 lab=VPC}
C {devices/lab_pin.sym} 280 1870 0 1 {name=l129 lab=QO1}
C {devices/lab_pin.sym} 280 1900 0 1 {name=l130 lab=VDD}
T {cascode to OUTP} 300 1825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1900 0 0 {name=MRO2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1930 0 1 {name=l131 lab=QO2}
C {devices/lab_pin.sym} 500 1900 0 0 {name=l132 lab=DA}
C {devices/lab_pin.sym} 540 1870 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 540 1900 0 1 {name=l134 lab=VDD}
T {DA copy} 560 1825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1900 0 0 {name=MQO2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1930 0 1 {name=l135 lab=OUTX}
C {devices/lab_pin.sym} 760 1900 0 0 {name=l136 lab=VPC}
C {devices/lab_pin.sym} 800 1870 0 1 {name=l137 lab=QO2}
C {devices/lab_pin.sym} 800 1900 0 1 {name=l138 lab=VDD}
T {cascode to OUTX} 820 1825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1900 0 0 {name=MRO3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1930 0 1 {name=l139 lab=QO3}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l140 lab=DB}
C {devices/lab_pin.sym} 1060 1870 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1060 1900 0 1 {name=l142 lab=VDD}
T {DB copy} 1080 1825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1900 0 0 {name=MQO3 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1930 0 1 {name=l143 lab=NX}
C {devices/lab_pin.sym} 1280 1900 0 0 {name=l144 lab=VPC}
C {devices/lab_pin.sym} 1320 1870 0 1 {name=l145 lab=QO3}
C {devices/lab_pin.sym} 1320 1900 0 1 {name=l146 lab=VDD}
T {cascode to NX} 1340 1825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1900 0 0 {name=MRO4 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1930 0 1 {name=l147 lab=QO4}
C {devices/lab_pin.sym} 1540 1900 0 0 {name=l148 lab=DD}
C {devices/lab_pin.sym} 1580 1870 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1580 1900 0 1 {name=l150 lab=VDD}
T {DD copy} 1600 1825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1900 0 0 {name=MQO4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 1930 0 1 {name=l151 lab=OUTN}
C {devices/lab_pin.sym} 1800 1900 0 0 {name=l152 lab=VPC}
C {devices/lab_pin.sym} 1840 1870 0 1 {name=l153 lab=QO4}
C {devices/lab_pin.sym} 1840 1900 0 1 {name=l154 lab=VDD}
T {cascode to OUTN} 1860 1825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2120 0 0 {name=MRO5 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l155 lab=QO5}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l156 lab=DC}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l158 lab=VDD}
T {DC copy} 40 2045 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2120 0 0 {name=MQO5 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2150 0 1 {name=l159 lab=NY}
C {devices/lab_pin.sym} 240 2120 0 0 {name=l160 lab=VPC}
C {devices/lab_pin.sym} 280 2090 0 1 {name=l161 lab=QO5}
C {devices/lab_pin.sym} 280 2120 0 1 {name=l162 lab=VDD}
T {cascode to NY} 300 2045 0 0 0.16 0.16 {}
T {sink mirrors} -40 2220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MCX L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l163 lab=NX}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l164 lab=VNC}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l165 lab=NXS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l166 lab=VSS}
T {W/L 6/1: cascode} 40 2325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2400 0 0 {name=MBX L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l167 lab=NXS}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l168 lab=NX}
C {devices/lab_pin.sym} 280 2430 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 280 2400 0 1 {name=l170 lab=VSS}
T {W/L 3/1: diode, wide swing} 300 2325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=MCY L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l171 lab=NY}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l172 lab=VNC}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l173 lab=NYS}
C {devices/lab_pin.sym} 540 2400 0 1 {name=l174 lab=VSS}
T {W/L 3/1: cascode} 560 2325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2400 0 0 {name=MBY L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l175 lab=NYS}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l176 lab=NY}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 800 2400 0 1 {name=l178 lab=VSS}
T {W/L 1.5/1: diode, wide swing} 820 2325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2400 0 0 {name=MBO1 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l179 lab=NO1}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l180 lab=NX}
C {devices/lab_pin.sym} 1060 2430 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 1060 2400 0 1 {name=l182 lab=VSS}
T {NX copy} 1080 2325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=MCO1 L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l183 lab=OUTP}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l184 lab=VNC}
C {devices/lab_pin.sym} 1320 2430 0 1 {name=l185 lab=NO1}
C {devices/lab_pin.sym} 1320 2400 0 1 {name=l186 lab=VSS}
T {cascode to OUTP} 1340 2325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2400 0 0 {name=MBO2 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2370 0 1 {name=l187 lab=NO2}
C {devices/lab_pin.sym} 1540 2400 0 0 {name=l188 lab=NX}
C {devices/lab_pin.sym} 1580 2430 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 1580 2400 0 1 {name=l190 lab=VSS}
T {NX copy} 1600 2325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2400 0 0 {name=MCO2 L=1 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 2370 0 1 {name=l191 lab=OUTX}
C {devices/lab_pin.sym} 1800 2400 0 0 {name=l192 lab=VNC}
C {devices/lab_pin.sym} 1840 2430 0 1 {name=l193 lab=NO2}
C {devices/lab_pin.sym} 1840 2400 0 1 {name=l194 lab=VSS}
T {cascode to OUTX} 1860 2325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=MBO3 L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l195 lab=NO3}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l196 lab=NY}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l198 lab=VSS}
T {NY copy} 40 2545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2620 0 0 {name=MCO3 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2590 0 1 {name=l199 lab=OUTN}
C {devices/lab_pin.sym} 240 2620 0 0 {name=l200 lab=VNC}
C {devices/lab_pin.sym} 280 2650 0 1 {name=l201 lab=NO3}
C {devices/lab_pin.sym} 280 2620 0 1 {name=l202 lab=VSS}
T {cascode to OUTN} 300 2545 0 0 0.16 0.16 {}
T {power-down} -40 2720 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l203 lab=ITAIL}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l204 lab=ENB}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l206 lab=VSS}
T {1/0.15: park switch} 40 2825 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2900 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2870 0 1 {name=l207 lab=NX}
C {devices/lab_pin.sym} 240 2900 0 0 {name=l208 lab=ENB}
C {devices/lab_pin.sym} 280 2930 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 280 2900 0 1 {name=l210 lab=VSS}
T {1/0.15: park switch} 300 2825 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2900 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2870 0 1 {name=l211 lab=NY}
C {devices/lab_pin.sym} 500 2900 0 0 {name=l212 lab=ENB}
C {devices/lab_pin.sym} 540 2930 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 540 2900 0 1 {name=l214 lab=VSS}
T {1/0.15: park switch} 560 2825 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2900 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2870 0 1 {name=l215 lab=VNC}
C {devices/lab_pin.sym} 760 2900 0 0 {name=l216 lab=ENB}
C {devices/lab_pin.sym} 800 2930 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 800 2900 0 1 {name=l218 lab=VSS}
T {1/0.15: park switch} 820 2825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2900 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2930 0 1 {name=l219 lab=DA}
C {devices/lab_pin.sym} 1020 2900 0 0 {name=l220 lab=EN}
C {devices/lab_pin.sym} 1060 2870 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 1060 2900 0 1 {name=l222 lab=VDD}
T {1/0.15: park switch} 1080 2825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2900 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2930 0 1 {name=l223 lab=DB}
C {devices/lab_pin.sym} 1280 2900 0 0 {name=l224 lab=EN}
C {devices/lab_pin.sym} 1320 2870 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 1320 2900 0 1 {name=l226 lab=VDD}
T {1/0.15: park switch} 1340 2825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2900 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2930 0 1 {name=l227 lab=DC}
C {devices/lab_pin.sym} 1540 2900 0 0 {name=l228 lab=EN}
C {devices/lab_pin.sym} 1580 2870 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 1580 2900 0 1 {name=l230 lab=VDD}
T {1/0.15: park switch} 1600 2825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2900 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 2930 0 1 {name=l231 lab=DD}
C {devices/lab_pin.sym} 1800 2900 0 0 {name=l232 lab=EN}
C {devices/lab_pin.sym} 1840 2870 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 1840 2900 0 1 {name=l234 lab=VDD}
T {1/0.15: park switch} 1860 2825 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MS9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l235 lab=VPC}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l236 lab=EN}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l238 lab=VDD}
T {1/0.15: park switch} 40 3045 0 0 0.16 0.16 {}
