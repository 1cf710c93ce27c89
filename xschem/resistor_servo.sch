v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -300 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -300 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -40 -300 0 0 {name=p4 lab=VR}
C {devices/ipin.sym} 80 -300 0 0 {name=p5 lab=IREP}
C {devices/ipin.sym} -400 -260 0 0 {name=p6 lab=ITEST}
C {devices/ipin.sym} -280 -260 0 0 {name=p7 lab=EN}
C {devices/opin.sym} -160 -260 0 0 {name=p8 lab=VC}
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
T {bias from IREP} -40 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MR0[1:0] L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 310 0 1 {name=l9 lab=IREP}
C {devices/lab_pin.sym} -20 340 0 0 {name=l10 lab=IREP}
C {devices/lab_pin.sym} 20 370 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 340 0 1 {name=l12 lab=VSS}
T {W/L 8/4: IREP diode, two units} 40 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 340 0 0 {name=MR1[1:0] L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 310 0 1 {name=l13 lab=PR}
C {devices/lab_pin.sym} 240 340 0 0 {name=l14 lab=IREP}
C {devices/lab_pin.sym} 280 370 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 280 340 0 1 {name=l16 lab=VSS}
T {copy to the PMOS bias} 300 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 340 0 0 {name=MP0[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 370 0 1 {name=l17 lab=PR}
C {devices/lab_pin.sym} 500 340 0 0 {name=l18 lab=PR}
C {devices/lab_pin.sym} 540 310 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 540 340 0 1 {name=l20 lab=VDD}
T {W/L 8/4: bias diode, 5 uA units} 560 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 340 0 0 {name=MP1[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 370 0 1 {name=l21 lab=CS}
C {devices/lab_pin.sym} 760 340 0 0 {name=l22 lab=PR}
C {devices/lab_pin.sym} 800 310 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 800 340 0 1 {name=l24 lab=VDD}
T {replica tail, IREP} 820 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 340 0 0 {name=MP2[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l25 lab=VC}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l26 lab=PR}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l28 lab=VDD}
T {error amplifier output stage} 1080 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 340 0 0 {name=MP3 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l29 lab=CV}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l30 lab=PR}
C {devices/lab_pin.sym} 1320 310 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l32 lab=VDD}
T {VR buffer tail} 1340 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 340 0 0 {name=MP4[3:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l33 lab=VR}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l34 lab=PR}
C {devices/lab_pin.sym} 1580 310 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1580 340 0 1 {name=l36 lab=VDD}
T {VR buffer output stage} 1600 265 0 0 0.16 0.16 {}
T {test current} -40 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MT0[1:0] L=5 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 590 0 1 {name=l37 lab=ITEST}
C {devices/lab_pin.sym} -20 620 0 0 {name=l38 lab=ITEST}
C {devices/lab_pin.sym} 20 650 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 620 0 1 {name=l40 lab=VSS}
T {W/L 20/5: ITEST diode, two units} 40 545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 620 0 0 {name=MT1[1:0] L=5 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 590 0 1 {name=l41 lab=Y}
C {devices/lab_pin.sym} 240 620 0 0 {name=l42 lab=ITEST}
C {devices/lab_pin.sym} 280 650 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 280 620 0 1 {name=l44 lab=VSS}
T {sinks ITEST from Y} 300 545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 620 0 0 {name=MT2[1:0] L=5 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 590 0 1 {name=l45 lab=PX}
C {devices/lab_pin.sym} 500 620 0 0 {name=l46 lab=ITEST}
C {devices/lab_pin.sym} 540 650 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 540 620 0 1 {name=l48 lab=VSS}
T {copy to the X source} 560 545 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 620 0 0 {name=MT3[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 650 0 1 {name=l49 lab=PX}
C {devices/lab_pin.sym} 760 620 0 0 {name=l50 lab=PX}
C {devices/lab_pin.sym} 800 590 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 800 620 0 1 {name=l52 lab=VDD}
T {W/L 8/4: X source diode} 820 545 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 620 0 0 {name=MT4[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l53 lab=X}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l54 lab=PX}
C {devices/lab_pin.sym} 1060 590 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1060 620 0 1 {name=l56 lab=VDD}
T {sources ITEST into X} 1080 545 0 0 0.16 0.16 {}
T {replica resistor} -40 720 0 0 0.4 0.4 {}
C {mos_resistor.sym} 0 900 0 0 {name=XR1}
C {devices/lab_pin.sym} 100 880 0 1 {name=l57 lab=X}
C {devices/lab_pin.sym} 100 900 0 1 {name=l58 lab=VR}
C {devices/lab_pin.sym} -100 900 0 0 {name=l59 lab=VC}
C {devices/lab_pin.sym} 100 920 0 1 {name=l60 lab=VSS}
T {replica, X side} 40 825 0 0 0.16 0.16 {}
C {mos_resistor.sym} 260 900 0 0 {name=XR2}
C {devices/lab_pin.sym} 360 880 0 1 {name=l61 lab=Y}
C {devices/lab_pin.sym} 360 900 0 1 {name=l62 lab=VR}
C {devices/lab_pin.sym} 160 900 0 0 {name=l63 lab=VC}
C {devices/lab_pin.sym} 360 920 0 1 {name=l64 lab=VSS}
T {replica, Y side} 300 825 0 0 0.16 0.16 {}
T {replica attenuator} -40 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1180 0 0 {name=RT1 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l65 lab=T1}
C {devices/lab_pin.sym} 0 1210 0 1 {name=l66 lab=Y}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l67 lab=VSS}
T {L 9.5: unit of 40, taps 13, 27} 40 1105 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1180 0 0 {name=RT2 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1150 0 1 {name=l68 lab=T2}
C {devices/lab_pin.sym} 260 1210 0 1 {name=l69 lab=T1}
C {devices/lab_pin.sym} 240 1180 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1180 0 0 {name=RT3 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l71 lab=T3}
C {devices/lab_pin.sym} 520 1210 0 1 {name=l72 lab=T2}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1180 0 0 {name=RT4 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1150 0 1 {name=l74 lab=T4}
C {devices/lab_pin.sym} 780 1210 0 1 {name=l75 lab=T3}
C {devices/lab_pin.sym} 760 1180 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1180 0 0 {name=RT5 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1150 0 1 {name=l77 lab=T5}
C {devices/lab_pin.sym} 1040 1210 0 1 {name=l78 lab=T4}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1180 0 0 {name=RT6 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1150 0 1 {name=l80 lab=T6}
C {devices/lab_pin.sym} 1300 1210 0 1 {name=l81 lab=T5}
C {devices/lab_pin.sym} 1280 1180 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1180 0 0 {name=RT7 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1150 0 1 {name=l83 lab=T7}
C {devices/lab_pin.sym} 1560 1210 0 1 {name=l84 lab=T6}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1180 0 0 {name=RT8 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l86 lab=T8}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l87 lab=T7}
C {devices/lab_pin.sym} 1800 1180 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1400 0 0 {name=RT9 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l89 lab=T9}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l90 lab=T8}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1400 0 0 {name=RT10 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1370 0 1 {name=l92 lab=T10}
C {devices/lab_pin.sym} 260 1430 0 1 {name=l93 lab=T9}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1400 0 0 {name=RT11 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l95 lab=T11}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l96 lab=T10}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1400 0 0 {name=RT12 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1370 0 1 {name=l98 lab=T12}
C {devices/lab_pin.sym} 780 1430 0 1 {name=l99 lab=T11}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1400 0 0 {name=RT13 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1370 0 1 {name=l101 lab=GB}
C {devices/lab_pin.sym} 1040 1430 0 1 {name=l102 lab=T12}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1400 0 0 {name=RT14 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l104 lab=T14}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l105 lab=GB}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1400 0 0 {name=RT15 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1370 0 1 {name=l107 lab=T15}
C {devices/lab_pin.sym} 1560 1430 0 1 {name=l108 lab=T14}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1400 0 0 {name=RT16 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l110 lab=T16}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l111 lab=T15}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1620 0 0 {name=RT17 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l113 lab=T17}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l114 lab=T16}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1620 0 0 {name=RT18 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1590 0 1 {name=l116 lab=T18}
C {devices/lab_pin.sym} 260 1650 0 1 {name=l117 lab=T17}
C {devices/lab_pin.sym} 240 1620 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1620 0 0 {name=RT19 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l119 lab=T19}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l120 lab=T18}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1620 0 0 {name=RT20 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1590 0 1 {name=l122 lab=T20}
C {devices/lab_pin.sym} 780 1650 0 1 {name=l123 lab=T19}
C {devices/lab_pin.sym} 760 1620 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1620 0 0 {name=RT21 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1590 0 1 {name=l125 lab=T21}
C {devices/lab_pin.sym} 1040 1650 0 1 {name=l126 lab=T20}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1620 0 0 {name=RT22 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l128 lab=T22}
C {devices/lab_pin.sym} 1300 1650 0 1 {name=l129 lab=T21}
C {devices/lab_pin.sym} 1280 1620 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1620 0 0 {name=RT23 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1590 0 1 {name=l131 lab=T23}
C {devices/lab_pin.sym} 1560 1650 0 1 {name=l132 lab=T22}
C {devices/lab_pin.sym} 1540 1620 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1620 0 0 {name=RT24 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l134 lab=T24}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l135 lab=T23}
C {devices/lab_pin.sym} 1800 1620 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1840 0 0 {name=RT25 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1810 0 1 {name=l137 lab=T25}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l138 lab=T24}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1840 0 0 {name=RT26 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1810 0 1 {name=l140 lab=T26}
C {devices/lab_pin.sym} 260 1870 0 1 {name=l141 lab=T25}
C {devices/lab_pin.sym} 240 1840 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1840 0 0 {name=RT27 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1810 0 1 {name=l143 lab=GA}
C {devices/lab_pin.sym} 520 1870 0 1 {name=l144 lab=T26}
C {devices/lab_pin.sym} 500 1840 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1840 0 0 {name=RT28 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1810 0 1 {name=l146 lab=T28}
C {devices/lab_pin.sym} 780 1870 0 1 {name=l147 lab=GA}
C {devices/lab_pin.sym} 760 1840 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1840 0 0 {name=RT29 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1810 0 1 {name=l149 lab=T29}
C {devices/lab_pin.sym} 1040 1870 0 1 {name=l150 lab=T28}
C {devices/lab_pin.sym} 1020 1840 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1840 0 0 {name=RT30 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1810 0 1 {name=l152 lab=T30}
C {devices/lab_pin.sym} 1300 1870 0 1 {name=l153 lab=T29}
C {devices/lab_pin.sym} 1280 1840 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1840 0 0 {name=RT31 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1810 0 1 {name=l155 lab=T31}
C {devices/lab_pin.sym} 1560 1870 0 1 {name=l156 lab=T30}
C {devices/lab_pin.sym} 1540 1840 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1840 0 0 {name=RT32 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1810 0 1 {name=l158 lab=T32}
C {devices/lab_pin.sym} 1820 1870 0 1 {name=l159 lab=T31}
C {devices/lab_pin.sym} 1800 1840 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2060 0 0 {name=RT33 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l161 lab=T33}
C {devices/lab_pin.sym} 0 2090 0 1 {name=l162 lab=T32}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 2060 0 0 {name=RT34 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 2030 0 1 {name=l164 lab=T34}
C {devices/lab_pin.sym} 260 2090 0 1 {name=l165 lab=T33}
C {devices/lab_pin.sym} 240 2060 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2060 0 0 {name=RT35 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l167 lab=T35}
C {devices/lab_pin.sym} 520 2090 0 1 {name=l168 lab=T34}
C {devices/lab_pin.sym} 500 2060 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 2060 0 0 {name=RT36 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 2030 0 1 {name=l170 lab=T36}
C {devices/lab_pin.sym} 780 2090 0 1 {name=l171 lab=T35}
C {devices/lab_pin.sym} 760 2060 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2060 0 0 {name=RT37 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2030 0 1 {name=l173 lab=T37}
C {devices/lab_pin.sym} 1040 2090 0 1 {name=l174 lab=T36}
C {devices/lab_pin.sym} 1020 2060 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2060 0 0 {name=RT38 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 2030 0 1 {name=l176 lab=T38}
C {devices/lab_pin.sym} 1300 2090 0 1 {name=l177 lab=T37}
C {devices/lab_pin.sym} 1280 2060 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2060 0 0 {name=RT39 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 2030 0 1 {name=l179 lab=T39}
C {devices/lab_pin.sym} 1560 2090 0 1 {name=l180 lab=T38}
C {devices/lab_pin.sym} 1540 2060 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 2060 0 0 {name=RT40 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l182 lab=X}
C {devices/lab_pin.sym} 1820 2090 0 1 {name=l183 lab=T39}
C {devices/lab_pin.sym} 1800 2060 0 0 {name=l184 lab=VSS}
T {replica pair and error amplifier} -40 2160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MA L=4 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l185 lab=E}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l186 lab=GA}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l187 lab=CS}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l188 lab=VDD}
T {W/L 200/4: replica pair, X side, sized for 1 mV offset sigma} 40 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2340 0 0 {name=MB L=4 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l189 lab=D}
C {devices/lab_pin.sym} 240 2340 0 0 {name=l190 lab=GB}
C {devices/lab_pin.sym} 280 2310 0 1 {name=l191 lab=CS}
C {devices/lab_pin.sym} 280 2340 0 1 {name=l192 lab=VDD}
T {replica pair, Y side} 300 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2340 0 0 {name=ME0[3:0] L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2310 0 1 {name=l193 lab=D}
C {devices/lab_pin.sym} 500 2340 0 0 {name=l194 lab=D}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 540 2340 0 1 {name=l196 lab=VSS}
T {W/L 4/16: 4 units, null at MB = 4 MA} 560 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2340 0 0 {name=ME1 L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2310 0 1 {name=l197 lab=E}
C {devices/lab_pin.sym} 760 2340 0 0 {name=l198 lab=D}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 800 2340 0 1 {name=l200 lab=VSS}
T {one unit against MA} 820 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2340 0 0 {name=ME2[4:0] L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2310 0 1 {name=l201 lab=VC}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l202 lab=E}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1060 2340 0 1 {name=l204 lab=VSS}
T {output stage, unit W/L with a sixteenth of the gate area for a fast start} 1080 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2340 0 0 {name=RZ L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 2310 0 1 {name=l205 lab=E}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=l206 lab=EZ}
C {devices/lab_pin.sym} 1280 2340 0 0 {name=l207 lab=VSS}
T {L 100: zero under the unity crossing} 1340 2265 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2340 0 0 {name=CC model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2310 0 1 {name=l208 lab=EZ}
C {devices/lab_pin.sym} 1560 2370 0 1 {name=l209 lab=VC}
T {26x26: dominant pole} 1600 2265 0 0 0.16 0.16 {}
T {VR buffer} -40 2440 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2620 0 0 {name=RV1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2590 0 1 {name=l210 lab=V1}
C {devices/lab_pin.sym} 0 2650 0 1 {name=l211 lab=VB}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l212 lab=VSS}
T {L 100: unit of 10, taps 5} 40 2545 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 2620 0 0 {name=RV2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 2590 0 1 {name=l213 lab=V2}
C {devices/lab_pin.sym} 260 2650 0 1 {name=l214 lab=V1}
C {devices/lab_pin.sym} 240 2620 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2620 0 0 {name=RV3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2590 0 1 {name=l216 lab=V3}
C {devices/lab_pin.sym} 520 2650 0 1 {name=l217 lab=V2}
C {devices/lab_pin.sym} 500 2620 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 2620 0 0 {name=RV4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 2590 0 1 {name=l219 lab=V4}
C {devices/lab_pin.sym} 780 2650 0 1 {name=l220 lab=V3}
C {devices/lab_pin.sym} 760 2620 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2620 0 0 {name=RV5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2590 0 1 {name=l222 lab=VREF}
C {devices/lab_pin.sym} 1040 2650 0 1 {name=l223 lab=V4}
C {devices/lab_pin.sym} 1020 2620 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2620 0 0 {name=RV6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 2590 0 1 {name=l225 lab=V6}
C {devices/lab_pin.sym} 1300 2650 0 1 {name=l226 lab=VREF}
C {devices/lab_pin.sym} 1280 2620 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2620 0 0 {name=RV7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 2590 0 1 {name=l228 lab=V7}
C {devices/lab_pin.sym} 1560 2650 0 1 {name=l229 lab=V6}
C {devices/lab_pin.sym} 1540 2620 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 2620 0 0 {name=RV8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2590 0 1 {name=l231 lab=V8}
C {devices/lab_pin.sym} 1820 2650 0 1 {name=l232 lab=V7}
C {devices/lab_pin.sym} 1800 2620 0 0 {name=l233 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2840 0 0 {name=RV9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2810 0 1 {name=l234 lab=V9}
C {devices/lab_pin.sym} 0 2870 0 1 {name=l235 lab=V8}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 2840 0 0 {name=RV10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 2810 0 1 {name=l237 lab=VCM}
C {devices/lab_pin.sym} 260 2870 0 1 {name=l238 lab=V9}
C {devices/lab_pin.sym} 240 2840 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2840 0 0 {name=MV0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2810 0 1 {name=l240 lab=VB}
C {devices/lab_pin.sym} 500 2840 0 0 {name=l241 lab=EN}
C {devices/lab_pin.sym} 540 2870 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 540 2840 0 1 {name=l243 lab=VSS}
T {2/0.5: opens the divider when off} 560 2765 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2840 0 0 {name=MVA L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2870 0 1 {name=l244 lab=F}
C {devices/lab_pin.sym} 760 2840 0 0 {name=l245 lab=VREF}
C {devices/lab_pin.sym} 800 2810 0 1 {name=l246 lab=CV}
C {devices/lab_pin.sym} 800 2840 0 1 {name=l247 lab=VDD}
T {W/L 10/1: buffer pair} 820 2765 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2840 0 0 {name=MVB L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2870 0 1 {name=l248 lab=FB}
C {devices/lab_pin.sym} 1020 2840 0 0 {name=l249 lab=VR}
C {devices/lab_pin.sym} 1060 2810 0 1 {name=l250 lab=CV}
C {devices/lab_pin.sym} 1060 2840 0 1 {name=l251 lab=VDD}
T {buffer pair, feedback side} 1080 2765 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2840 0 0 {name=MV1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2810 0 1 {name=l252 lab=FB}
C {devices/lab_pin.sym} 1280 2840 0 0 {name=l253 lab=FB}
C {devices/lab_pin.sym} 1320 2870 0 1 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 1320 2840 0 1 {name=l255 lab=VSS}
T {W/L 2/2: load diode} 1340 2765 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2840 0 0 {name=MV2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2810 0 1 {name=l256 lab=F}
C {devices/lab_pin.sym} 1540 2840 0 0 {name=l257 lab=FB}
C {devices/lab_pin.sym} 1580 2870 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 1580 2840 0 1 {name=l259 lab=VSS}
T {load mirror} 1600 2765 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2840 0 0 {name=MV3 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 2810 0 1 {name=l260 lab=VR}
C {devices/lab_pin.sym} 1800 2840 0 0 {name=l261 lab=F}
C {devices/lab_pin.sym} 1840 2870 0 1 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 1840 2840 0 1 {name=l263 lab=VSS}
T {W/L 8/1: output stage} 1860 2765 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3060 0 0 {name=RV L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l264 lab=F}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l265 lab=FZ}
C {devices/lab_pin.sym} -20 3060 0 0 {name=l266 lab=VSS}
T {L 10: nulling resistor} 40 2985 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 3060 0 0 {name=CV1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 3030 0 1 {name=l267 lab=FZ}
C {devices/lab_pin.sym} 260 3090 0 1 {name=l268 lab=VR}
T {25x25: Miller} 300 2985 0 0 0.16 0.16 {}
T {power-down} -40 3160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3340 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l269 lab=IREP}
C {devices/lab_pin.sym} -20 3340 0 0 {name=l270 lab=ENB}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 20 3340 0 1 {name=l272 lab=VSS}
T {1/0.15: park switch} 40 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 3340 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3310 0 1 {name=l273 lab=ITEST}
C {devices/lab_pin.sym} 240 3340 0 0 {name=l274 lab=ENB}
C {devices/lab_pin.sym} 280 3370 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 280 3340 0 1 {name=l276 lab=VSS}
T {1/0.15: park switch} 300 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3340 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3310 0 1 {name=l277 lab=D}
C {devices/lab_pin.sym} 500 3340 0 0 {name=l278 lab=ENB}
C {devices/lab_pin.sym} 540 3370 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 540 3340 0 1 {name=l280 lab=VSS}
T {1/0.15: park switch} 560 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 3340 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 3310 0 1 {name=l281 lab=E}
C {devices/lab_pin.sym} 760 3340 0 0 {name=l282 lab=ENB}
C {devices/lab_pin.sym} 800 3370 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 800 3340 0 1 {name=l284 lab=VSS}
T {1/0.15: park switch} 820 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3340 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 3310 0 1 {name=l285 lab=FB}
C {devices/lab_pin.sym} 1020 3340 0 0 {name=l286 lab=ENB}
C {devices/lab_pin.sym} 1060 3370 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 1060 3340 0 1 {name=l288 lab=VSS}
T {1/0.15: park switch} 1080 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3340 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 3310 0 1 {name=l289 lab=F}
C {devices/lab_pin.sym} 1280 3340 0 0 {name=l290 lab=ENB}
C {devices/lab_pin.sym} 1320 3370 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 1320 3340 0 1 {name=l292 lab=VSS}
T {1/0.15: park switch} 1340 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3340 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 3370 0 1 {name=l293 lab=PR}
C {devices/lab_pin.sym} 1540 3340 0 0 {name=l294 lab=EN}
C {devices/lab_pin.sym} 1580 3310 0 1 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 1580 3340 0 1 {name=l296 lab=VDD}
T {1/0.15: park switch} 1600 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3340 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 3370 0 1 {name=l297 lab=PX}
C {devices/lab_pin.sym} 1800 3340 0 0 {name=l298 lab=EN}
C {devices/lab_pin.sym} 1840 3310 0 1 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 1840 3340 0 1 {name=l300 lab=VDD}
T {1/0.15: park switch} 1860 3265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3560 0 0 {name=MS9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l301 lab=VC}
C {devices/lab_pin.sym} -20 3560 0 0 {name=l302 lab=ENB}
C {devices/lab_pin.sym} 20 3590 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 20 3560 0 1 {name=l304 lab=VSS}
T {VC parks low, so R starts large and k approaches 2.2 from below} 40 3485 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3560 0 0 {name=MS10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3530 0 1 {name=l305 lab=VR}
C {devices/lab_pin.sym} 500 3560 0 0 {name=l306 lab=ENB}
C {devices/lab_pin.sym} 540 3590 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 540 3560 0 1 {name=l308 lab=VSS}
T {VR parks low instead of floating} 560 3485 0 0 0.16 0.16 {}
