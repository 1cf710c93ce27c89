* core: three sections closed as A, C, B, the preset on all three V1, and the
* amplitude regulator, whose detector inputs SENSEA..C are pins of their own
.subckt core VDD VSS VCM VR VC IB1A IB1B IB1C IB2A IB2B IB2C IBOAA IBOAB IBOAC
+ EN PRESET PHA PHB PHC IAMP SENSEA SENSEB SENSEC

* ring A -> C -> B -> A, so PHB lags PHA by 120 degrees
Xa VDD VSS VCM VR V1A V1C PHA VC IB1A IB2A IBOAA EN section
Xc VDD VSS VCM VR V1C V1B PHC VC IB1C IB2C IBOAC EN section
Xb VDD VSS VCM VR V1B V1A PHB VC IB1B IB2B IBOAB EN section

* preset level VR + 36 mV, drawn only while PRESET is high
* R top L 46: 46.7k, 9 uA from VCM during the hold only
XRtop VCM VP VSS sky130_fd_pr__res_high_po_0p35 l=46 mult=1 m=1
* R bottom L 3.1: 4.05k, Thevenin 3.7k so the hold moves under 10 mV
XRbot VP VPB VSS sky130_fd_pr__res_high_po_0p35 l=3.1 mult=1 m=1
* W/L 2/0.15: divider cut-off, 60 ohm against 4k
XMcut VPB PRESET VR VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* W/L 2/0.15: hold switches on all three V1, released together, so the ring
* starts from A alone offset and B and C at rest instead of from k squared
* times A's offset. Equal switches keep the three V1 loads equal.
XMhold V1A PRESET VP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMholdb V1B PRESET VR VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMholdc V1C PRESET VR VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* amplitude regulation, its outputs added to the fixed IB2 mirror
Xreg VDD VSS VCM SENSEA SENSEB SENSEC IAMP EN PRESET IB2A IB2B IB2C amp_control
.ends core
