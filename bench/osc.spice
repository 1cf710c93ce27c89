euphony-phase osc: whole circuit from EN at the mid trim code
.include $ROOT/spice/section.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/euphony.spice

.param code=32 ten=0.2u tm=0 en_dc=0
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

.save v(pha) v(phb) v(phc) v(vcm) v(vddpin) i(vdd) i(viref)

.control
set num_threads=1
set filetype=binary
tran 1n 12.2u 0 2n
write osc.raw v(pha) v(phb) v(phc) v(vcm) v(vddpin)
meas tran idd_avg avg i(vdd) from=10.2u to=12.2u
meas tran iref_avg avg i(viref) from=10.2u to=12.2u
meas tran supply avg v(vddpin) from=10.2u to=12.2u
let power = 1e3 * supply * (-idd_avg + iref_avg)
echo "power_mw = $&power"
.endc
.end
