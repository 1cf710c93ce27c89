euphony-phase section_loop: loop gain of one section's local loop
.include $ROOT/spice/core.spice

.param code=32 ten=0 tm=0 en_dc=1
.include $ROOT/bench/fixture.spice

* bias chain of the IP
Xmirror VDDPIN VSSPIN IREF EN NREF IB2A IB2B IB2C IREP ITEST gain_mirror
Xbias VDDPIN VSSPIN EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Xdac VDDPIN VSSPIN NREF IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN IB1A IB1B IB1C trim_dac
Xservo VDDPIN VSSPIN VCM VR IREP ITEST EN VC resistor_servo

* section A opened between the op-amp output and OTA1's input
Xgain VDDPIN VSSPIN VR V1 V1 IB2A EN gain_ota
Xamp VDDPIN VSSPIN V1 V2 PH IBOA1 EN miller_opamp
Vinject PH PHLOOP DC 0 AC 1
Xloop VDDPIN VSSPIN PHLOOP VCM V2 NEXT VDDPIN IB1A EN loop_ota
Xres V2 VR VC VSSPIN mos_resistor
Cwire_in V1 VSSPIN 30f
Cwire_v2 V2 VSSPIN 30f
Cwire_ph PH VSSPIN 50f

* next section's V1 takes OUTN
Xnext VDDPIN VSSPIN VR NEXT NEXT IB2C EN gain_ota
Cwire_next NEXT VSSPIN 30f

* coil-driver input on PH
Cload PH 0 2p
Rload PH VCM 200k

* other outputs of the bias chain, loaded by their own stages' diodes
Xidle1 VDDPIN VSSPIN VR IDLE1 IDLE1 IB2B EN gain_ota
Cidle IDLE1 VSSPIN 30f

.control
set num_threads=1
op
let vph = v(ph)
echo "ph_dc_v = $&vph"
let vv2 = v(v2) - v(v1)
let vin = 1e3 * vv2
echo "input_offset_mv = $&vin"
ac dec 40 1k 1g
let loop = -v(ph)/v(phloop)
let gain_db = vdb(loop)
let phase_deg = 180/pi*cph(loop)
meas ac unity_hz when gain_db=0 fall=1
if unity_hz > 0
  meas ac phase_at_unity find phase_deg at=unity_hz
  let margin = 180 + phase_at_unity
  let unity_mhz = unity_hz/1e6
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&margin"
end
meas ac dc_gain_db find gain_db at=1k
.endc
.end
