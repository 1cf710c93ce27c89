euphony-phase core_ring: the drawn core from EN at the mid trim code, with its bias as schematic
.include $ROOT/build/core/blocks.spice

.param code=32 ten=0.2u tm=0 en_dc=0
.include $ROOT/bench/fixture.spice

* references and bias, as in the whole IP
Xmirror VDDPIN VSSPIN IREF EN NREF IB2A IB2B IB2C IREP ITEST gain_mirror
Xbias VDDPIN VSSPIN EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT gm_bias
Xdac VDDPIN VSSPIN NREF IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN IB1A IB1B IB1C trim_dac
Xservo VDDPIN VSSPIN VCM VR IREP ITEST EN VC resistor_servo
Xrelease VDDPIN VSSPIN EN IREL PRESET release

* the core under test
Xcore VDDPIN VSSPIN VCM VR VC IB1A IB1B IB1C IB2A IB2B IB2C IBOA1 IBOA2 IBOA3 EN PRESET
+ PHA PHB PHC core

* comparator on PHA and the wire loads of the long nets, as in the whole IP
Xsquare VDDPIN VSSPIN PHA VCM SQA EN ICMP comparator
Csqa SQA 0 20f
Cwire_vr VR VSSPIN 100f
Cwire_vc VC VSSPIN 60f
Cwire_vcm VCM VSSPIN 100f

* coil-driver inputs
Cla PHA 0 2p
Clb PHB 0 2p
Clc PHC 0 2p
Rla PHA VCM 200k
Rlb PHB VCM 200k
Rlc PHC VCM 200k

.save v(pha) v(phb) v(phc) v(vcm) v(vddpin)

.control
set num_threads=1
set filetype=binary
tran 1n 12.2u 0 2n
write osc.raw v(pha) v(phb) v(phc) v(vcm) v(vddpin)
.endc
.end
