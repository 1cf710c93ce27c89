euphony-phase comparator: hysteresis and delay on PHA's swing, biased from gm_bias

* supply and enable
Vdd VDD 0 {vdd}
Ven ENSRC 0 PULSE(0 {vdd} 0.1u 1n 1n 1 2)
Ren ENSRC EN 1k

* VCM as at the pin
Vcmsrc VCMSRC 0 {vdd/2}
Rcm VCMSRC VCM 2k
Ccm VCM 0 10p

* PHA: a 100 mV ramp up and down at 25 mV/us, then a 180 mV sine at 2 MHz
* through the op-amp's output resistance and the coil driver's input
Vramp RAMP VCMSRC PWL(0 -50m 2u -50m 6u 50m 10u -50m 11u 0)
Vsine PHSRC RAMP SIN(0 180m 2Meg 11u)
Rout PHSRC PHA 2k
Cla PHA 0 2p
Rla PHA VCM 200k

Xbias VDD 0 EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Xsquare VDD 0 PHA VCM SQA EN ICMP comparator
* the op-amps' and release's bias inputs
XMboa1 IBOA1 IBOA1 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMboa2 IBOA2 IBOA2 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMboa3 IBOA3 IBOA3 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrel IREL IREL 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMptat IPTAT IPTAT 0 0 sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the counter's synchroniser input
Csqa SQA 0 20f

.save v(pha) v(vcm) v(sqa) v(vdd)

.control
set num_threads=1
tran 1n 14u 0 1n
meas tran supply avg v(vdd) from=1u to=2u
let half = supply / 2
let diff = v(pha) - v(vcm)

* trip points on the ramp
meas tran t_up when v(sqa)=$&half rise=1 from=2u to=10u
meas tran t_down when v(sqa)=$&half fall=1 from=2u to=10u
if (length(t_up) > 0) and (length(t_down) > 0)
  meas tran trip_up find diff at=$&t_up
  meas tran trip_down find diff at=$&t_down
  let hysteresis = 1e3 * (trip_up - trip_down)
  let offset = 1e3 * (trip_up + trip_down) / 2
  echo "hysteresis_mv = $&hysteresis"
  echo "trip_offset_mv = $&offset"
end

* delay on the sine, from the input's own trip level to the output's mid swing
meas tran in_rise when diff=$&trip_up rise=2 from=11u
meas tran out_rise when v(sqa)=$&half rise=1 from=$&in_rise
meas tran in_fall when diff=$&trip_down fall=2 from=11u
meas tran out_fall when v(sqa)=$&half fall=1 from=$&in_fall
if (length(out_rise) > 0) and (length(out_fall) > 0)
  let delay = 1e9 * max(out_rise - in_rise, out_fall - in_fall)
  echo "delay_ns = $&delay"
end
.endc
.end
