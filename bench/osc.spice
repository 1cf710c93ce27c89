euphony-phase osc: whole circuit from EN at the mid trim code
.include $ROOT/spice/section.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/euphony.spice

.param code=32 ten=0.2u stop=12.2u tm=0 en_dc=0
.csparam stop={stop}
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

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
