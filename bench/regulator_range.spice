euphony-phase regulator range: amp_control's added current at both ends and at the preset

* supply and enable
Vdd VDD 0 {vdd}
Ven ENSRC 0 PULSE(0 {vdd} 0.1u 1n 1n 1 2)
Ren ENSRC EN 1k
Vpr PRSRC 0 PWL(0 0 16u 0 16.001u {vdd})
Rpr PRSRC PRESET 1k

* VCM as at the pin
Vcmsrc VCMSRC 0 {vdd/2}
Rcm VCMSRC VCM 2k
Ccm VCM 0 10p

* Phases through the op-amps' output resistance: at VCM until 4 us, so the
* detector reads no amplitude, then a 300 mV three-phase set at 2 MHz, far over
* any target, until a second set in antiphase cancels it at 16 us, then at VCM
* again with PRESET high. The high end is read 12 us into the set, because the
* integrator still ramps 4 us in at ss_hot.
Vpa1 PA1 VCMSRC SIN(0 300m 2Meg 4u 0 0)
Vpa2 PASRC PA1 SIN(0 300m 2Meg 16u 0 180)
Vpb1 PB1 VCMSRC SIN(0 300m 2Meg 4u 0 -120)
Vpb2 PBSRC PB1 SIN(0 300m 2Meg 16u 0 60)
Vpc1 PC1 VCMSRC SIN(0 300m 2Meg 4u 0 120)
Vpc2 PCSRC PC1 SIN(0 300m 2Meg 16u 0 -60)
Rpa PASRC PHA 2k
Rpb PBSRC PHB 2k
Rpc PCSRC PHC 2k

Xbias VDD 0 EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Vsupply VDD VDDAMP 0
Xamp VDDAMP 0 VCM PHA PHB PHC IAMP EN PRESET KA KB KC amp_control

* each output into OTA2's tail diode, two nfet W/L 8/4, through a current probe
.subckt tail_diode in vss
XM1 in in vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
XM2 in in vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
.ends
Vka KA TA 0
Vkb KB TB 0
Vkc KC TC 0
XLa TA 0 tail_diode
XLb TB 0 tail_diode
XLc TC 0 tail_diode

.save i(vka) i(vkb) i(vkc) i(vsupply)

.control
set num_threads=1
tran 2n 20u 0 2n

* the worst of the three outputs at each end
meas tran ka_low avg i(vka) from=3.5u to=4u
meas tran kb_low avg i(vkb) from=3.5u to=4u
meas tran kc_low avg i(vkc) from=3.5u to=4u
meas tran ka_high avg i(vka) from=15.5u to=16u
meas tran kb_high avg i(vkb) from=15.5u to=16u
meas tran kc_high avg i(vkc) from=15.5u to=16u
meas tran ka_preset avg i(vka) from=19.5u to=20u
meas tran supply_high avg i(vsupply) from=15.5u to=16u
let low = 1e6 * ka_low
if kb_low * 1e6 > low
  let low = 1e6 * kb_low
end
if kc_low * 1e6 > low
  let low = 1e6 * kc_low
end
let high = 1e6 * ka_high
if kb_high * 1e6 < high
  let high = 1e6 * kb_high
end
if kc_high * 1e6 < high
  let high = 1e6 * kc_high
end
meas tran ka_before avg i(vka) from=13.5u to=14u
let drift = 100 * abs(ka_high - ka_before) / abs(ka_high)
let preset = 1e6 * ka_preset
let supply = 1e6 * supply_high
echo "ik_min_ua = $&low"
echo "ik_max_ua = $&high"
echo "ik_preset_ua = $&preset"
echo "idd_max_ua = $&supply"
echo "ik_max_drift_pct = $&drift"
.endc
.end
