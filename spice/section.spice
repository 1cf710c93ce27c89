* section: one lossy integrator of the ring
.subckt section VDD VSS VCM VR IN OUT PH VC IB1 IB2 IBOA EN

* OTA2 with its output on its own input: 1/gm2 from V1 to VR
Xgain VDD VSS VR IN IN IB2 EN gain_ota

* integrator
Xamp VDD VSS IN V2 PH IBOA EN miller_opamp

* OTA1: OUTP closes the local loop through R, OUTN feeds the next section
Xloop VDD VSS PH VCM V2 OUT VDD IB1 EN loop_ota
Xres V2 VR VC VSS mos_resistor
.ends section
