servo_loop: loop gain of the resistor servo and the room left above VC

* supplies and pins
vdd vdd 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rvcm vcm_src vcm 2k
cvcm vcm 0 10p
ven en_src 0 {vdd}
ren en_src en 1k
irep vdd irep 10u
itest vdd itest 6.2u

xdut vdd 0 vcm vr irep itest en vc resistor_servo

* core load on VC
xload1 vr vr vc 0 mos_resistor
xload2 vr vr vc 0 mos_resistor
xload3 vr vr vc 0 mos_resistor
xload4 vr vr vc 0 mos_resistor
xload5 vr vr vc 0 mos_resistor
xload6 vr vr vc 0 mos_resistor
cwire vc 0 50f

* Loop gain by Blackman's formula at VC: T = Zopen/Zclosed - 1. The open-loop run
* grounds the replica pair gates for AC only, which zeroes the return of the pair
* and keeps the operating point.
iinj 0 vc dc 0 ac 1
cbreak_a xdut.ga 0 1e-18
cbreak_b xdut.gb 0 1e-18

.control
set num_threads=1
op
let vc_v = v(vc)
let vc_room_v = v(vdd) - v(vc)
let vc_vr_v = v(vc) - v(vr)
echo "vc_v = $&vc_v"
echo "vc_room_v = $&vc_room_v"
echo "vc_vr_v = $&vc_vr_v"

* replica tail: its drain against its saturation voltage
let tail_vds_v = v(xdut.cs)
let tail_room_v = v(xdut.cs) - @m.xdut.xmrt1.msky130_fd_pr__nfet_01v8[vdsat]
let rep_split_mv = 1e3 * (v(xdut.ga) - v(xdut.gb))
echo "tail_vds_v = $&tail_vds_v"
echo "tail_room_v = $&tail_room_v"
echo "rep_split_mv = $&rep_split_mv"

ac dec 40 100 1e9
let zclosed = v(vc)
alter cbreak_a = 1
alter cbreak_b = 1
ac dec 40 100 1e9
let loop = v(vc)/ac1.zclosed - 1
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=100
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_deg
let unity_khz = unity_hz/1e3
echo "loop_dc_gain_db = $&dc_gain_db"
echo "unity_khz = $&unity_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
