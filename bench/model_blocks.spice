euphony-phase model_blocks: the three sections' blocks apart, small-signal, for the model
.include leaves.spice
.include wiring.spice

.param code=32 ten=0 tm=0 en_dc=1
.include $ROOT/bench/fixture.spice

* bias chain of the IP
Xmirror VDDPIN VSSPIN IREF EN NREF IB2A IB2B IB2C IREP ITEST gain_mirror
Xbias VDDPIN VSSPIN EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Xdac VDDPIN VSSPIN NREF IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN IB1A IB1B IB1C trim_dac
Xservo VDDPIN VSSPIN VCM VR IREP ITEST EN VC resistor_servo

* each section with its own bias, V1 fed by a current, OTA1's input through a
* series source, OUTN into VR through a source and R through a probe. The sources
* of the three sections are 120 degrees apart, as in the ring, so that their
* currents into VR and VCM cancel; in phase they would move both nodes.
Xgain_a VDDPIN VSSPIN VR V1A V1A IB2A EN gain_ota_a
Xamp_a VDDPIN VSSPIN V1A V2A PHA IBOA1 EN miller_opamp_a
Vloop_a PHA PLA DC 0 AC 0 0
Xloop_a VDDPIN VSSPIN PLA VCM V2A NXA VDDPIN IB1A EN loop_ota_a
Vr_a V2A V2RA 0
Xres_a V2RA VR VC VSSPIN mos_resistor_a
Iin_a 0 V1A DC 0 AC 0 0
Vout_a NXA VR DC 0 AC 0 0
Cla PHA 0 2p
Rla PHA VCM 200k

Xgain_b VDDPIN VSSPIN VR V1B V1B IB2B EN gain_ota_b
Xamp_b VDDPIN VSSPIN V1B V2B PHB IBOA2 EN miller_opamp_b
Vloop_b PHB PLB DC 0 AC 0 240
Xloop_b VDDPIN VSSPIN PLB VCM V2B NXB VDDPIN IB1B EN loop_ota_b
Vr_b V2B V2RB 0
Xres_b V2RB VR VC VSSPIN mos_resistor_b
Iin_b 0 V1B DC 0 AC 0 240
Vout_b NXB VR DC 0 AC 0 240
Clb PHB 0 2p
Rlb PHB VCM 200k

Xgain_c VDDPIN VSSPIN VR V1C V1C IB2C EN gain_ota_c
Xamp_c VDDPIN VSSPIN V1C V2C PHC IBOA3 EN miller_opamp_c
Vloop_c PHC PLC DC 0 AC 0 120
Xloop_c VDDPIN VSSPIN PLC VCM V2C NXC VDDPIN IB1C EN loop_ota_c
Vr_c V2C V2RC 0
Xres_c V2RC VR VC VSSPIN mos_resistor_c
Iin_c 0 V1C DC 0 AC 0 120
Vout_c NXC VR DC 0 AC 0 120
Clc PHC 0 2p
Rlc PHC VCM 200k

.control
set num_threads=1
op

* V1 fed with a current, as the ring feeds it: V1's admittance, the op-amp's gain,
* gm1 R, R and OTA1's inverted output current. Driving OTA1's input through its
* series source instead would load PH with the gate current and skew the gain.
alter @iin_a[acmag] = 1
alter @iin_b[acmag] = 1
alter @iin_c[acmag] = 1
ac dec 20 10 10meg
* each section's unit drive has its own phase, taken out by the model
foreach s a b c
  let y1_$s = 1/(v(v1$s) - v(vr))
  let gn_$s = i(vout_$s)/(v(ph$s) - v(vcm))
  let a_$s = v(ph$s)/(v(v1$s) - v(v2$s))
  let t2_$s = (v(v2$s) - v(vr))/(v(pl$s) - v(vcm))
  let r_$s = (v(v2$s) - v(vr))/i(vr_$s)
end
wrdata fed.txt real(y1_a) imag(y1_a) real(gn_a) imag(gn_a) real(a_a) imag(a_a)
+ real(t2_a) imag(t2_a) real(r_a) imag(r_a)
+ real(y1_b) imag(y1_b) real(gn_b) imag(gn_b) real(a_b) imag(a_b)
+ real(t2_b) imag(t2_b) real(r_b) imag(r_b)
+ real(y1_c) imag(y1_c) real(gn_c) imag(gn_c) real(a_c) imag(a_c)
+ real(t2_c) imag(t2_c) real(r_c) imag(r_c)

* OUTN driven: its output admittance
alter @iin_a[acmag] = 0
alter @iin_b[acmag] = 0
alter @iin_c[acmag] = 0
alter @vout_a[acmag] = 1
alter @vout_b[acmag] = 1
alter @vout_c[acmag] = 1
ac dec 20 10 10meg
foreach s a b c
  let yo_$s = -i(vout_$s)
end
wrdata outn.txt real(yo_a) imag(yo_a) real(yo_b) imag(yo_b) real(yo_c) imag(yo_c)
.endc
.end
