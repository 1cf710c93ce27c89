bias_startup: gm_bias, gain_mirror and trim_dac from the zero-current state after enable

vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 0.1u 0 0.101u {vdd})
ren en_drive en 1k

* IREF from the sensor's own PMOS mirror
vref_supply ref_supply 0 {vdd}
iref_set ref_diode 0 10u
xref_diode ref_diode ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xref_out iref ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cref iref 0 0.5p

* mid code
vtrim_high trim_high 0 {vdd}
rtrim5 trim_high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xbias vdd 0 en iboa1 iboa2 iboa3 icmp irel iptat iamp gm_bias
xgain vdd 0 iref en nref ib2a ib2b ib2c irep itest gain_mirror
xdac vdd 0 nref iptat trim5 trim4 trim3 trim2 trim1 trim0 en ib1a ib1b ib1c trim_dac

* receiving diodes, the op-amps' PMOS diodes on the sunk outputs
.subckt bias_load in vss
xdiode in in vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends
* the diode and its twelve copies (tail and output stage), whose gates load the node
.subckt bias_load_p in vdd
xdiode in in vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xcopies vdd in vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 mult=12 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
.ends
vprobe_boa load_boa iboa1 0
vprobe_b2 ib2a load_b2 0
vprobe_b1 ib1a load_b1 0
xload1 load_boa vdd bias_load_p
xload2 iboa2 vdd bias_load_p
xload3 iboa3 vdd bias_load_p
xload4 icmp 0 bias_load
xload5 irel 0 bias_load
xload14 iamp 0 bias_load
xload6 load_b2 0 bias_load
xload7 ib2b 0 bias_load
xload8 ib2c 0 bias_load
xload9 irep 0 bias_load
xload10 itest 0 bias_load
xload11 load_b1 0 bias_load
xload12 ib1b 0 bias_load
xload13 ib1c 0 bias_load

.save i(vprobe_boa) i(vprobe_b2) i(vprobe_b1)
.option method=gear
.tran 2n 5u

.control
set num_threads=1
run

* gm_bias output, the row
meas tran boa_final avg i(vprobe_boa) from=4.5u to=5u
if boa_final > 1u
  let error = abs(i(vprobe_boa) / boa_final - 1)
  meas tran boa_time when error=0.05 cross=last
  if length(boa_time) > 0
    let settle = (boa_time - 0.1u) * 1e6
    echo "settle_us = $&settle"
  end
end

* gain_mirror and DAC outputs
meas tran b2_final avg i(vprobe_b2) from=4.5u to=5u
if b2_final > 1u
  let error = abs(i(vprobe_b2) / b2_final - 1)
  meas tran b2_time when error=0.05 cross=last
  if length(b2_time) > 0
    let settle = (b2_time - 0.1u) * 1e6
    echo "ib2_settle_us = $&settle"
  end
end
meas tran b1_final avg i(vprobe_b1) from=4.5u to=5u
if b1_final > 1u
  let error = abs(i(vprobe_b1) / b1_final - 1)
  meas tran b1_time when error=0.05 cross=last
  if length(b1_time) > 0
    let settle = (b1_time - 0.1u) * 1e6
    echo "ib1_settle_us = $&settle"
  end
end
.endc
.end
