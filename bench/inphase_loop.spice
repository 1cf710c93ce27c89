euphony-phase inphase_loop: loop gain of the ring's in-phase mode
.include leaves.spice
.include wiring.spice

.param code=32 ten=0 tm=0 en_dc=1 ib2_extra=0
.include $ROOT/bench/fixture.spice

* bias chain of the IP
Xmirror VDDPIN VSSPIN IREF EN NREF IB2A IB2B IB2C IREP ITEST gain_mirror
Xbias VDDPIN VSSPIN EN IBOA1 IBOA2 IBOA3 ICMP IREL IPTAT IAMP gm_bias
Xdac VDDPIN VSSPIN NREF IPTAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN IB1A IB1B IB1C trim_dac
Xservo VDDPIN VSSPIN VCM VR IREP ITEST EN VC resistor_servo

* current that amplitude regulation adds to each IB2, through a pfet mirror
* W/L 4/2, as the fixture's IREF mirror: Vdsat 0.3 V at 8 uA, with 0.7 V to spare at tt
Iextra XD 0 {ib2_extra}
XMxd XD XD VDDPIN VDDPIN sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMxa XA XD VDDPIN VDDPIN sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Vextra_a XA IB2A 0
XMxb IB2B XD VDDPIN VDDPIN sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMxc IB2C XD VDDPIN VDDPIN sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* The in-phase mode is the ring's common mode, so every section is broken at PH
* and the three breaks are driven alike. Each V1 then takes its neighbour's OUTN
* as in that mode, with the ring's own wiring, and VR, VCM and VC carry the three
* sections' currents added, which one section broken alone would see only a third
* of. The break sits at the op-amp's output pin, ahead of the coil-driver load as
* well as OTA1: PH also reaches OTA1's INN through the load's current into VCM,
* and a break between the load and OTA1 would leave that path closed. Each break
* has a series source for the voltage run and a shunt source for the current run.
Xgain_a VDDPIN VSSPIN VR V1A V1A IB2A EN gain_ota_a
Xamp_a VDDPIN VSSPIN V1A V2A OUTA IBOA1 EN miller_opamp_a
Vbreak_a PHA OUTA DC 0 AC 0
Iinject_a 0 PHA DC 0 AC 0
Xloop_a VDDPIN VSSPIN PHA VCM V2A V1C VDDPIN IB1A EN loop_ota_a
Xres_a V2A VR VC VSSPIN mos_resistor_a
Cla PHA 0 2p
Rla PHA VCM 200k

Xgain_c VDDPIN VSSPIN VR V1C V1C IB2C EN gain_ota_c
Xamp_c VDDPIN VSSPIN V1C V2C OUTC IBOA3 EN miller_opamp_c
Vbreak_c PHC OUTC DC 0 AC 0
Iinject_c 0 PHC DC 0 AC 0
Xloop_c VDDPIN VSSPIN PHC VCM V2C V1B VDDPIN IB1C EN loop_ota_c
Xres_c V2C VR VC VSSPIN mos_resistor_c
Clc PHC 0 2p
Rlc PHC VCM 200k

Xgain_b VDDPIN VSSPIN VR V1B V1B IB2B EN gain_ota_b
Xamp_b VDDPIN VSSPIN V1B V2B OUTB IBOA2 EN miller_opamp_b
Vbreak_b PHB OUTB DC 0 AC 0
Iinject_b 0 PHB DC 0 AC 0
Xloop_b VDDPIN VSSPIN PHB VCM V2B V1A VDDPIN IB1B EN loop_ota_b
Xres_b V2B VR VC VSSPIN mos_resistor_b
Clb PHB 0 2p
Rlb PHB VCM 200k

* long nets outside the core, as the whole IP estimates them
Cwire_vr_ip VR VSSPIN 100f
Cwire_vc_ip VC VSSPIN 60f
Cwire_vcm_ip VCM VSSPIN 100f

.control
set num_threads=1
op
let added = 1e6 * i(vextra_a)
echo "ib2_added_ua = $&added"

* voltage run: Tv = -v(out)/v(ph)
alter @vbreak_a[acmag] = 1
alter @vbreak_b[acmag] = 1
alter @vbreak_c[acmag] = 1
ac dec 40 100 1g
wrdata voltage.txt real(v(outa)) imag(v(outa)) real(v(pha)) imag(v(pha))
+ real(v(outb)) imag(v(outb)) real(v(phb)) imag(v(phb))
+ real(v(outc)) imag(v(outc)) real(v(phc)) imag(v(phc))

* current run: Ti = i(vbreak)/(1 - i(vbreak)), the share that goes into the op-amp
alter @vbreak_a[acmag] = 0
alter @vbreak_b[acmag] = 0
alter @vbreak_c[acmag] = 0
alter @iinject_a[acmag] = 1
alter @iinject_b[acmag] = 1
alter @iinject_c[acmag] = 1
ac dec 40 100 1g
wrdata current.txt real(i(vbreak_a)) imag(i(vbreak_a)) real(i(vbreak_b)) imag(i(vbreak_b))
+ real(i(vbreak_c)) imag(i(vbreak_c))
.endc
.end
