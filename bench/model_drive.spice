euphony-phase model_drive: the three sections' blocks apart, V1 fed with sines of rising amplitude
.include leaves.spice
.include wiring.spice

.param code=32 ten=0 tm=0 en_dc=1
* drive frequency, and amplitude steps each held for two periods after the
* bias has started from EN's edge; with EN high from the start, the operating
* point at ss can leave the self-biased blocks off
.param fdrive=2meg hold={2/fdrive} settle=6u
.csparam fdrive={fdrive}
.csparam hold={hold}
.csparam settle={settle}
.include $ROOT/bench/fixture.spice

* bias chain of the IP
Xmirror VDDPIN VSSPIN IREF EN NREF IB2A IB2B IB2C IREP ITEST gain_mirror
Xbias VDDPIN VSSPIN EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Xdac VDDPIN VSSPIN NREF IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN IB1A IB1B IB1C trim_dac
Xservo VDDPIN VSSPIN VCM VR IREP ITEST EN VC resistor_servo


* drive current in amperes as a voltage, stepped where the sines cross zero
Vamp AMP 0 PWL(0 0 {settle} 0 {settle+0*hold+1n} 2u {settle+1*hold} 2u
+ {settle+1*hold+1n} 4u {settle+2*hold} 4u {settle+2*hold+1n} 5u {settle+3*hold} 5u
+ {settle+3*hold+1n} 6u {settle+4*hold} 6u {settle+4*hold+1n} 7u {settle+5*hold} 7u
+ {settle+5*hold+1n} 8u {settle+6*hold} 8u {settle+6*hold+1n} 9u {settle+7*hold} 9u
+ {settle+7*hold+1n} 11u {settle+8*hold} 11u {settle+8*hold+1n} 14u {settle+9*hold} 14u)

* each section as in model_blocks, V1 fed with a sine current through a probe,
* 120 degrees apart as in the ring
Xgain_a VDDPIN VSSPIN VR V1A V1A IB2A EN gain_ota_a
Xamp_a VDDPIN VSSPIN V1A V2A PHA IBOA1 EN miller_opamp_a
Vloop_a PHA PLA 0
Xloop_a VDDPIN VSSPIN PLA VCM V2A NXA VDDPIN IB1A EN loop_ota_a
Vr_a V2A V2RA 0
Xres_a V2RA VR VC VSSPIN mos_resistor_a
Bin_a 0 FEEDA I = v(amp) * sin(2 * pi * fdrive * (time - settle))
Vin_a FEEDA V1A 0
Vout_a NXA VR 0
Cla PHA 0 2p
Rla PHA VCM 200k

Xgain_b VDDPIN VSSPIN VR V1B V1B IB2B EN gain_ota_b
Xamp_b VDDPIN VSSPIN V1B V2B PHB IBOA2 EN miller_opamp_b
Vloop_b PHB PLB 0
Xloop_b VDDPIN VSSPIN PLB VCM V2B NXB VDDPIN IB1B EN loop_ota_b
Vr_b V2B V2RB 0
Xres_b V2RB VR VC VSSPIN mos_resistor_b
Bin_b 0 FEEDB I = v(amp) * sin(2 * pi * fdrive * (time - settle) - 2 * pi / 3)
Vin_b FEEDB V1B 0
Vout_b NXB VR 0
Clb PHB 0 2p
Rlb PHB VCM 200k

Xgain_c VDDPIN VSSPIN VR V1C V1C IB2C EN gain_ota_c
Xamp_c VDDPIN VSSPIN V1C V2C PHC IBOA3 EN miller_opamp_c
Vloop_c PHC PLC 0
Xloop_c VDDPIN VSSPIN PLC VCM V2C NXC VDDPIN IB1C EN loop_ota_c
Vr_c V2C V2RC 0
Xres_c V2RC VR VC VSSPIN mos_resistor_c
Bin_c 0 FEEDC I = v(amp) * sin(2 * pi * fdrive * (time - settle) + 2 * pi / 3)
Vin_c FEEDC V1C 0
Vout_c NXC VR 0
Clc PHC 0 2p
Rlc PHC VCM 200k

.control
set num_threads=1
let period = 1/fdrive
let step = period/50
let stop = settle + 9*hold
tran $&step $&stop 0 $&step
linearize
wrdata drive.txt v(v1a)-v(vr) v(pha)-v(vcm) v(v2a)-v(vr) i(vin_a) i(vout_a) i(vr_a)
+ v(v1b)-v(vr) v(phb)-v(vcm) v(v2b)-v(vr) i(vin_b) i(vout_b) i(vr_b)
+ v(v1c)-v(vr) v(phc)-v(vcm) v(v2c)-v(vr) i(vin_c) i(vout_c) i(vr_c)
.endc
.end
