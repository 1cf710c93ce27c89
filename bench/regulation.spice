euphony-phase regulation: a step of the amplitude target in the running ring
.include $ROOT/spice/section.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/euphony.spice

* The target is stepped where the bench can reach it, between the phase outputs
* and amp_control's detector: a resistor in series with each detector input
* goes from 1 Ohm to 30 kOhm at tstep. Against the detector's input (2.5 pF
* into 200 kOhm) the loop then raises PH by 10 to 14 %.
* The step comes late enough for the slowest corner's envelope to have settled
* from start-up. The post script takes tstep in us from its own command line.
.param code=32 ten=0.2u tstep=9.5u stop=14.5u tm=0 en_dc=0 rstep=30k
.csparam stop={stop}
.csparam tstep={tstep}
.csparam rstep={rstep}
.include $ROOT/bench/fixture.spice

Xip VDDPIN VSSPIN IREF VCM EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM CLK
+ PHA PHB PHC SQA GCLK SENSEA SENSEB SENSEC euphony_blocks

* the step
Rsa PHA SENSEA 1
Rsb PHB SENSEB 1
Rsc PHC SENSEC 1

* coil-driver inputs and the counter's pins, as in the other whole-circuit benches
Cla PHA 0 2p
Clb PHB 0 2p
Clc PHC 0 2p
Rla PHA VCM 200k
Rlb PHB VCM 200k
Rlc PHC VCM 200k
Csqa SQA 0 20f
Cgclk GCLK 0 20f

.save v(pha) v(phb) v(phc)

.control
set num_threads=1
set filetype=binary
stop when time = $&tstep
tran 1n $&stop 0 5n
alter rsa = $&rstep
alter rsb = $&rstep
alter rsc = $&rstep
resume
write regulation.raw v(pha) v(phb) v(phc)
.endc
.end
