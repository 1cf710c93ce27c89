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
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MR0[1:0] L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 310 0 1 {name=l9 lab=IREP}
C {devices/lab_pin.sym} -20 340 0 0 {name=l10 lab=IREP}
C {devices/lab_pin.sym} 20 370 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 340 0 1 {name=l12 lab=VSS}
T {W/L 8/2: IREP diode, two units, as the ITAIL diode of OTA1} 40 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 340 0 0 {name=MR1[1:0] L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 310 0 1 {name=l13 lab=PR}
C {devices/lab_pin.sym} 240 340 0 0 {name=l14 lab=IREP}
C {devices/lab_pin.sym} 280 370 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 280 340 0 1 {name=l16 lab=VSS}
T {copy to the PMOS bias} 300 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 340 0 0 {name=MRT1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 310 0 1 {name=l17 lab=CS}
C {devices/lab_pin.sym} 500 340 0 0 {name=l18 lab=IREP}
C {devices/lab_pin.sym} 540 370 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 540 340 0 1 {name=l20 lab=VSS}
T {replica tail, four units: 2 IREP for two pair units} 560 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 340 0 0 {name=MRT2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 310 0 1 {name=l21 lab=CS}
C {devices/lab_pin.sym} 760 340 0 0 {name=l22 lab=IREP}
C {devices/lab_pin.sym} 800 370 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 800 340 0 1 {name=l24 lab=VSS}
T {replica tail} 820 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 340 0 0 {name=MRT3 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l25 lab=CS}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l26 lab=IREP}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l28 lab=VSS}
T {replica tail} 1080 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 0 {name=MRT4 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 310 0 1 {name=l29 lab=CS}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l30 lab=IREP}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l32 lab=VSS}
T {replica tail} 1340 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 340 0 0 {name=MR3[4:0] L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 310 0 1 {name=l33 lab=VC}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l34 lab=IREP}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1580 340 0 1 {name=l36 lab=VSS}
T {sink of the output stage} 1600 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 340 0 0 {name=MP0[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 310 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1800 340 0 0 {name=l38 lab=PR}
C {devices/lab_pin.sym} 1840 370 0 1 {name=l39 lab=PR}
C {devices/lab_pin.sym} 1840 340 0 1 {name=l40 lab=VDD}
T {W/L 8/4: bias diode, 5 uA units} 1860 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 340 0 0 {name=MP3 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 310 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2060 340 0 0 {name=l42 lab=PR}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l43 lab=CV}
C {devices/lab_pin.sym} 2100 340 0 1 {name=l44 lab=VDD}
T {VR buffer tail} 2120 265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 340 0 0 {name=MP4[3:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 310 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2320 340 0 0 {name=l46 lab=PR}
C {devices/lab_pin.sym} 2360 370 0 1 {name=l47 lab=VR}
C {devices/lab_pin.sym} 2360 340 0 1 {name=l48 lab=VDD}
T {VR buffer output stage} 2380 265 0 0 0.16 0.16 {}
T {test current} -40 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MT0[1:0] L=2.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 590 0 1 {name=l49 lab=ITEST}
C {devices/lab_pin.sym} -20 620 0 0 {name=l50 lab=ITEST}
C {devices/lab_pin.sym} 20 650 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 620 0 1 {name=l52 lab=VSS}
T {W/L 10/2.5: ITEST diode, two units, small gates so that ITEST arrives with IREP at enable} 40 545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 620 0 0 {name=MT1[1:0] L=2.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 590 0 1 {name=l53 lab=Y}
C {devices/lab_pin.sym} 240 620 0 0 {name=l54 lab=ITEST}
C {devices/lab_pin.sym} 280 650 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 280 620 0 1 {name=l56 lab=VSS}
T {sinks ITEST from Y} 300 545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 620 0 0 {name=MT2[1:0] L=2.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 590 0 1 {name=l57 lab=PX}
C {devices/lab_pin.sym} 500 620 0 0 {name=l58 lab=ITEST}
C {devices/lab_pin.sym} 540 650 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 540 620 0 1 {name=l60 lab=VSS}
T {copy to the X source} 560 545 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 620 0 0 {name=MT3[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 650 0 1 {name=l61 lab=PX}
C {devices/lab_pin.sym} 760 620 0 0 {name=l62 lab=PX}
C {devices/lab_pin.sym} 800 590 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 800 620 0 1 {name=l64 lab=VDD}
T {W/L 8/4: X source diode} 820 545 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 620 0 0 {name=MT4[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l65 lab=X}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l66 lab=PX}
C {devices/lab_pin.sym} 1060 590 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1060 620 0 1 {name=l68 lab=VDD}
T {sources ITEST into X} 1080 545 0 0 0.16 0.16 {}
T {replica resistor} -40 720 0 0 0.4 0.4 {}
C {mos_resistor.sym} 0 900 0 0 {name=XR1}
C {devices/lab_pin.sym} 100 880 0 1 {name=l69 lab=X}
C {devices/lab_pin.sym} 100 900 0 1 {name=l70 lab=VR}
C {devices/lab_pin.sym} -100 900 0 0 {name=l71 lab=VC}
C {devices/lab_pin.sym} 100 920 0 1 {name=l72 lab=VSS}
T {replica, X side} 40 825 0 0 0.16 0.16 {}
C {mos_resistor.sym} 260 900 0 0 {name=XR2}
C {devices/lab_pin.sym} 360 880 0 1 {name=l73 lab=Y}
C {devices/lab_pin.sym} 360 900 0 1 {name=l74 lab=VR}
C {devices/lab_pin.sym} 160 900 0 0 {name=l75 lab=VC}
C {devices/lab_pin.sym} 360 920 0 1 {name=l76 lab=VSS}
T {replica, Y side} 300 825 0 0 0.16 0.16 {}
T {replica dividers} -40 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1180 0 0 {name=RDA1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l77 lab=X}
C {devices/lab_pin.sym} 0 1210 0 1 {name=l78 lab=XA1}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l79 lab=VSS}
T {L 100: four units from the replica, one to VCM, OTA1 share 1/5} 40 1105 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1180 0 0 {name=RDA2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1150 0 1 {name=l80 lab=XA1}
C {devices/lab_pin.sym} 260 1210 0 1 {name=l81 lab=XA2}
C {devices/lab_pin.sym} 240 1180 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1180 0 0 {name=RDA3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l83 lab=XA2}
C {devices/lab_pin.sym} 520 1210 0 1 {name=l84 lab=XA3}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1180 0 0 {name=RDA4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1150 0 1 {name=l86 lab=XA3}
C {devices/lab_pin.sym} 780 1210 0 1 {name=l87 lab=GA}
C {devices/lab_pin.sym} 760 1180 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1180 0 0 {name=RDA5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1150 0 1 {name=l89 lab=GA}
C {devices/lab_pin.sym} 1040 1210 0 1 {name=l90 lab=VCMA}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1180 0 0 {name=RDB1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1150 0 1 {name=l92 lab=Y}
C {devices/lab_pin.sym} 1300 1210 0 1 {name=l93 lab=YB1}
C {devices/lab_pin.sym} 1280 1180 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1180 0 0 {name=RDB2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1150 0 1 {name=l95 lab=YB1}
C {devices/lab_pin.sym} 1560 1210 0 1 {name=l96 lab=YB2}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1180 0 0 {name=RDB3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l98 lab=YB2}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l99 lab=YB3}
C {devices/lab_pin.sym} 1800 1180 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1180 0 0 {name=RDB4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 1150 0 1 {name=l101 lab=YB3}
C {devices/lab_pin.sym} 2080 1210 0 1 {name=l102 lab=GB}
C {devices/lab_pin.sym} 2060 1180 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 1180 0 0 {name=RDB5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 1150 0 1 {name=l104 lab=GB}
C {devices/lab_pin.sym} 2340 1210 0 1 {name=l105 lab=VCMB}
C {devices/lab_pin.sym} 2320 1180 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1180 0 0 {name=MDA L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1150 0 1 {name=l107 lab=VCM}
C {devices/lab_pin.sym} 2580 1180 0 0 {name=l108 lab=EN}
C {devices/lab_pin.sym} 2620 1210 0 1 {name=l109 lab=VCMA}
C {devices/lab_pin.sym} 2620 1180 0 1 {name=l110 lab=VSS}
T {lvt W/L 10/0.15: opens the divider when off, under 1 % of its unit} 2640 1105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 1180 0 0 {name=MDB L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 1150 0 1 {name=l111 lab=VCM}
C {devices/lab_pin.sym} 2840 1180 0 0 {name=l112 lab=EN}
C {devices/lab_pin.sym} 2880 1210 0 1 {name=l113 lab=VCMB}
C {devices/lab_pin.sym} 2880 1180 0 1 {name=l114 lab=VSS}
T {as MDA} 2900 1105 0 0 0.16 0.16 {}
T {replica pair and error amplifier} -40 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1480 0 0 {name=MA[1:0] L=0.5 W=50 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l115 lab=E}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l116 lab=GA}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l117 lab=CS}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l118 lab=VSS}
T {W/L 50/0.5 nf 5: OTA1 pair unit and density, two units, X side} 40 1405 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1480 0 0 {name=MB[1:0] L=0.5 W=50 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1450 0 1 {name=l119 lab=D}
C {devices/lab_pin.sym} 240 1480 0 0 {name=l120 lab=GB}
C {devices/lab_pin.sym} 280 1510 0 1 {name=l121 lab=CS}
C {devices/lab_pin.sym} 280 1480 0 1 {name=l122 lab=VSS}
T {replica pair, Y side} 300 1405 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1480 0 0 {name=MQ0[1:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1450 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 500 1480 0 0 {name=l124 lab=D}
C {devices/lab_pin.sym} 540 1510 0 1 {name=l125 lab=D}
C {devices/lab_pin.sym} 540 1480 0 1 {name=l126 lab=VDD}
T {W/L 8/4: load diode on MB, two units} 560 1405 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1480 0 0 {name=MQ1[3:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1450 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 760 1480 0 0 {name=l128 lab=D}
C {devices/lab_pin.sym} 800 1510 0 1 {name=l129 lab=E}
C {devices/lab_pin.sym} 800 1480 0 1 {name=l130 lab=VDD}
T {4 units against MA, null at MA = 2 MB} 820 1405 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1480 0 0 {name=MQ2[7:0] L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1450 0 1 {name=l131 lab=VO}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l132 lab=E}
C {devices/lab_pin.sym} 1060 1510 0 1 {name=l133 lab=VC}
C {devices/lab_pin.sym} 1060 1480 0 1 {name=l134 lab=VDD}
T {output stage, load unit W/L at a sixteenth of the area} 1080 1405 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1480 0 0 {name=RZ L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1450 0 1 {name=l135 lab=E}
C {devices/lab_pin.sym} 1300 1510 0 1 {name=l136 lab=EZ}
C {devices/lab_pin.sym} 1280 1480 0 0 {name=l137 lab=VSS}
T {L 12: zero under the unity crossing} 1340 1405 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1480 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1450 0 1 {name=l138 lab=EZ}
C {devices/lab_pin.sym} 1560 1510 0 1 {name=l139 lab=VC}
T {50x50: dominant pole} 1600 1405 0 0 0.16 0.16 {}
T {VR buffer} -40 1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1780 0 0 {name=RV1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1750 0 1 {name=l140 lab=V1}
C {devices/lab_pin.sym} 0 1810 0 1 {name=l141 lab=VB}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l142 lab=VSS}
T {L 100: unit of 10, taps 5} 40 1705 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1780 0 0 {name=RV2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1750 0 1 {name=l143 lab=V2}
C {devices/lab_pin.sym} 260 1810 0 1 {name=l144 lab=V1}
C {devices/lab_pin.sym} 240 1780 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1780 0 0 {name=RV3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1750 0 1 {name=l146 lab=V3}
C {devices/lab_pin.sym} 520 1810 0 1 {name=l147 lab=V2}
C {devices/lab_pin.sym} 500 1780 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1780 0 0 {name=RV4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1750 0 1 {name=l149 lab=V4}
C {devices/lab_pin.sym} 780 1810 0 1 {name=l150 lab=V3}
C {devices/lab_pin.sym} 760 1780 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1780 0 0 {name=RV5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1750 0 1 {name=l152 lab=VREF}
C {devices/lab_pin.sym} 1040 1810 0 1 {name=l153 lab=V4}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1780 0 0 {name=RV6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1750 0 1 {name=l155 lab=V6}
C {devices/lab_pin.sym} 1300 1810 0 1 {name=l156 lab=VREF}
C {devices/lab_pin.sym} 1280 1780 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1780 0 0 {name=RV7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1750 0 1 {name=l158 lab=V7}
C {devices/lab_pin.sym} 1560 1810 0 1 {name=l159 lab=V6}
C {devices/lab_pin.sym} 1540 1780 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1780 0 0 {name=RV8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1750 0 1 {name=l161 lab=V8}
C {devices/lab_pin.sym} 1820 1810 0 1 {name=l162 lab=V7}
C {devices/lab_pin.sym} 1800 1780 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2000 0 0 {name=RV9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l164 lab=V9}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l165 lab=V8}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 2000 0 0 {name=RV10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1970 0 1 {name=l167 lab=VCM}
C {devices/lab_pin.sym} 260 2030 0 1 {name=l168 lab=V9}
C {devices/lab_pin.sym} 240 2000 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2000 0 0 {name=MV0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l170 lab=VB}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l171 lab=EN}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l173 lab=VSS}
T {2/0.5: opens the divider when off} 560 1925 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2000 0 0 {name=MVA L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l174 lab=F}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l175 lab=VREF}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l176 lab=CV}
C {devices/lab_pin.sym} 800 2000 0 1 {name=l177 lab=VDD}
T {W/L 10/1: buffer pair} 820 1925 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2000 0 0 {name=MVB L=1 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l178 lab=FB}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l179 lab=VR}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l180 lab=CV}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l181 lab=VDD}
T {buffer pair, feedback side} 1080 1925 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2000 0 0 {name=MV1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1970 0 1 {name=l182 lab=FB}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l183 lab=FB}
C {devices/lab_pin.sym} 1320 2030 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 1320 2000 0 1 {name=l185 lab=VSS}
T {W/L 2/2: load diode} 1340 1925 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2000 0 0 {name=MV2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1970 0 1 {name=l186 lab=F}
C {devices/lab_pin.sym} 1540 2000 0 0 {name=l187 lab=FB}
C {devices/lab_pin.sym} 1580 2030 0 1 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=l189 lab=VSS}
T {load mirror} 1600 1925 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2000 0 0 {name=MV3 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 1970 0 1 {name=l190 lab=VR}
C {devices/lab_pin.sym} 1800 2000 0 0 {name=l191 lab=F}
C {devices/lab_pin.sym} 1840 2030 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 1840 2000 0 1 {name=l193 lab=VSS}
T {W/L 8/1: output stage} 1860 1925 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2220 0 0 {name=RV L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2190 0 1 {name=l194 lab=F}
C {devices/lab_pin.sym} 0 2250 0 1 {name=l195 lab=FZ}
C {devices/lab_pin.sym} -20 2220 0 0 {name=l196 lab=VSS}
T {L 10: nulling resistor} 40 2145 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2220 0 0 {name=CV1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 2190 0 1 {name=l197 lab=FZ}
C {devices/lab_pin.sym} 260 2250 0 1 {name=l198 lab=VR}
T {25x25: Miller} 300 2145 0 0 0.16 0.16 {}
T {power-down} -40 2320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l199 lab=IREP}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l200 lab=ENB}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l202 lab=VSS}
T {1/0.15: park switch} 40 2425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2500 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2470 0 1 {name=l203 lab=ITEST}
C {devices/lab_pin.sym} 240 2500 0 0 {name=l204 lab=ENB}
C {devices/lab_pin.sym} 280 2530 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 280 2500 0 1 {name=l206 lab=VSS}
T {1/0.15: park switch} 300 2425 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2500 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2470 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l208 lab=EN}
C {devices/lab_pin.sym} 540 2530 0 1 {name=l209 lab=D}
C {devices/lab_pin.sym} 540 2500 0 1 {name=l210 lab=VDD}
T {1/0.15: park switch} 560 2425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2500 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2470 0 1 {name=l211 lab=E}
C {devices/lab_pin.sym} 760 2500 0 0 {name=l212 lab=ENB}
C {devices/lab_pin.sym} 800 2530 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 800 2500 0 1 {name=l214 lab=VSS}
T {1/0.15: park switch} 820 2425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2500 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2470 0 1 {name=l215 lab=FB}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l216 lab=ENB}
C {devices/lab_pin.sym} 1060 2530 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1060 2500 0 1 {name=l218 lab=VSS}
T {1/0.15: park switch} 1080 2425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2500 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2470 0 1 {name=l219 lab=F}
C {devices/lab_pin.sym} 1280 2500 0 0 {name=l220 lab=ENB}
C {devices/lab_pin.sym} 1320 2530 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 1320 2500 0 1 {name=l222 lab=VSS}
T {1/0.15: park switch} 1340 2425 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2500 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2530 0 1 {name=l223 lab=PR}
C {devices/lab_pin.sym} 1540 2500 0 0 {name=l224 lab=EN}
C {devices/lab_pin.sym} 1580 2470 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 1580 2500 0 1 {name=l226 lab=VDD}
T {1/0.15: park switch} 1600 2425 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2500 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 2530 0 1 {name=l227 lab=PX}
C {devices/lab_pin.sym} 1800 2500 0 0 {name=l228 lab=EN}
C {devices/lab_pin.sym} 1840 2470 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 1840 2500 0 1 {name=l230 lab=VDD}
T {1/0.15: park switch} 1860 2425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MS9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l231 lab=VC}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l232 lab=ENB}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l234 lab=VSS}
T {VC parks low while off} 40 2645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2720 0 0 {name=MS10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2690 0 1 {name=l235 lab=VR}
C {devices/lab_pin.sym} 500 2720 0 0 {name=l236 lab=ENB}
C {devices/lab_pin.sym} 540 2750 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 540 2720 0 1 {name=l238 lab=VSS}
T {VR parks low instead of floating} 560 2645 0 0 0.16 0.16 {}

C {sky130_fd_pr/pfet_01v8.sym} 1040 2720 0 0 {name=MS11 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2690 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1020 2720 0 0 {name=l240 lab=ENB}
C {devices/lab_pin.sym} 1060 2750 0 1 {name=l241 lab=VO}
C {devices/lab_pin.sym} 1060 2720 0 1 {name=l242 lab=VDD}
T {W/L 8/0.15: output stage supply. E parks low, so VC rises as soon as EN does} 1080 2645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2720 0 0 {name=MS12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2690 0 1 {name=l243 lab=GA}
C {devices/lab_pin.sym} 1280 2720 0 0 {name=l244 lab=ENB}
C {devices/lab_pin.sym} 1320 2750 0 1 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 1320 2720 0 1 {name=l246 lab=VSS}
T {pair gates park low, or D parked high reaches E through the pair} 1340 2645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2720 0 0 {name=MS13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2690 0 1 {name=l247 lab=GB}
C {devices/lab_pin.sym} 1540 2720 0 0 {name=l248 lab=ENB}
C {devices/lab_pin.sym} 1580 2750 0 1 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 1580 2720 0 1 {name=l250 lab=VSS}
T {1/0.15: park switch} 1600 2645 0 0 0.16 0.16 {}