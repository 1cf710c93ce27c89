v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -300 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -300 0 0 {name=p3 lab=PHA}
C {devices/ipin.sym} -40 -300 0 0 {name=p4 lab=PHB}
C {devices/ipin.sym} 80 -300 0 0 {name=p5 lab=PHC}
C {devices/ipin.sym} -400 -260 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -280 -260 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} -160 -260 0 0 {name=p8 lab=PRESET}
C {devices/opin.sym} -40 -260 0 0 {name=p9 lab=IKA}
C {devices/opin.sym} 80 -260 0 0 {name=p10 lab=IKB}
C {devices/opin.sym} -400 -220 0 0 {name=p11 lab=IKC}
T {enable} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
T {W/L 0.42/0.15: logic only} 40 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 60 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 240 60 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 280 90 0 1 {name=l7 lab=ENB}
C {devices/lab_pin.sym} 280 60 0 1 {name=l8 lab=VDD}
T {W/L 0.84/0.15: logic only} 300 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=PRB}
C {devices/lab_pin.sym} 500 60 0 0 {name=l10 lab=PRESET}
C {devices/lab_pin.sym} 540 90 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 540 60 0 1 {name=l12 lab=VSS}
T {PRESET inverter} 560 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 60 0 0 {name=MI4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 760 60 0 0 {name=l14 lab=PRESET}
C {devices/lab_pin.sym} 800 90 0 1 {name=l15 lab=PRB}
C {devices/lab_pin.sym} 800 60 0 1 {name=l16 lab=VDD}
T {PRESET inverter} 820 -15 0 0 0.16 0.16 {}
T {star: the mean N and the taps halfway to it} -40 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 580 0 0 {name=RSA1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 550 0 1 {name=l17 lab=PHA}
C {devices/lab_pin.sym} 0 610 0 1 {name=l18 lab=SA1}
C {devices/lab_pin.sym} -20 580 0 0 {name=l19 lab=VSS}
T {L 100: five units a half, PHA to N, TA halfway} 40 505 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 580 0 0 {name=RSA2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 550 0 1 {name=l20 lab=SA1}
C {devices/lab_pin.sym} 260 610 0 1 {name=l21 lab=SA2}
C {devices/lab_pin.sym} 240 580 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 580 0 0 {name=RSA3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 550 0 1 {name=l23 lab=SA2}
C {devices/lab_pin.sym} 520 610 0 1 {name=l24 lab=SA3}
C {devices/lab_pin.sym} 500 580 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 580 0 0 {name=RSA4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 550 0 1 {name=l26 lab=SA3}
C {devices/lab_pin.sym} 780 610 0 1 {name=l27 lab=SA4}
C {devices/lab_pin.sym} 760 580 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 580 0 0 {name=RSA5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 550 0 1 {name=l29 lab=SA4}
C {devices/lab_pin.sym} 1040 610 0 1 {name=l30 lab=TA}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 580 0 0 {name=RSA6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l32 lab=TA}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l33 lab=SA6}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 580 0 0 {name=RSA7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 550 0 1 {name=l35 lab=SA6}
C {devices/lab_pin.sym} 1560 610 0 1 {name=l36 lab=SA7}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 580 0 0 {name=RSA8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l38 lab=SA7}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l39 lab=SA8}
C {devices/lab_pin.sym} 1800 580 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 860 0 0 {name=RSA9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 830 0 1 {name=l41 lab=SA8}
C {devices/lab_pin.sym} 0 890 0 1 {name=l42 lab=SA9}
C {devices/lab_pin.sym} -20 860 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 860 0 0 {name=RSA10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 830 0 1 {name=l44 lab=SA9}
C {devices/lab_pin.sym} 260 890 0 1 {name=l45 lab=N}
C {devices/lab_pin.sym} 240 860 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 860 0 0 {name=RSB1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 830 0 1 {name=l47 lab=PHB}
C {devices/lab_pin.sym} 520 890 0 1 {name=l48 lab=SB1}
C {devices/lab_pin.sym} 500 860 0 0 {name=l49 lab=VSS}
T {L 100: five units a half, PHB to N, TB halfway} 560 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 860 0 0 {name=RSB2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 830 0 1 {name=l50 lab=SB1}
C {devices/lab_pin.sym} 780 890 0 1 {name=l51 lab=SB2}
C {devices/lab_pin.sym} 760 860 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 860 0 0 {name=RSB3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 830 0 1 {name=l53 lab=SB2}
C {devices/lab_pin.sym} 1040 890 0 1 {name=l54 lab=SB3}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 860 0 0 {name=RSB4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l56 lab=SB3}
C {devices/lab_pin.sym} 1300 890 0 1 {name=l57 lab=SB4}
C {devices/lab_pin.sym} 1280 860 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 860 0 0 {name=RSB5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 830 0 1 {name=l59 lab=SB4}
C {devices/lab_pin.sym} 1560 890 0 1 {name=l60 lab=TB}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 860 0 0 {name=RSB6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l62 lab=TB}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l63 lab=SB6}
C {devices/lab_pin.sym} 1800 860 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1140 0 0 {name=RSB7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l65 lab=SB6}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l66 lab=SB7}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1140 0 0 {name=RSB8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1110 0 1 {name=l68 lab=SB7}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l69 lab=SB8}
C {devices/lab_pin.sym} 240 1140 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1140 0 0 {name=RSB9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l71 lab=SB8}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l72 lab=SB9}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1140 0 0 {name=RSB10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1110 0 1 {name=l74 lab=SB9}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l75 lab=N}
C {devices/lab_pin.sym} 760 1140 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1140 0 0 {name=RSC1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1110 0 1 {name=l77 lab=PHC}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l78 lab=SC1}
C {devices/lab_pin.sym} 1020 1140 0 0 {name=l79 lab=VSS}
T {L 100: five units a half, PHC to N, TC halfway} 1080 1065 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1140 0 0 {name=RSC2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1110 0 1 {name=l80 lab=SC1}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l81 lab=SC2}
C {devices/lab_pin.sym} 1280 1140 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1140 0 0 {name=RSC3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1110 0 1 {name=l83 lab=SC2}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l84 lab=SC3}
C {devices/lab_pin.sym} 1540 1140 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1140 0 0 {name=RSC4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l86 lab=SC3}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l87 lab=SC4}
C {devices/lab_pin.sym} 1800 1140 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1420 0 0 {name=RSC5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1390 0 1 {name=l89 lab=SC4}
C {devices/lab_pin.sym} 0 1450 0 1 {name=l90 lab=TC}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1420 0 0 {name=RSC6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1390 0 1 {name=l92 lab=TC}
C {devices/lab_pin.sym} 260 1450 0 1 {name=l93 lab=SC6}
C {devices/lab_pin.sym} 240 1420 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1420 0 0 {name=RSC7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1390 0 1 {name=l95 lab=SC6}
C {devices/lab_pin.sym} 520 1450 0 1 {name=l96 lab=SC7}
C {devices/lab_pin.sym} 500 1420 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1420 0 0 {name=RSC8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1390 0 1 {name=l98 lab=SC7}
C {devices/lab_pin.sym} 780 1450 0 1 {name=l99 lab=SC8}
C {devices/lab_pin.sym} 760 1420 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1420 0 0 {name=RSC9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1390 0 1 {name=l101 lab=SC8}
C {devices/lab_pin.sym} 1040 1450 0 1 {name=l102 lab=SC9}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1420 0 0 {name=RSC10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1390 0 1 {name=l104 lab=SC9}
C {devices/lab_pin.sym} 1300 1450 0 1 {name=l105 lab=N}
C {devices/lab_pin.sym} 1280 1420 0 0 {name=l106 lab=VSS}
T {midpoints of the other two phases} -40 1760 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1940 0 0 {name=RXA1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1910 0 1 {name=l107 lab=PHB}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l108 lab=XA1}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l109 lab=VSS}
T {MA = (PHB + PHC)/2, minus half of PHA about N; each PH sees 250k} 40 1865 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1940 0 0 {name=RXA2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1910 0 1 {name=l110 lab=XA1}
C {devices/lab_pin.sym} 260 1970 0 1 {name=l111 lab=XA2}
C {devices/lab_pin.sym} 240 1940 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1940 0 0 {name=RXA3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1910 0 1 {name=l113 lab=XA2}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l114 lab=XA3}
C {devices/lab_pin.sym} 500 1940 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1940 0 0 {name=RXA4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1910 0 1 {name=l116 lab=XA3}
C {devices/lab_pin.sym} 780 1970 0 1 {name=l117 lab=XA4}
C {devices/lab_pin.sym} 760 1940 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1940 0 0 {name=RXA5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1910 0 1 {name=l119 lab=XA4}
C {devices/lab_pin.sym} 1040 1970 0 1 {name=l120 lab=MA}
C {devices/lab_pin.sym} 1020 1940 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1940 0 0 {name=RXA6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1910 0 1 {name=l122 lab=MA}
C {devices/lab_pin.sym} 1300 1970 0 1 {name=l123 lab=XA6}
C {devices/lab_pin.sym} 1280 1940 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1940 0 0 {name=RXA7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1910 0 1 {name=l125 lab=XA6}
C {devices/lab_pin.sym} 1560 1970 0 1 {name=l126 lab=XA7}
C {devices/lab_pin.sym} 1540 1940 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1940 0 0 {name=RXA8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1910 0 1 {name=l128 lab=XA7}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l129 lab=XA8}
C {devices/lab_pin.sym} 1800 1940 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2220 0 0 {name=RXA9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2190 0 1 {name=l131 lab=XA8}
C {devices/lab_pin.sym} 0 2250 0 1 {name=l132 lab=XA9}
C {devices/lab_pin.sym} -20 2220 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 2220 0 0 {name=RXA10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 2190 0 1 {name=l134 lab=XA9}
C {devices/lab_pin.sym} 260 2250 0 1 {name=l135 lab=PHC}
C {devices/lab_pin.sym} 240 2220 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2220 0 0 {name=RXB1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2190 0 1 {name=l137 lab=PHC}
C {devices/lab_pin.sym} 520 2250 0 1 {name=l138 lab=XB1}
C {devices/lab_pin.sym} 500 2220 0 0 {name=l139 lab=VSS}
T {MB = (PHC + PHA)/2, minus half of PHB about N; each PH sees 250k} 560 2145 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 2220 0 0 {name=RXB2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 2190 0 1 {name=l140 lab=XB1}
C {devices/lab_pin.sym} 780 2250 0 1 {name=l141 lab=XB2}
C {devices/lab_pin.sym} 760 2220 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2220 0 0 {name=RXB3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2190 0 1 {name=l143 lab=XB2}
C {devices/lab_pin.sym} 1040 2250 0 1 {name=l144 lab=XB3}
C {devices/lab_pin.sym} 1020 2220 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2220 0 0 {name=RXB4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 2190 0 1 {name=l146 lab=XB3}
C {devices/lab_pin.sym} 1300 2250 0 1 {name=l147 lab=XB4}
C {devices/lab_pin.sym} 1280 2220 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2220 0 0 {name=RXB5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 2190 0 1 {name=l149 lab=XB4}
C {devices/lab_pin.sym} 1560 2250 0 1 {name=l150 lab=MB}
C {devices/lab_pin.sym} 1540 2220 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 2220 0 0 {name=RXB6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2190 0 1 {name=l152 lab=MB}
C {devices/lab_pin.sym} 1820 2250 0 1 {name=l153 lab=XB6}
C {devices/lab_pin.sym} 1800 2220 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2500 0 0 {name=RXB7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l155 lab=XB6}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l156 lab=XB7}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 2500 0 0 {name=RXB8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 2470 0 1 {name=l158 lab=XB7}
C {devices/lab_pin.sym} 260 2530 0 1 {name=l159 lab=XB8}
C {devices/lab_pin.sym} 240 2500 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2500 0 0 {name=RXB9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2470 0 1 {name=l161 lab=XB8}
C {devices/lab_pin.sym} 520 2530 0 1 {name=l162 lab=XB9}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 2500 0 0 {name=RXB10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 2470 0 1 {name=l164 lab=XB9}
C {devices/lab_pin.sym} 780 2530 0 1 {name=l165 lab=PHA}
C {devices/lab_pin.sym} 760 2500 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2500 0 0 {name=RXC1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2470 0 1 {name=l167 lab=PHA}
C {devices/lab_pin.sym} 1040 2530 0 1 {name=l168 lab=XC1}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l169 lab=VSS}
T {MC = (PHA + PHB)/2, minus half of PHC about N; each PH sees 250k} 1080 2425 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2500 0 0 {name=RXC2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 2470 0 1 {name=l170 lab=XC1}
C {devices/lab_pin.sym} 1300 2530 0 1 {name=l171 lab=XC2}
C {devices/lab_pin.sym} 1280 2500 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2500 0 0 {name=RXC3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 2470 0 1 {name=l173 lab=XC2}
C {devices/lab_pin.sym} 1560 2530 0 1 {name=l174 lab=XC3}
C {devices/lab_pin.sym} 1540 2500 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 2500 0 0 {name=RXC4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2470 0 1 {name=l176 lab=XC3}
C {devices/lab_pin.sym} 1820 2530 0 1 {name=l177 lab=XC4}
C {devices/lab_pin.sym} 1800 2500 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2780 0 0 {name=RXC5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2750 0 1 {name=l179 lab=XC4}
C {devices/lab_pin.sym} 0 2810 0 1 {name=l180 lab=MC}
C {devices/lab_pin.sym} -20 2780 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 2780 0 0 {name=RXC6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 2750 0 1 {name=l182 lab=MC}
C {devices/lab_pin.sym} 260 2810 0 1 {name=l183 lab=XC6}
C {devices/lab_pin.sym} 240 2780 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2780 0 0 {name=RXC7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2750 0 1 {name=l185 lab=XC6}
C {devices/lab_pin.sym} 520 2810 0 1 {name=l186 lab=XC7}
C {devices/lab_pin.sym} 500 2780 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 2780 0 0 {name=RXC8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 2750 0 1 {name=l188 lab=XC7}
C {devices/lab_pin.sym} 780 2810 0 1 {name=l189 lab=XC8}
C {devices/lab_pin.sym} 760 2780 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2780 0 0 {name=RXC9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2750 0 1 {name=l191 lab=XC8}
C {devices/lab_pin.sym} 1040 2810 0 1 {name=l192 lab=XC9}
C {devices/lab_pin.sym} 1020 2780 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2780 0 0 {name=RXC10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 2750 0 1 {name=l194 lab=XC9}
C {devices/lab_pin.sym} 1300 2810 0 1 {name=l195 lab=PHB}
C {devices/lab_pin.sym} 1280 2780 0 0 {name=l196 lab=VSS}
T {detector: six source-coupled followers and their replica} -40 3120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3300 0 0 {name=MFTA L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l198 lab=TA}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l199 lab=S}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l200 lab=VSS}
T {W/L 8/1 lvt: weak inversion at 0.17 uA, the scale of OTA1's pair} 40 3225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 3300 0 0 {name=MFTB L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3270 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 240 3300 0 0 {name=l202 lab=TB}
C {devices/lab_pin.sym} 280 3330 0 1 {name=l203 lab=S}
C {devices/lab_pin.sym} 280 3300 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3300 0 0 {name=MFTC L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3270 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l206 lab=TC}
C {devices/lab_pin.sym} 540 3330 0 1 {name=l207 lab=S}
C {devices/lab_pin.sym} 540 3300 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 3300 0 0 {name=MFMA L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 3270 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 760 3300 0 0 {name=l210 lab=MA}
C {devices/lab_pin.sym} 800 3330 0 1 {name=l211 lab=S}
C {devices/lab_pin.sym} 800 3300 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 3300 0 0 {name=MFMB L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 3270 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 1020 3300 0 0 {name=l214 lab=MB}
C {devices/lab_pin.sym} 1060 3330 0 1 {name=l215 lab=S}
C {devices/lab_pin.sym} 1060 3300 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 3300 0 0 {name=MFMC L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 3270 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1280 3300 0 0 {name=l218 lab=MC}
C {devices/lab_pin.sym} 1320 3330 0 1 {name=l219 lab=S}
C {devices/lab_pin.sym} 1320 3300 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 3300 0 0 {name=MR1 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 3270 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 1540 3300 0 0 {name=l222 lab=N}
C {devices/lab_pin.sym} 1580 3330 0 1 {name=l223 lab=SR}
C {devices/lab_pin.sym} 1580 3300 0 1 {name=l224 lab=VSS}
T {replica at N: balance where the mean of ln(sum exp) is ln m} 1600 3225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 3300 0 0 {name=MR2 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 3270 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 1800 3300 0 0 {name=l226 lab=N}
C {devices/lab_pin.sym} 1840 3330 0 1 {name=l227 lab=SR}
C {devices/lab_pin.sym} 1840 3300 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3580 0 0 {name=MR3 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} -20 3580 0 0 {name=l230 lab=N}
C {devices/lab_pin.sym} 20 3610 0 1 {name=l231 lab=SR}
C {devices/lab_pin.sym} 20 3580 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 3580 0 0 {name=MR4 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3550 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 240 3580 0 0 {name=l234 lab=N}
C {devices/lab_pin.sym} 280 3610 0 1 {name=l235 lab=SR}
C {devices/lab_pin.sym} 280 3580 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3580 0 0 {name=MR5 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3550 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 500 3580 0 0 {name=l238 lab=N}
C {devices/lab_pin.sym} 540 3610 0 1 {name=l239 lab=SR}
C {devices/lab_pin.sym} 540 3580 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 3580 0 0 {name=MR6 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 3550 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 760 3580 0 0 {name=l242 lab=N}
C {devices/lab_pin.sym} 800 3610 0 1 {name=l243 lab=SR}
C {devices/lab_pin.sym} 800 3580 0 1 {name=l244 lab=VSS}
T {bias} -40 3920 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4100 0 0 {name=MB0[9:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 4070 0 1 {name=l245 lab=IBIAS}
C {devices/lab_pin.sym} -20 4100 0 0 {name=l246 lab=IBIAS}
C {devices/lab_pin.sym} 20 4130 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 20 4100 0 1 {name=l248 lab=VSS}
T {ten W/L 2/4 units: IBIAS diode, ratios from equal devices} 40 4025 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 4100 0 0 {name=MTM[3:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 4070 0 1 {name=l249 lab=S}
C {devices/lab_pin.sym} 240 4100 0 0 {name=l250 lab=IBIAS}
C {devices/lab_pin.sym} 280 4130 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 280 4100 0 1 {name=l252 lab=VSS}
T {four units: main tail, 1 uA} 300 4025 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4100 0 0 {name=MTR[1:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 4070 0 1 {name=l253 lab=SR}
C {devices/lab_pin.sym} 500 4100 0 0 {name=l254 lab=IBIAS}
C {devices/lab_pin.sym} 540 4130 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 540 4100 0 1 {name=l256 lab=VSS}
T {two units: replica tail, m = 2 sets the target} 560 4025 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 4100 0 0 {name=MB1[3:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 4070 0 1 {name=l257 lab=PB}
C {devices/lab_pin.sym} 760 4100 0 0 {name=l258 lab=IBIAS}
C {devices/lab_pin.sym} 800 4130 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 800 4100 0 1 {name=l260 lab=VSS}
T {four units: 1 uA to the PMOS diode} 820 4025 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 4100 0 0 {name=MPB[1:0] L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 4070 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1020 4100 0 0 {name=l262 lab=PB}
C {devices/lab_pin.sym} 1060 4130 0 1 {name=l263 lab=PB}
C {devices/lab_pin.sym} 1060 4100 0 1 {name=l264 lab=VDD}
T {two W/L 4/4 lvt units: PMOS diode, 1 uA} 1080 4025 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 4100 0 0 {name=MPT[1:0] L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 4070 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 1280 4100 0 0 {name=l266 lab=PB}
C {devices/lab_pin.sym} 1320 4130 0 1 {name=l267 lab=CSO}
C {devices/lab_pin.sym} 1320 4100 0 1 {name=l268 lab=VDD}
T {error amplifier tail, 1 uA: gm near 7 uS} 1340 4025 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 4100 0 0 {name=MPP[9:0] L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 4070 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 1540 4100 0 0 {name=l270 lab=PB}
C {devices/lab_pin.sym} 1580 4130 0 1 {name=l271 lab=PP}
C {devices/lab_pin.sym} 1580 4100 0 1 {name=l272 lab=VDD}
T {ten units: 5 uA into the preset diode} 1600 4025 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 4100 0 0 {name=MPS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 4070 0 1 {name=l273 lab=PP}
C {devices/lab_pin.sym} 1800 4100 0 0 {name=l274 lab=PRB}
C {devices/lab_pin.sym} 1840 4130 0 1 {name=l275 lab=VPRE}
C {devices/lab_pin.sym} 1840 4100 0 1 {name=l276 lab=VDD}
T {preset current only while PRESET is high} 1860 4025 0 0 0.16 0.16 {}
T {error amplifier} -40 4440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4620 0 0 {name=MEA L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 4590 0 1 {name=l277 lab=CSO}
C {devices/lab_pin.sym} -20 4620 0 0 {name=l278 lab=S}
C {devices/lab_pin.sym} 20 4650 0 1 {name=l279 lab=DN}
C {devices/lab_pin.sym} 20 4620 0 1 {name=l280 lab=CSO}
T {W/L 8/2 lvt: pair in weak inversion, S on the diode side} 40 4545 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 4620 0 0 {name=MEB L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 4590 0 1 {name=l281 lab=CSO}
C {devices/lab_pin.sym} 240 4620 0 0 {name=l282 lab=SR}
C {devices/lab_pin.sym} 280 4650 0 1 {name=l283 lab=VREG}
C {devices/lab_pin.sym} 280 4620 0 1 {name=l284 lab=CSO}
T {SR on the output side: VREG rises with the amplitude} 300 4545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4620 0 0 {name=MLA L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 4590 0 1 {name=l285 lab=DN}
C {devices/lab_pin.sym} 500 4620 0 0 {name=l286 lab=DN}
C {devices/lab_pin.sym} 540 4650 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 540 4620 0 1 {name=l288 lab=VSS}
T {W/L 2/4: load mirror, strong enough to keep its offset small} 560 4545 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 4620 0 0 {name=MLB L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 4590 0 1 {name=l289 lab=VREG}
C {devices/lab_pin.sym} 760 4620 0 0 {name=l290 lab=DN}
C {devices/lab_pin.sym} 800 4650 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 800 4620 0 1 {name=l292 lab=VSS}
T {integrator and its zero} -40 4960 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5140 0 0 {name=CREG model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5110 0 1 {name=l293 lab=VINT}
C {devices/lab_pin.sym} 0 5170 0 1 {name=l294 lab=VSS}
T {22 um square MIM, 1 pF: integral gain 1.3 to 2.5e6 per second} 40 5065 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 5140 0 0 {name=CF model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 5110 0 1 {name=l295 lab=VREG}
C {devices/lab_pin.sym} 260 5170 0 1 {name=l296 lab=VSS}
T {6 um square: pole near 2 MHz against the 12 MHz ripple} 300 5065 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 5140 0 0 {name=RZ1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 5110 0 1 {name=l297 lab=VREG}
C {devices/lab_pin.sym} 520 5170 0 1 {name=l298 lab=Z1}
C {devices/lab_pin.sym} 500 5140 0 0 {name=l299 lab=VSS}
T {9 units of L 100: 0.9 MOhm, zero at 0.9 us with CREG} 560 5065 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 5140 0 0 {name=RZ2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 5110 0 1 {name=l300 lab=Z1}
C {devices/lab_pin.sym} 780 5170 0 1 {name=l301 lab=Z2}
C {devices/lab_pin.sym} 760 5140 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 5140 0 0 {name=RZ3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 5110 0 1 {name=l303 lab=Z2}
C {devices/lab_pin.sym} 1040 5170 0 1 {name=l304 lab=Z3}
C {devices/lab_pin.sym} 1020 5140 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 5140 0 0 {name=RZ4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 5110 0 1 {name=l306 lab=Z3}
C {devices/lab_pin.sym} 1300 5170 0 1 {name=l307 lab=Z4}
C {devices/lab_pin.sym} 1280 5140 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 5140 0 0 {name=RZ5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 5110 0 1 {name=l309 lab=Z4}
C {devices/lab_pin.sym} 1560 5170 0 1 {name=l310 lab=Z5}
C {devices/lab_pin.sym} 1540 5140 0 0 {name=l311 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 5140 0 0 {name=RZ6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 5110 0 1 {name=l312 lab=Z5}
C {devices/lab_pin.sym} 1820 5170 0 1 {name=l313 lab=Z6}
C {devices/lab_pin.sym} 1800 5140 0 0 {name=l314 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 5420 0 0 {name=RZ7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5390 0 1 {name=l315 lab=Z6}
C {devices/lab_pin.sym} 0 5450 0 1 {name=l316 lab=Z7}
C {devices/lab_pin.sym} -20 5420 0 0 {name=l317 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 5420 0 0 {name=RZ8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 5390 0 1 {name=l318 lab=Z7}
C {devices/lab_pin.sym} 260 5450 0 1 {name=l319 lab=Z8}
C {devices/lab_pin.sym} 240 5420 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 5420 0 0 {name=RZ9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 5390 0 1 {name=l321 lab=Z8}
C {devices/lab_pin.sym} 520 5450 0 1 {name=l322 lab=VINT}
C {devices/lab_pin.sym} 500 5420 0 0 {name=l323 lab=VSS}
T {current outputs} -40 5760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5940 0 0 {name=MV L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 5910 0 1 {name=l324 lab=PG}
C {devices/lab_pin.sym} -20 5940 0 0 {name=l325 lab=VREG}
C {devices/lab_pin.sym} 20 5970 0 1 {name=l326 lab=VS}
C {devices/lab_pin.sym} 20 5940 0 1 {name=l327 lab=VSS}
T {W/L 4/2 lvt: VREG to current, 0 to 11 uA at tt} 40 5865 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 5940 0 0 {name=RS1 L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 5910 0 1 {name=l328 lab=VS}
C {devices/lab_pin.sym} 260 5970 0 1 {name=l329 lab=V1}
C {devices/lab_pin.sym} 240 5940 0 0 {name=l330 lab=VSS}
T {four units of L 5.3: 25k, sets about 30 uS from VREG} 300 5865 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 5940 0 0 {name=RS2 L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 5910 0 1 {name=l331 lab=V1}
C {devices/lab_pin.sym} 520 5970 0 1 {name=l332 lab=V2}
C {devices/lab_pin.sym} 500 5940 0 0 {name=l333 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 5940 0 0 {name=RS3 L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 5910 0 1 {name=l334 lab=V2}
C {devices/lab_pin.sym} 780 5970 0 1 {name=l335 lab=V3}
C {devices/lab_pin.sym} 760 5940 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 5940 0 0 {name=RS4 L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 5910 0 1 {name=l337 lab=V3}
C {devices/lab_pin.sym} 1040 5970 0 1 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 1020 5940 0 0 {name=l339 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 5940 0 0 {name=MPD L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 5910 0 1 {name=l340 lab=VDD}
C {devices/lab_pin.sym} 1280 5940 0 0 {name=l341 lab=PG}
C {devices/lab_pin.sym} 1320 5970 0 1 {name=l342 lab=PG}
C {devices/lab_pin.sym} 1320 5940 0 1 {name=l343 lab=VDD}
T {W/L 8/4 lvt: output diode, 1:1} 1340 5865 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 5940 0 0 {name=MKA L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 5910 0 1 {name=l344 lab=VDD}
C {devices/lab_pin.sym} 1540 5940 0 0 {name=l345 lab=PG}
C {devices/lab_pin.sym} 1580 5970 0 1 {name=l346 lab=IKA}
C {devices/lab_pin.sym} 1580 5940 0 1 {name=l347 lab=VDD}
T {1:1 into IB2A} 1600 5865 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 5940 0 0 {name=MKB L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 5910 0 1 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 1800 5940 0 0 {name=l349 lab=PG}
C {devices/lab_pin.sym} 1840 5970 0 1 {name=l350 lab=IKB}
C {devices/lab_pin.sym} 1840 5940 0 1 {name=l351 lab=VDD}
T {1:1 into IB2B} 1860 5865 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6220 0 0 {name=MKC L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 6190 0 1 {name=l352 lab=VDD}
C {devices/lab_pin.sym} -20 6220 0 0 {name=l353 lab=PG}
C {devices/lab_pin.sym} 20 6250 0 1 {name=l354 lab=IKC}
C {devices/lab_pin.sym} 20 6220 0 1 {name=l355 lab=VDD}
T {1:1 into IB2C} 40 6145 0 0 0.16 0.16 {}
T {preset} -40 6560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 6740 0 0 {name=MVP[1:0] L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 6710 0 1 {name=l356 lab=VPRE}
C {devices/lab_pin.sym} -20 6740 0 0 {name=l357 lab=VPRE}
C {devices/lab_pin.sym} 20 6770 0 1 {name=l358 lab=VSP}
C {devices/lab_pin.sym} 20 6740 0 1 {name=l359 lab=VSS}
T {two MV on half of RS: VREG that gives 2.5 uA} 40 6665 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 6740 0 0 {name=RSP1 L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 6710 0 1 {name=l360 lab=VSP}
C {devices/lab_pin.sym} 260 6770 0 1 {name=l361 lab=V0}
C {devices/lab_pin.sym} 240 6740 0 0 {name=l362 lab=VSS}
T {two RS units} 300 6665 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 6740 0 0 {name=RSP2 L=5.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 6710 0 1 {name=l363 lab=V0}
C {devices/lab_pin.sym} 520 6770 0 1 {name=l364 lab=VSS}
C {devices/lab_pin.sym} 500 6740 0 0 {name=l365 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 6740 0 0 {name=MSV L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 6710 0 1 {name=l366 lab=VREG}
C {devices/lab_pin.sym} 760 6740 0 0 {name=l367 lab=PRESET}
C {devices/lab_pin.sym} 800 6770 0 1 {name=l368 lab=VPRE}
C {devices/lab_pin.sym} 800 6740 0 1 {name=l369 lab=VSS}
T {preloads VREG} 820 6665 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 6740 0 0 {name=MSI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 6710 0 1 {name=l370 lab=VINT}
C {devices/lab_pin.sym} 1020 6740 0 0 {name=l371 lab=PRESET}
C {devices/lab_pin.sym} 1060 6770 0 1 {name=l372 lab=VPRE}
C {devices/lab_pin.sym} 1060 6740 0 1 {name=l373 lab=VSS}
T {and CREG, with the ring held} 1080 6665 0 0 0.16 0.16 {}
T {off state} -40 7080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7260 0 0 {name=MQ1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 7230 0 1 {name=l374 lab=VREG}
C {devices/lab_pin.sym} -20 7260 0 0 {name=l375 lab=ENB}
C {devices/lab_pin.sym} 20 7290 0 1 {name=l376 lab=VSS}
C {devices/lab_pin.sym} 20 7260 0 1 {name=l377 lab=VSS}
T {VREG low} 40 7185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 7260 0 0 {name=MQ2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 7230 0 1 {name=l378 lab=VINT}
C {devices/lab_pin.sym} 240 7260 0 0 {name=l379 lab=ENB}
C {devices/lab_pin.sym} 280 7290 0 1 {name=l380 lab=VSS}
C {devices/lab_pin.sym} 280 7260 0 1 {name=l381 lab=VSS}
T {CREG empty} 300 7185 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 7260 0 0 {name=MQ3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 7230 0 1 {name=l382 lab=VDD}
C {devices/lab_pin.sym} 500 7260 0 0 {name=l383 lab=EN}
C {devices/lab_pin.sym} 540 7290 0 1 {name=l384 lab=PG}
C {devices/lab_pin.sym} 540 7260 0 1 {name=l385 lab=VDD}
T {outputs off} 560 7185 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 7260 0 0 {name=MQ4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 7230 0 1 {name=l386 lab=VDD}
C {devices/lab_pin.sym} 760 7260 0 0 {name=l387 lab=EN}
C {devices/lab_pin.sym} 800 7290 0 1 {name=l388 lab=PB}
C {devices/lab_pin.sym} 800 7260 0 1 {name=l389 lab=VDD}
T {PMOS bias off} 820 7185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 7260 0 0 {name=MQ5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 7230 0 1 {name=l390 lab=IBIAS}
C {devices/lab_pin.sym} 1020 7260 0 0 {name=l391 lab=ENB}
C {devices/lab_pin.sym} 1060 7290 0 1 {name=l392 lab=VSS}
C {devices/lab_pin.sym} 1060 7260 0 1 {name=l393 lab=VSS}
T {NMOS bias off} 1080 7185 0 0 0.16 0.16 {}
