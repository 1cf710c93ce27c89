euphony-phase testmode: the whole circuit with the counter in Icarus, TM raised once the ring has settled
.include $ROOT/spice/section.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/euphony.spice

.param code=32 ten=0.2u ttm=5.2u stop=43u tm=0 en_dc=0
.csparam stop={stop}
.csparam ttm={ttm}
.csparam vdd={vdd}
.csparam code={code}
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

* counter inputs
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Ain [GCLK EN TM SQA] [clk_d rst_n_d tm_d sqa_d] to_logic

* WIN_LO = WIN_HI = 320 (01 0100 0000)
.model tie_high d_pullup
.model tie_low d_pulldown
Awin9 win9 tie_low
Awin8 win8 tie_high
Awin7 win7 tie_low
Awin6 win6 tie_high
Awin5 win5 tie_low
Awin4 win4 tie_low
Awin3 win3 tie_low
Awin2 win2 tie_low
Awin1 win1 tie_low
Awin0 win0 tie_low

* freq_counter, compiled by make build/testmode/counter.vvp
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/testmode/counter.vvp"]
Acounter [clk_d rst_n_d tm_d sqa_d win9 win8 win7 win6 win5 win4 win3 win2 win1 win0
+ win9 win8 win7 win6 win5 win4 win3 win2 win1 win0]
+ [count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ done_d below_d above_d] counter

* counter outputs, an unknown bit sits at mid-rail
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
Aout [count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ done_d below_d above_d]
+ [COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE BELOW ABOVE] to_analog

.save v(pha) v(sqa) v(en) v(tm) v(vddpin) v(done) v(below) v(above)
+ v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)

.control
set num_threads=1
set filetype=binary

* The fixture holds TM at a DC level, so its source gets the late edge here.
alter @vtm[pulse] = [ 0 $&vdd $&ttm 1n 1n 1 2 ]

* the count reads SQA's edges and PHA's fundamental, not its harmonics, so the
* largest step is twice the osc bench's
tran 1n $&stop 0 10n
write testmode.raw v(pha) v(sqa) v(en) v(tm) v(vddpin) v(done) v(below) v(above)
+ v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
echo "code = $&code"
.endc
.end
