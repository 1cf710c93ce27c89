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
C {devices/opin.sym} 80 -300 0 0 {name=p5 lab=OUT}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 0 340 0 0 {name=RT1 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 310 0 1 {name=l9 lab=T1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l10 lab=INN}
C {devices/lab_pin.sym} -20 340 0 0 {name=l11 lab=VSS}
T {L 7.2: unit of 36, taps 13, 23, 290 kOhm in all, short for the taps' lag, which sets the in-phase margin} 40 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 340 0 0 {name=RT2 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 310 0 1 {name=l12 lab=T2}
C {devices/lab_pin.sym} 260 370 0 1 {name=l13 lab=T1}
C {devices/lab_pin.sym} 240 340 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 340 0 0 {name=RT3 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 310 0 1 {name=l15 lab=T3}
C {devices/lab_pin.sym} 520 370 0 1 {name=l16 lab=T2}
C {devices/lab_pin.sym} 500 340 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 340 0 0 {name=RT4 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 310 0 1 {name=l18 lab=T4}
C {devices/lab_pin.sym} 780 370 0 1 {name=l19 lab=T3}
C {devices/lab_pin.sym} 760 340 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 340 0 0 {name=RT5 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l21 lab=T5}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l22 lab=T4}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 340 0 0 {name=RT6 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l24 lab=T6}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l25 lab=T5}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 340 0 0 {name=RT7 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 310 0 1 {name=l27 lab=T7}
C {devices/lab_pin.sym} 1560 370 0 1 {name=l28 lab=T6}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 340 0 0 {name=RT8 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l30 lab=T8}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l31 lab=T7}
C {devices/lab_pin.sym} 1800 340 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 560 0 0 {name=RT9 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 530 0 1 {name=l33 lab=T9}
C {devices/lab_pin.sym} 0 590 0 1 {name=l34 lab=T8}
C {devices/lab_pin.sym} -20 560 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 560 0 0 {name=RT10 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 530 0 1 {name=l36 lab=T10}
C {devices/lab_pin.sym} 260 590 0 1 {name=l37 lab=T9}
C {devices/lab_pin.sym} 240 560 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 560 0 0 {name=RT11 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 530 0 1 {name=l39 lab=T11}
C {devices/lab_pin.sym} 520 590 0 1 {name=l40 lab=T10}
C {devices/lab_pin.sym} 500 560 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 560 0 0 {name=RT12 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 530 0 1 {name=l42 lab=T12}
C {devices/lab_pin.sym} 780 590 0 1 {name=l43 lab=T11}
C {devices/lab_pin.sym} 760 560 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 560 0 0 {name=RT13 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 530 0 1 {name=l45 lab=GB}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l46 lab=T12}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 560 0 0 {name=RT14 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l48 lab=T14}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l49 lab=GB}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 560 0 0 {name=RT15 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 530 0 1 {name=l51 lab=T15}
C {devices/lab_pin.sym} 1560 590 0 1 {name=l52 lab=T14}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 560 0 0 {name=RT16 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l54 lab=T16}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l55 lab=T15}
C {devices/lab_pin.sym} 1800 560 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 780 0 0 {name=RT17 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l57 lab=T17}
C {devices/lab_pin.sym} 0 810 0 1 {name=l58 lab=T16}
C {devices/lab_pin.sym} -20 780 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 780 0 0 {name=RT18 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 750 0 1 {name=l60 lab=T18}
C {devices/lab_pin.sym} 260 810 0 1 {name=l61 lab=T17}
C {devices/lab_pin.sym} 240 780 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 780 0 0 {name=RT19 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 750 0 1 {name=l63 lab=T19}
C {devices/lab_pin.sym} 520 810 0 1 {name=l64 lab=T18}
C {devices/lab_pin.sym} 500 780 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 780 0 0 {name=RT20 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 750 0 1 {name=l66 lab=T20}
C {devices/lab_pin.sym} 780 810 0 1 {name=l67 lab=T19}
C {devices/lab_pin.sym} 760 780 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 780 0 0 {name=RT21 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l69 lab=T21}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l70 lab=T20}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 780 0 0 {name=RT22 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l72 lab=T22}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l73 lab=T21}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 780 0 0 {name=RT23 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l75 lab=GA}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l76 lab=T22}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 780 0 0 {name=RT24 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l78 lab=T24}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l79 lab=GA}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=RT25 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l81 lab=T25}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l82 lab=T24}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1000 0 0 {name=RT26 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 970 0 1 {name=l84 lab=T26}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l85 lab=T25}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1000 0 0 {name=RT27 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 970 0 1 {name=l87 lab=T27}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l88 lab=T26}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1000 0 0 {name=RT28 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 970 0 1 {name=l90 lab=T28}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l91 lab=T27}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1000 0 0 {name=RT29 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l93 lab=T29}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l94 lab=T28}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1000 0 0 {name=RT30 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l96 lab=T30}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l97 lab=T29}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1000 0 0 {name=RT31 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 970 0 1 {name=l99 lab=T31}
C {devices/lab_pin.sym} 1560 1030 0 1 {name=l100 lab=T30}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1000 0 0 {name=RT32 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l102 lab=T32}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l103 lab=T31}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1220 0 0 {name=RT33 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1190 0 1 {name=l105 lab=T33}
C {devices/lab_pin.sym} 0 1250 0 1 {name=l106 lab=T32}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1220 0 0 {name=RT34 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1190 0 1 {name=l108 lab=T34}
C {devices/lab_pin.sym} 260 1250 0 1 {name=l109 lab=T33}
C {devices/lab_pin.sym} 240 1220 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1220 0 0 {name=RT35 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1190 0 1 {name=l111 lab=T35}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l112 lab=T34}
C {devices/lab_pin.sym} 500 1220 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1220 0 0 {name=RT36 L=7.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1190 0 1 {name=l114 lab=INP}
C {devices/lab_pin.sym} 780 1250 0 1 {name=l115 lab=T35}
C {devices/lab_pin.sym} 760 1220 0 0 {name=l116 lab=VSS}
T {tail} -40 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN0[1:0] L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l117 lab=ITAIL}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l118 lab=ITAIL}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l120 lab=VSS}
T {W/L 8/4: ITAIL diode, two units} 40 1425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=MN1[1:0] L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l121 lab=PT}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l122 lab=ITAIL}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 280 1500 0 1 {name=l124 lab=VSS}
T {tail copy, two units} 300 1425 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1500 0 0 {name=MP0[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l125 lab=PT}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l126 lab=PT}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l128 lab=VDD}
T {W/L 8/4: tail diode} 560 1425 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1500 0 0 {name=MP1[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l129 lab=CS}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l130 lab=PT}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 800 1500 0 1 {name=l132 lab=VDD}
T {tail, IB2} 820 1425 0 0 0.16 0.16 {}
T {cascode bias} -40 1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1780 0 0 {name=MNV L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l133 lab=VPC}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l134 lab=ITAIL}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l136 lab=VSS}
T {2/8: about 1 uA for VPC} 40 1705 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1780 0 0 {name=MPV L=6 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1810 0 1 {name=l137 lab=VPC}
C {devices/lab_pin.sym} 240 1780 0 0 {name=l138 lab=VPC}
C {devices/lab_pin.sym} 280 1750 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 280 1780 0 1 {name=l140 lab=VDD}
T {W/L 0.6/6: sets VPC} 300 1705 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1780 0 0 {name=MPW L=6 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1810 0 1 {name=l141 lab=VNC}
C {devices/lab_pin.sym} 500 1780 0 0 {name=l142 lab=VPC}
C {devices/lab_pin.sym} 540 1750 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 540 1780 0 1 {name=l144 lab=VDD}
T {copy of MPV current} 560 1705 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1780 0 0 {name=MNW L=6 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1750 0 1 {name=l145 lab=VNC}
C {devices/lab_pin.sym} 760 1780 0 0 {name=l146 lab=VNC}
C {devices/lab_pin.sym} 800 1810 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 800 1780 0 1 {name=l148 lab=VSS}
T {W/L 0.6/6: sets VNC} 820 1705 0 0 0.16 0.16 {}
T {input pair} -40 1880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2060 0 0 {name=MA L=1 W=91 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l149 lab=DA}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l150 lab=GA}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l151 lab=CS}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l152 lab=VDD}
T {W/L 91/1: weak inversion, as the replica} 40 1985 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2060 0 0 {name=MB L=1 W=91 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2090 0 1 {name=l153 lab=DB}
C {devices/lab_pin.sym} 240 2060 0 0 {name=l154 lab=GB}
C {devices/lab_pin.sym} 280 2030 0 1 {name=l155 lab=CS}
C {devices/lab_pin.sym} 280 2060 0 1 {name=l156 lab=VDD}
T {pair, INN side} 300 1985 0 0 0.16 0.16 {}
T {sink mirrors} -40 2160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MCA L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l157 lab=DA}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l158 lab=VNC}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l159 lab=NA}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l160 lab=VSS}
T {W/L 12/1: cascode} 40 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2340 0 0 {name=MBA L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2310 0 1 {name=l161 lab=NA}
C {devices/lab_pin.sym} 240 2340 0 0 {name=l162 lab=DA}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 280 2340 0 1 {name=l164 lab=VSS}
T {W/L 6/2: Ia diode, L 2 for matching} 300 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2340 0 0 {name=MCB L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2310 0 1 {name=l165 lab=DB}
C {devices/lab_pin.sym} 500 2340 0 0 {name=l166 lab=VNC}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l167 lab=NB}
C {devices/lab_pin.sym} 540 2340 0 1 {name=l168 lab=VSS}
T {cascode} 560 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2340 0 0 {name=MBB L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2310 0 1 {name=l169 lab=NB}
C {devices/lab_pin.sym} 760 2340 0 0 {name=l170 lab=DB}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 800 2340 0 1 {name=l172 lab=VSS}
T {Ib diode, wide swing} 820 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2340 0 0 {name=MBO1 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2310 0 1 {name=l173 lab=NO1}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l174 lab=DA}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1060 2340 0 1 {name=l176 lab=VSS}
T {Ia copy} 1080 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2340 0 0 {name=MCO1 L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2310 0 1 {name=l177 lab=OUT}
C {devices/lab_pin.sym} 1280 2340 0 0 {name=l178 lab=VNC}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l179 lab=NO1}
C {devices/lab_pin.sym} 1320 2340 0 1 {name=l180 lab=VSS}
T {cascode to OUT} 1340 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2560 0 0 {name=MBO4 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2530 0 1 {name=l197 lab=NO4}
C {devices/lab_pin.sym} 500 2560 0 0 {name=l198 lab=DB}
C {devices/lab_pin.sym} 540 2590 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 540 2560 0 1 {name=l200 lab=VSS}
T {Ib copy} 560 2485 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2560 0 0 {name=MCO4 L=1 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2530 0 1 {name=l201 lab=PB}
C {devices/lab_pin.sym} 760 2560 0 0 {name=l202 lab=VNC}
C {devices/lab_pin.sym} 800 2590 0 1 {name=l203 lab=NO4}
C {devices/lab_pin.sym} 800 2560 0 1 {name=l204 lab=VSS}
T {cascode to PB} 820 2485 0 0 0.16 0.16 {}
T {source mirrors} -40 2660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2840 0 0 {name=MQB L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l213 lab=PB}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l214 lab=VPC}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l215 lab=QB}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l216 lab=VDD}
T {W/L 12/1: cascode} 40 2765 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2840 0 0 {name=MRB L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2870 0 1 {name=l217 lab=QB}
C {devices/lab_pin.sym} 240 2840 0 0 {name=l218 lab=PB}
C {devices/lab_pin.sym} 280 2810 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 280 2840 0 1 {name=l220 lab=VDD}
T {W/L 8/2 standard Vt: Ib diode, half the lvt mismatch} 300 2765 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2840 0 0 {name=MRO1 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2870 0 1 {name=l229 lab=QO1}
C {devices/lab_pin.sym} 1020 2840 0 0 {name=l230 lab=PB}
C {devices/lab_pin.sym} 1060 2810 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1060 2840 0 1 {name=l232 lab=VDD}
T {sources Ib} 1080 2765 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2840 0 0 {name=MQO1 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2870 0 1 {name=l233 lab=OUT}
C {devices/lab_pin.sym} 1280 2840 0 0 {name=l234 lab=VPC}
C {devices/lab_pin.sym} 1320 2810 0 1 {name=l235 lab=QO1}
C {devices/lab_pin.sym} 1320 2840 0 1 {name=l236 lab=VDD}
T {cascode to OUT} 1340 2765 0 0 0.16 0.16 {}
T {power-down} -40 3160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3340 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l253 lab=ITAIL}
C {devices/lab_pin.sym} -20 3340 0 0 {name=l254 lab=ENB}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 20 3340 0 1 {name=l256 lab=VSS}
T {1/0.15: park switch} 40 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 3340 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3310 0 1 {name=l257 lab=DA}
C {devices/lab_pin.sym} 240 3340 0 0 {name=l258 lab=ENB}
C {devices/lab_pin.sym} 280 3370 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 280 3340 0 1 {name=l260 lab=VSS}
T {1/0.15: park switch} 300 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3340 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3310 0 1 {name=l261 lab=DB}
C {devices/lab_pin.sym} 500 3340 0 0 {name=l262 lab=ENB}
C {devices/lab_pin.sym} 540 3370 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 540 3340 0 1 {name=l264 lab=VSS}
T {1/0.15: park switch} 560 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 3340 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 3310 0 1 {name=l265 lab=VNC}
C {devices/lab_pin.sym} 760 3340 0 0 {name=l266 lab=ENB}
C {devices/lab_pin.sym} 800 3370 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 800 3340 0 1 {name=l268 lab=VSS}
T {1/0.15: park switch} 820 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3340 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 3370 0 1 {name=l269 lab=PT}
C {devices/lab_pin.sym} 1020 3340 0 0 {name=l270 lab=EN}
C {devices/lab_pin.sym} 1060 3310 0 1 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 1060 3340 0 1 {name=l272 lab=VDD}
T {1/0.15: park switch} 1080 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3340 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 3370 0 1 {name=l277 lab=PB}
C {devices/lab_pin.sym} 1540 3340 0 0 {name=l278 lab=EN}
C {devices/lab_pin.sym} 1580 3310 0 1 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 1580 3340 0 1 {name=l280 lab=VDD}
T {1/0.15: park switch} 1600 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3340 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 3370 0 1 {name=l281 lab=VPC}
C {devices/lab_pin.sym} 1800 3340 0 0 {name=l282 lab=EN}
C {devices/lab_pin.sym} 1840 3310 0 1 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 1840 3340 0 1 {name=l284 lab=VDD}
T {1/0.15: park switch} 1860 3265 0 0 0.16 0.16 {}
