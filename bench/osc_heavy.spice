euphony-phase osc_heavy: the osc bench with twice the coil-driver load, 4 pF and 100 kOhm on each output
.include $ROOT/spice/section.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/euphony.spice

.param code=32 ten=0.2u stop=12.2u tm=0 en_dc=0
.csparam stop={stop}
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

* a second coil-driver input on each output doubles the load
Cla2 PHA 0 2p
Clb2 PHB 0 2p
Clc2 PHC 0 2p
Rla2 PHA VCM 200k
Rlb2 PHB VCM 200k
Rlc2 PHC VCM 200k

.save v(pha) v(phb) v(phc) v(vcm) v(vddpin) v(en) i(vdd) i(viref)

.control
set num_threads=1
set filetype=binary
* 5 ns steps hold the ninth harmonic at 2 MHz
tran 1n $&stop 0 5n
write osc.raw v(pha) v(phb) v(phc) v(vcm) v(vddpin) v(en)

* power over the last 2 us
let from = stop - 2u
meas tran idd_avg avg i(vdd) from=$&from to=$&stop
meas tran iref_avg avg i(viref) from=$&from to=$&stop
meas tran supply avg v(vddpin) from=$&from to=$&stop
let power = 1e3 * supply * (-idd_avg + iref_avg)
echo "power_mw = $&power"
.endc
.end
