euphony-phase offset_loop_ota: input offset of OTA1 at both outputs, as in a section

* supply, VCM and VR as at the pins, EN through 1k
Vdd VDD 0 {vdd}
Vcmsrc VCMSRC 0 {vdd/2}
Rcm VCMSRC VCM 2k
Ccm VCM 0 10p
Vvr VRSRC 0 0.45
Rvr VRSRC VR 2k
Ven ENSRC 0 {vdd}
Ren ENSRC EN 1k

* IB1 at the mid code from a pfet mirror like the DAC's, 9.8 uA
Vbias BIASSUP 0 {vdd}
Iset BIASD 0 9.8u
XMbias1 BIASD BIASD BIASSUP BIASSUP sky130_fd_pr__pfet_01v8_lvt l=8 w=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMbias2 ITAIL BIASD BIASSUP BIASSUP sky130_fd_pr__pfet_01v8_lvt l=8 w=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* PH from the op-amp output, searched about VCM
Vph PHSRC VCM 0
Rph PHSRC PH 100

* OUTP into V2 and OUTN into the next V1, both held near VR by their op-amp and OTA2
Vv2 VR V2 0
Vnext VR NEXT 0
Xdut VDD 0 PH VCM V2 NEXT VDD ITAIL EN loop_ota

.control
set num_threads=1

* secant search for the input that zeroes each output current
let x = vector(2)
let y = vector(2)
let xn = vector(2)
let x[0] = 0
let x[1] = 0
alter vph dc = 0
op
let y[0] = i(vv2)
let y[1] = i(vnext)
let xn[0] = 0.01
let xn[1] = 0.01
repeat 6
  if abs(xn[0] - x[0]) > 1e-9
    alter vph dc = xn[0]
    op
    let ynew = i(vv2)
    let slope = (ynew - y[0]) / (xn[0] - x[0])
    let x[0] = xn[0]
    let y[0] = ynew
    let xn[0] = x[0] - y[0] / slope
  end
end
repeat 6
  if abs(xn[1] - x[1]) > 1e-9
    alter vph dc = xn[1]
    op
    let ynew = i(vnext)
    let slope = (ynew - y[1]) / (xn[1] - x[1])
    let x[1] = xn[1]
    let y[1] = ynew
    let xn[1] = x[1] - y[1] / slope
  end
end
let offset = 1e3 * xn[0]
let limit_offset = 1e3 * xn[1]
echo "offset_mv = $&offset"
echo "limit_offset_mv = $&limit_offset"
.endc
.end
