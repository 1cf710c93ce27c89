euphony-phase model_noise: output noise of section A at PH from .noise, an estimate for the ring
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

* PH of section A over its V1 feed; one summary point per decade gives each device's share
noise v(pha, vcm) iin_a dec 20 100k 10meg 1
setplot noise1
wrdata density.txt onoise_spectrum
setplot noise2
print onoise_total
print all > contributions.txt
.endc
.end
