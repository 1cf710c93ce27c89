* euphony: the analog part of the IP, handing SQA and the gated clock GCLK to the counter
.subckt euphony VDD VSS IREF VCM EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM CLK
+ PHA PHB PHC SQA GCLK
Xblocks VDD VSS IREF VCM EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM CLK
+ PHA PHB PHC SQA GCLK PHA PHB PHC euphony_blocks
.ends euphony

* the blocks, with the core's detector inputs SENSEA..C on pins of their own so
* that the regulation bench can step the target between PH and the detector
.subckt euphony_blocks VDD VSS IREF VCM EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM CLK
+ PHA PHB PHC SQA GCLK SENSEA SENSEB SENSEC

* references and bias
Xmirror VDD VSS IREF EN NREF IB2A IB2B IB2C IREP ITEST gain_mirror
Xbias VDD VSS EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Xdac VDD VSS NREF IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN IB1A IB1B IB1C trim_dac
Xservo VDD VSS VCM VR IREP ITEST EN VC resistor_servo

* oscillator and its start
Xcore VDD VSS VCM VR VC IB1A IB1B IB1C IB2A IB2B IB2C IBOA1 IBOA2 IBOA3 EN PRESET
+ PHA PHB PHC IAMP SENSEA SENSEB SENSEC core
Xrelease VDD VSS EN IREL PRESET release

* test-mode path
Xsquare VDD VSS PHA VCM SQA EN ICMP comparator
Xgate VDD VSS CLK EN TM GCLK clock_gate

* wire loads of the long nets, estimated
Cwire_vr VR VSS 100f
Cwire_vc VC VSS 60f
Cwire_vcm VCM VSS 100f
.ends euphony_blocks
