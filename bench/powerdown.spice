euphony-phase powerdown: EN low, test mode set, CLK running
.include $ROOT/spice/section.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/euphony.spice

* EN never rises in this run
.param code=32 ten=1 tm=1 en_dc=0
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

* the test-mode counter on the kit's standard cells, cleared by EN and clocked by GCLK
.include $ROOT/build/counter/freq_counter.spice
Xcounter VDDPIN VSSPIN GCLK EN TM SQA
+ WLO9 WLO8 WLO7 WLO6 WLO5 WLO4 WLO3 WLO2 WLO1 WLO0
+ WHI9 WHI8 WHI7 WHI6 WHI5 WHI4 WHI3 WHI2 WHI1 WHI0
+ COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE BELOW ABOVE
+ freq_counter

* window pins tied through 1k, WIN_LO 310 and WIN_HI 330
Vwin WINSRC 0 {vdd}
Rlo9 WLO9 0 1k
Rlo8 WLO8 WINSRC 1k
Rlo7 WLO7 0 1k
Rlo6 WLO6 0 1k
Rlo5 WLO5 WINSRC 1k
Rlo4 WLO4 WINSRC 1k
Rlo3 WLO3 0 1k
Rlo2 WLO2 WINSRC 1k
Rlo1 WLO1 WINSRC 1k
Rlo0 WLO0 0 1k
Rhi9 WHI9 0 1k
Rhi8 WHI8 WINSRC 1k
Rhi7 WHI7 0 1k
Rhi6 WHI6 WINSRC 1k
Rhi5 WHI5 0 1k
Rhi4 WHI4 0 1k
Rhi3 WHI3 WINSRC 1k
Rhi2 WHI2 0 1k
Rhi1 WHI1 WINSRC 1k
Rhi0 WHI0 0 1k

.save i(vdd) i(viref) v(vddpin) v(gclk) v(done)

.control
set num_threads=1
tran 1n 4u 0 5n
meas tran idd_avg avg i(vdd) from=2u to=4u
meas tran iref_avg avg i(viref) from=2u to=4u
let total = 1e6 * (-idd_avg + iref_avg)
echo "idd_ua = $&total"
.endc
.end
