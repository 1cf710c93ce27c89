* pin sources of the whole IP, from the pin table; set code, ten, en_dc and tm first

* supply
Vdd VDDPIN 0 {vdd}
Vss VSSPIN 0 0

* IREF: the sensor chip's pfet mirror on its own supply
Vrefsup REFSUP 0 {vdd}
Iset REFDIODE 0 10u
XMref1 REFDIODE REFDIODE REFSUP REFSUP sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMref2 REFOUT REFDIODE REFSUP REFSUP sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Viref REFOUT IREF 0
Cirefpin IREF 0 0.5p

* VCM through 2k, 10 pF at the pin
Vcmsrc VCMSRC 0 {vdd/2}
Rcm VCMSRC VCM 2k
Ccm VCM 0 10p

* EN rises at ten in a transient, and sits at en_dc for an operating point
Ven ENSRC 0 DC {vdd*en_dc} PULSE(0 {vdd} {ten} 1n 1n 1 2)
Ren ENSRC EN 1k

* TRIM from the parameter code
.param bit5={floor(code/32)} bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
Vt5 T5SRC 0 {vdd*bit5}
Vt4 T4SRC 0 {vdd*bit4}
Vt3 T3SRC 0 {vdd*bit3}
Vt2 T2SRC 0 {vdd*bit2}
Vt1 T1SRC 0 {vdd*bit1}
Vt0 T0SRC 0 {vdd*bit0}
Rt5 T5SRC TRIM5 1k
Rt4 T4SRC TRIM4 1k
Rt3 T3SRC TRIM3 1k
Rt2 T2SRC TRIM2 1k
Rt1 T1SRC TRIM1 1k
Rt0 T0SRC TRIM0 1k

* test mode from tm, CLK at 10 MHz through 200 ohm
Vtm TMSRC 0 {vdd*tm}
Rtm TMSRC TM 1k
Vclk CLKSRC 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rclk CLKSRC CLK 200
