euphony-phase model_detector: amp_control alone, fed by a stand-in ring whose amplitude falls with the added IB2
* amp_control with the drawn core's wiring on its inner nets
.include regulator.spice

.param code=32 ten=0.2u tm=0 en_dc=0
.include $ROOT/bench/fixture.spice

* bias and preset of the IP; the op-amps' and comparator's bias outputs go
* into diodes, as the blocks that they feed would take them
Xmirror VDDPIN VSSPIN IREF EN NREF IB2A IB2B IB2C IREP ITEST gain_mirror
Xbias VDDPIN VSSPIN EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Xrelease VDDPIN VSSPIN EN IREL PRESET release
XMboa1 IBOA1 IBOA1 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMboa2 IBOA2 IBOA2 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMboa3 IBOA3 IBOA3 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmp ICMP ICMP 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMptat IPTAT IPTAT 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrep IREP IREP 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtest ITEST ITEST 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The stand-in ring: three phases 120 degrees apart about VCM, through the
* op-amp's output resistance and into the coil-driver input, whose amplitude
* falls 37 mV for each uA added to IB2, as the extracted ring's does at the mid
* code (from 350 mV with none), behind a 0.3 us lag for its envelope. Where it
* settles is where the detector meets the target, whatever the slope.
.param fring=2meg
Bfall FALL 0 V = max(0, 0.35 - 3.7e4 * (i(vka) + i(vkb) + i(vkc)) / 3)
Rlag FALL AMP 30k
Clag AMP 0 10p
Bpha SRCA 0 V = v(vcm) + v(amp) * sin(2 * pi * fring * time)
Bphb SRCB 0 V = v(vcm) + v(amp) * sin(2 * pi * fring * time - 2 * pi / 3)
Bphc SRCC 0 V = v(vcm) + v(amp) * sin(2 * pi * fring * time + 2 * pi / 3)
Rsa SRCA PHA 2k
Rsb SRCB PHB 2k
Rsc SRCC PHC 2k
Cla PHA 0 2p
Clb PHB 0 2p
Clc PHC 0 2p
Rla PHA VCM 200k
Rlb PHB VCM 200k
Rlc PHC VCM 200k

Xamp VDDPIN VSSPIN VCM PHA PHB PHC IAMP EN PRESET KA KB KC amp_control_drawn

* outputs added to the fixed IB2 in OTA2's tail diodes, through probes
Vka KA IB2A 0
Vkb KB IB2B 0
Vkc KC IB2C 0
XMta1 IB2A IB2A 0 0 sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMta2 IB2A IB2A 0 0 sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtb1 IB2B IB2B 0 0 sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtb2 IB2B IB2B 0 0 sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc1 IB2C IB2C 0 0 sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtc2 IB2C IB2C 0 0 sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
tran 10n 12u 0 5n
linearize
wrdata detector.txt v(amp)
.endc
.end
