euphony-phase section_gain: gm1 R and k = 1/(R gm2) of section A, biased by the DAC at the mid code and the servo
.include $ROOT/spice/core.spice

.param code=32 ten=0 tm=0 en_dc=1
.include $ROOT/bench/fixture.spice

* bias chain of the IP, with current probes on the tuning currents
Xmirror VDDPIN VSSPIN IREF EN NREF IB2A IB2B IB2C IREP ITEST gain_mirror
Xbias VDDPIN VSSPIN EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Xdac VDDPIN VSSPIN NREF IPTAT_DAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN IB1A IB1B IB1C trim_dac
Xservo VDDPIN VSSPIN VCM VR IREP_SERVO ITEST EN VC resistor_servo
Vprobe_ib1 IB1A IB1A_OTA 0
Vprobe_rep IREP IREP_SERVO 0
Vprobe_ib2 IB2A IB2A_OTA 0
Vprobe_ptat IPTAT IPTAT_DAC 0

* section A, local loop broken at OTA1's input for AC
Xgain VDDPIN VSSPIN VR V1 V1 IB2A_OTA EN gain_ota
Xamp VDDPIN VSSPIN V1 V2 PH IBOA1 EN miller_opamp
Vinject PH PHLOOP DC 0 AC 1
Xloop VDDPIN VSSPIN PHLOOP VCM V2 NEXT VDDPIN IB1A_OTA EN loop_ota
Vprobe_r V2 V2R 0
Xres V2R VR VC VSSPIN mos_resistor
Iinject 0 V1 DC 0 AC 0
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
let ib1_ua = 1e6 * i(vprobe_ib1)
let irep_ua = 1e6 * i(vprobe_rep)
let ib2_ua = 1e6 * i(vprobe_ib2)
let iptat_ua = 1e6 * i(vprobe_ptat)
let ratio = ib1_ua/irep_ua
let vc_room_v = v(vddpin) - v(vc)
echo "ib1_ua = $&ib1_ua"
echo "irep_ua = $&irep_ua"
echo "ib2_ua = $&ib2_ua"
echo "iptat_ua = $&iptat_ua"
echo "ib1_irep = $&ratio"
echo "vc_room_v = $&vc_room_v"

* OTA1 into R, loop open
ac lin 1 100k 100k
let gm1r = mag((v(v2) - v(vr))/v(phloop))
let r_kohm = 1e-3 * mag((v(v2) - v(vr))/i(vprobe_r))
let gm1_us = 1e6 * mag(i(vprobe_r)/v(phloop))
let gm1r_irep = gm1r / op1.ratio
echo "gm1r = $&gm1r"
echo "gm1r_irep = $&gm1r_irep"
echo "r_kohm = $&r_kohm"
echo "gm1_us = $&gm1_us"

* OTA2 as 1/gm2 at V1
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac lin 1 100k 100k
let gm2_us = 1e6 / mag(v(v1) - v(vr))
let k = 1e3 / (ac1.r_kohm * gm2_us)
echo "gm2_us = $&gm2_us"
echo "k = $&k"
.endc
.end
