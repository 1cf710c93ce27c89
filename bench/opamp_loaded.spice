euphony-phase opamp_loaded: section A's op-amp with its real load, open loop in AC
.include $ROOT/spice/core.spice

.param code=32 ten=0 tm=0 en_dc=1
.include $ROOT/bench/fixture.spice

* bias chain of the IP
Xmirror VDDPIN VSSPIN IREF EN NREF IB2A IB2B IB2C IREP ITEST gain_mirror
Xbias VDDPIN VSSPIN EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Xdac VDDPIN VSSPIN NREF IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN IB1A IB1B IB1C trim_dac
Xservo VDDPIN VSSPIN VCM VR IREP ITEST EN VC resistor_servo
Vprobe_boa IBOA1 IBOA1_AMP 0

* section A, local loop broken at OTA1's input
Xgain VDDPIN VSSPIN VR V1 V1 IB2A EN gain_ota
Xamp VDDPIN VSSPIN V1 V2 PH IBOA1_AMP EN miller_opamp
Vinject PH PHLOOP DC 0 AC 1
Xloop VDDPIN VSSPIN PHLOOP VCM V2 NEXT VDDPIN IB1A EN loop_ota
Xres V2 VR VC VSSPIN mos_resistor
Cwire_in V1 VSSPIN 30f
Cwire_v2 V2 VSSPIN 30f
Cwire_ph PH VSSPIN 50f

* next section's V1 on OUTN
Xnext VDDPIN VSSPIN VR NEXT NEXT IB2C EN gain_ota
Cwire_next NEXT VSSPIN 30f

* coil-driver input
Cload PH 0 2p
Rload PH VCM 200k

* third OTA2 output of the mirror
Xidle1 VDDPIN VSSPIN VR IDLE1 IDLE1 IB2B EN gain_ota
Cidle IDLE1 VSSPIN 30f

.control
set num_threads=1
op
let iboa = 1e6 * abs(i(vprobe_boa))
echo "iboa_ua = $&iboa"
let headroom = v(vddpin) - v(xamp.tail)
echo "tail_room_v = $&headroom"
let offset = 1e3 * (v(v1) - v(v2))
echo "offset_mv = $&offset"

ac dec 40 10 1g
let gain = v(ph)/(v(v1) - v(v2))
let gain_db = vdb(gain)
let gain_deg = 180/pi*cph(gain)
let loop = -v(ph)/v(phloop)
let loop_db = vdb(loop)

* open-loop gain and its unity crossing
meas ac a0_db find gain_db at=10
meas ac b_hz when gain_db=0 fall=1
meas ac b_deg find gain_deg at=b_hz
let b_mhz = b_hz/1e6
let opamp_margin_deg = 180 + b_deg
echo "a0_db = $&a0_db"
echo "b_mhz = $&b_mhz"
echo "opamp_margin_deg = $&opamp_margin_deg"

* excess phase over an ideal integrator where the local loop crosses unity
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find gain_deg at=unity_hz
let excess_deg = -90 - unity_deg
let p2_mhz = unity_hz/tan(excess_deg*pi/180)/1e6
let section_unity_mhz = unity_hz/1e6
echo "section_unity_mhz = $&section_unity_mhz"
echo "excess_deg = $&excess_deg"
echo "p2_mhz = $&p2_mhz"
.endc
.end
