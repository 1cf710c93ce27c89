* the whole IP with the coil-driver loads on its phase outputs
Xip VDDPIN VSSPIN IREF VCM EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM CLK
+ PHA PHB PHC SQA GCLK euphony

* coil-driver inputs
Cla PHA 0 2p
Clb PHB 0 2p
Clc PHC 0 2p
Rla PHA VCM 200k
Rlb PHB VCM 200k
Rlc PHC VCM 200k
Csqa SQA 0 20f

* the counter's clock input and its wire, estimated; TM low holds it cleared
Cgclk GCLK 0 20f

