euphony-phase powerdown: EN low, test mode set, CLK running
.include $ROOT/spice/section.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/euphony.spice

* EN never rises in this run
.param code=32 ten=1 tm=1 en_dc=0
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

.save i(vdd) i(viref) v(vddpin)

.control
set num_threads=1
tran 1n 4u 0 5n
meas tran idd_avg avg i(vdd) from=2u to=4u
meas tran iref_avg avg i(viref) from=2u to=4u
let total = 1e6 * (-idd_avg + iref_avg)
echo "idd_ua = $&total"
.endc
.end
