euphony-phase offset_gain_ota: input offset of OTA2 wired as 1/gm2, as in a section

* supply, VR and EN through their source resistances
Vdd VDD 0 {vdd}
Vvr VRSRC 0 0.45
Rvr VRSRC VR 2k
Ven ENSRC 0 {vdd}
Ren ENSRC EN 1k

* IB2 from a pfet mirror like gain_mirror's, 18.1 uA
Vbias BIASSUP 0 {vdd}
Iset BIASD 0 18.1u
XMbias1 BIASD BIASD BIASSUP BIASSUP sky130_fd_pr__pfet_01v8_lvt l=8 w=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMbias2 ITAIL BIASD BIASSUP BIASSUP sky130_fd_pr__pfet_01v8_lvt l=8 w=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* OUT on its own INN
Xdut VDD 0 VR OUT OUT ITAIL EN gain_ota

* V1 in a section: op-amp gate, OTA1's OUTN, wire
Cwire OUT 0 30f
Cgate OUT 0 60f

.control
set num_threads=1
op
let offset = 1e3 * (v(out) - v(vr))
echo "offset_mv = $&offset"
.endc
.end
