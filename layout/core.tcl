# euphony-phase oscillator core: three sections closed as A, C, B, and the preset on A's V1

# Device table
# MOS:  name kind W L nf d g s b   (W over all fingers; kinds n, nlvt, p, plvt)
# res:  name res L a b             (res_high_po_0p35, 0.35 um wide)
# MIM:  name mim W L top bottom    (cap_mim_m3_1)
# chain: name L {net count net count ... net}, a string of equal resistor units
array set table {
miller_opamp {
  EN1 n    0.42 0.15 1  ENB EN VSS VSS
  EN2 p    0.84 0.15 1  ENB EN VDD VDD
  B3  p    16   2    1  IBIAS IBIAS VDD VDD
  T   p    64   2    4  TAIL IBIAS VDD VDD
  O   p    128  2    8  OUT IBO VDD VDD
  M1  plvt 7    2.1  2  X1 INP TAIL TAIL
  M2  plvt 7    2.1  2  D2 INN TAIL TAIL
  M3  n    8    2    2  D2 D2 VSS VSS
  M4  n    8    2    2  X1 D2 VSS VSS
  M6  n    32   2    8  OUT X1 VSS VSS
  S2  p    0.42 0.15 1  IBIAS EN VDD VDD
  S3  n    0.42 0.15 1  X1 ENB VSS VSS
  RZ  res  5.5  OUT NZ
  CC  mim  27 27  X1 NZ
  RD  chain 12 {IBIAS 32 IBO}
}
gain_ota {
  ENP  p    1    0.15 1  ENB EN VDD VDD
  ENN  n    0.5  0.15 1  ENB EN VSS VSS
  MN0  n    16   4    2  ITAIL ITAIL VSS VSS
  MN1  n    16   4    2  PT ITAIL VSS VSS
  MP0  plvt 16   4    2  PT PT VDD VDD
  MP1  plvt 16   4    2  CS PT VDD VDD
  MNV  n    2    8    1  VPC ITAIL VSS VSS
  MPV  plvt 0.6  6    1  VPC VPC VDD VDD
  MPW  plvt 0.6  6    1  VNC VPC VDD VDD
  MNW  n    0.6  6    1  VNC VNC VSS VSS
  MA   plvt 91   1    7  DA GA CS VDD
  MB   plvt 91   1    7  DB GB CS VDD
  MCA  n    12   1    1  DA VNC NA VSS
  MBA  n    6    2    1  NA DA VSS VSS
  MCB  n    12   1    1  DB VNC NB VSS
  MBB  n    6    2    1  NB DB VSS VSS
  MBO1 n    6    2    1  NO1 DA VSS VSS
  MCO1 n    12   1    1  OUT VNC NO1 VSS
  MBO4 n    6    2    1  NO4 DB VSS VSS
  MCO4 n    12   1    1  PB VNC NO4 VSS
  MQB  plvt 12   1    1  PB VPC QB VDD
  MRB  p    8    2    1  QB PB VDD VDD
  MRO1 p    8    2    1  QO1 PB VDD VDD
  MQO1 plvt 12   1    1  OUT VPC QO1 VDD
  MS1  n    1    0.15 1  ITAIL ENB VSS VSS
  MS2  n    1    0.15 1  DA ENB VSS VSS
  MS3  n    1    0.15 1  DB ENB VSS VSS
  MS4  n    1    0.15 1  VNC ENB VSS VSS
  MS5  p    1    0.15 1  PT EN VDD VDD
  MS7  p    1    0.15 1  PB EN VDD VDD
  MS8  p    1    0.15 1  VPC EN VDD VDD
  RT   chain 7.2 {INN 13 GB 10 GA 13 INP}
}
loop_ota {
  ENP  p    1    0.15 1  ENB EN VDD VDD
  ENN  n    0.5  0.15 1  ENB EN VSS VSS
  MN0  n    16   2    2  ITAIL ITAIL VSS VSS
  MN1  n    16   2    2  CS ITAIL VSS VSS
  MN2  n    8    2    1  CL ITAIL VSS VSS
  MNV  n    2    2    1  VPC ITAIL VSS VSS
  MPV  plvt 0.6  6    1  VPC VPC VDD VDD
  MPW  plvt 0.6  6    1  VNC VPC VDD VDD
  MNW  n    0.6  6    1  VNC VNC VSS VSS
  MA   nlvt 50   0.5  5  DA GA CS VSS
  MB   nlvt 50   0.5  5  DB GB CS VSS
  MC   nlvt 25   0.5  5  DC GC CL VSS
  MD   nlvt 25   0.5  5  DD GD CL VSS
  MQA  plvt 8    1    1  DA VPC QA VDD
  MRA  plvt 4    1    1  QA DA VDD VDD
  MQB  plvt 8    1    1  DB VPC QB VDD
  MRB  plvt 4    1    1  QB DB VDD VDD
  MQC  plvt 4    1    1  DC VPC QC VDD
  MRC  plvt 2    1    1  QC DC VDD VDD
  MQD  plvt 4    1    1  DD VPC QD VDD
  MRD  plvt 2    1    1  QD DD VDD VDD
  MRO1 plvt 4    1    1  QO1 DA VDD VDD
  MQO1 plvt 8    1    1  OUTP VPC QO1 VDD
  MRO2 plvt 4    1    1  QO2 DA VDD VDD
  MQO2 plvt 8    1    1  OUTX VPC QO2 VDD
  MRO3 plvt 4    1    1  QO3 DB VDD VDD
  MQO3 plvt 8    1    1  NX VPC QO3 VDD
  MRO4 plvt 2    1    1  QO4 DD VDD VDD
  MQO4 plvt 4    1    1  OUTN VPC QO4 VDD
  MRO5 plvt 2    1    1  QO5 DC VDD VDD
  MQO5 plvt 4    1    1  NY VPC QO5 VDD
  MCX  n    6    1    1  NX VNC NXS VSS
  MBX  n    3    1    1  NXS NX VSS VSS
  MCY  n    3    1    1  NY VNC NYS VSS
  MBY  n    1.5  1    1  NYS NY VSS VSS
  MBO1 n    3    1    1  NO1 NX VSS VSS
  MCO1 n    6    1    1  OUTP VNC NO1 VSS
  MBO2 n    3    1    1  NO2 NX VSS VSS
  MCO2 n    6    1    1  OUTX VNC NO2 VSS
  MBO3 n    1.5  1    1  NO3 NY VSS VSS
  MCO3 n    3    1    1  OUTN VNC NO3 VSS
  MS1  n    1    0.15 1  ITAIL ENB VSS VSS
  MS2  n    1    0.15 1  NX ENB VSS VSS
  MS3  n    1    0.15 1  NY ENB VSS VSS
  MS4  n    1    0.15 1  VNC ENB VSS VSS
  MS5  p    1    0.15 1  DA EN VDD VDD
  MS6  p    1    0.15 1  DB EN VDD VDD
  MS7  p    1    0.15 1  DC EN VDD VDD
  MS8  p    1    0.15 1  DD EN VDD VDD
  MS9  p    1    0.15 1  VPC EN VDD VDD
  RT   chain 20 {INN 3 GD 1 GB 2 GA 1 GC 3 INP}
  CGA  mim  11  11   INP GA
  CGB  mim  7   7    INP GB
  CGC  mim  9   9    INP GC
  CGD  mim  4.5 4.5  INP GD
}
mos_resistor {
  M1   nlvt 3.5  8    1  A VC B VSS
  M2   nlvt 3.5  8    1  B VC A VSS
}
amp_control {
  MI1  n    0.42 0.15 1  ENB EN VSS VSS
  MI2  p    0.84 0.15 1  ENB EN VDD VDD
  MI3  n    0.42 0.15 1  PRB PRESET VSS VSS
  MI4  p    0.84 0.15 1  PRB PRESET VDD VDD
  CCA  mim  35 35  XA PHA
  CCB  mim  35 35  XB PHB
  CCC  mim  35 35  XC PHC
  RBA  chain 100 {XA 10 VCM}
  RBB  chain 100 {XB 10 VCM}
  RBC  chain 100 {XC 10 VCM}
  RSA  chain 100 {XA 5 TA 5 N}
  RSB  chain 100 {XB 5 TB 5 N}
  RSC  chain 100 {XC 5 TC 5 N}
  RYA  chain 100 {XB 5 MA 5 XC}
  RYB  chain 100 {XC 5 MB 5 XA}
  RYC  chain 100 {XA 5 MC 5 XB}
  MFTA nlvt 32   1    4  VDD TA S VSS
  MFTB nlvt 32   1    4  VDD TB S VSS
  MFTC nlvt 32   1    4  VDD TC S VSS
  MFMA nlvt 32   1    4  VDD MA S VSS
  MFMB nlvt 32   1    4  VDD MB S VSS
  MFMC nlvt 32   1    4  VDD MC S VSS
  MR   nlvt 192  1    24 VDD N SR VSS
  MB0  n    40   8    10 IBIAS IBIAS VSS VSS
  MTM  n    16   8    4  S IBIAS VSS VSS
  MTR  n    8    8    2  SR IBIAS VSS VSS
  MB1  n    48   8    12 PB IBIAS VSS VSS
  MPB  plvt 24   4    6  PB PB VDD VDD
  MPT  plvt 8    4    2  CSO PB VDD VDD
  MPP  plvt 40   4    10 PP PB VDD VDD
  MPS  p    1    0.15 1  VPRE PRB PP VDD
  MPW  plvt 16   2    8  PW PB VDD VDD
  MSW  p    1    0.15 1  CSO PRB PW VDD
  MBS  n    8    1    2  BS IBIAS VSS VSS
  MBR  n    8    1    2  BR IBIAS VSS VSS
  MSS  n    0.42 0.15 1  S PRESET BS VSS
  MSR  n    0.42 0.15 1  SR PRESET BR VSS
  MEA  p    32   4    4  DN S CSO CSO
  MEB  p    32   4    4  VREG SR CSO CSO
  MLA  n    4    8    1  DN DN VSS VSS
  MLB  n    4    8    1  VREG DN VSS VSS
  CREG mim  22 22  VINT VSS
  CF   mim  6 6  VREG VSS
  RZ   chain 100 {VREG 9 VINT}
  MV   nlvt 4    2    1  PG VREG VS VSS
  RS   chain 5.3 {VS 4 VSS}
  MPD  plvt 8    4    2  PG PG VDD VDD
  MKA  plvt 8    4    2  IKA PG VDD VDD
  MKB  plvt 8    4    2  IKB PG VDD VDD
  MKC  plvt 8    4    2  IKC PG VDD VDD
  MVP  nlvt 8    2    2  VPRE VPRE VSP VSS
  RSP  chain 5.3 {VSP 2 VSS}
  MSV  n    0.42 0.15 1  VREG PRESET VPRE VSS
  MSI  n    0.42 0.15 1  VINT PRESET VPRE VSS
  MQ1  n    0.42 0.15 1  VREG ENB VSS VSS
  MQ2  n    0.42 0.15 1  VINT ENB VSS VSS
  MQ3  p    0.42 0.15 1  PG EN VDD VDD
  MQ4  p    0.42 0.15 1  PB EN VDD VDD
  MQ5  n    0.42 0.15 1  IBIAS ENB VSS VSS
}
preset {
  RTOP  res  46   VCM VP
  RBOT  res  3.1  VP VPB
  MCUT  n    2    0.15 1  VPB PRESET VR VSS
  MHOLD n    2    0.15 1  V1A PRESET VP VSS
  MHOLDB n   2    0.15 1  V1B PRESET VR VSS
  MHOLDC n   2    0.15 1  V1C PRESET VR VSS
}
}

# Placement of matched groups, left to right. A name stands for one of
# its units (its fingers are shared out over its mentions), ~NAME for a
# dummy of that unit tied to the bulk, and | starts a new row above the
# last. Devices not named here follow as single cells, at @p, @n, @res or
# @mim where given, else at the end.
# Each input pair sits next to its attenuator and its loads, and OTA2's
# output devices at its left end by OUT's port, to keep the wires short.
# amp_control is folded into four rows, bottom to top: the PMOS bias and
# switches, the NMOS bias, the detector's chains with their followers
# beside them (the taps and N stay inside one channel), and the MIMs.
array set order {
miller_opamp {
  EN2 S2
  ~B3 O O T O T O B3 O T O T O O ~B3
  ~M1 M1 M2 M2 M1 ~M1
  EN1 S3
  ~M3 M3 M4 M4 M3 ~M3
  M6 RZ CC CC
}
gain_ota {
  MQO1 ~MRB MRO1 MRB ~MRB MQB MS7
  MCO1 MCO4
  ~MBB MBO4 MBB ~MBB
  ~MBA MBO1 MBA ~MBA
  MCB MCA MS3 MS2
  ~MA MA MB MB MA MA MB MB MA MA MB MB MA MA MB ~MA
  @res
  ~MP0 MP0 MP1 MP1 MP0 ~MP0
  ENP MS5 MS8 MPV MPW
  ENN MS1 MS4 MNV MNW
  ~MN0 MN0 MN1 MN1 MN0 ~MN0
}
loop_ota {
  @res @mim
  ~MC MC MD MD MC MC MD MD MC MC MD ~MC
  ~MA MA MB MB MA MA MB MB MA MA MB ~MA
  ~MN0 MN0 MN1 MN2 MN1 MN0 ~MN0
  MS5 MS6 MS7 MS8 MQC MQD MQA MQB
  ~MRC MRC MRO5 MRD MRO4 ~MRD
  ~MRA MRO1 MRA MRO2 ~MRA
  ~MRB MRB MRO3 ~MRB
  MQO1 MQO2 MQO3 MQO4 MQO5 ENP MS9 MPV MPW
  MCO1 MCO2 MCO3 MCX MCY
  ~MBX MBO1 MBX MBO2 ~MBX
  ~MBY MBY MBO3 ~MBY
  MNV MNW MS1 MS2 MS3 MS4 ENN
}
mos_resistor {
  ~M1 M1 M2 ~M1
}
amp_control {
  ~MPP MPP MPP MPB MPP MPT MPP MPP MPT MPP MPB MPP MPP MPP MPP ~MPP
  ~MPD MPD MKA MKB MKC MKC MKB MKA MPD ~MPD
  MI2 MI4 MPS MQ3 MQ4 MPW MPW MPW MPW MSW
  ~MEA MEA MEB MEB MEA ~MEA
  MI1 MI3 MSV MSI MQ1 MQ2 MQ5
  |
  ~MB0 MB0 MTM MB0 MB1 MB0 MTR MB0 MTM MB0 MB1 MB0 MB1 MB0 MTM MB0 MTR MB0 MB1 MTM MB0 ~MB0
  MLA MLB MVP MV MVP MBS MBR MBR MBS MSS MSR
  RS1 RS2 RS3 RS4 RSP1 RSP2
  |
  RZ1 RZ2 RZ3 RZ4 RZ5 RZ6 RZ7 RZ8 RZ9
  RBA1 RBA2 RBA3 RBA4 RBA5 RBA6 RBA7 RBA8 RBA9 RBA10
  RBB1 RBB2 RBB3 RBB4 RBB5 RBB6 RBB7 RBB8 RBB9 RBB10
  RBC1 RBC2 RBC3 RBC4 RBC5 RBC6 RBC7 RBC8 RBC9 RBC10
  RYA1 RYA2 RYA3 RYA4 RYA5 RYA6 RYA7 RYA8 RYA9 RYA10
  RYB1 RYB2 RYB3 RYB4 RYB5 RYB6 RYB7 RYB8 RYB9 RYB10
  RYC1 RYC2 RYC3 RYC4 RYC5 RYC6 RYC7 RYC8 RYC9 RYC10
  RSA1 RSA2 RSA3 RSA4 RSA5 RSA6 RSA7 RSA8 RSA9 RSA10
  RSB1 RSB2 RSB3 RSB4 RSB5 RSB6 RSB7 RSB8 RSB9 RSB10
  RSC1 RSC2 RSC3 RSC4 RSC5 RSC6 RSC7 RSC8 RSC9 RSC10
  ~MR MFTA MR MFTB MR MFTC MR MFMA MR MFMB MR MFMC MR ~MR
  |
  CREG CF CCA CCA CCB CCB CCC CCC
}
preset {
  RTOP RBOT MCUT MHOLD MHOLDB MHOLDC
}
}

# Nets whose wiring capacitance is kept smallest: the attenuator taps,
# OTA1's loads, tails and limiter mirror, which run at a few uA, OTA2's
# mirror nodes, and the op-amp's Miller node
array set quiet {
  miller_opamp {X1}
  gain_ota     {GA GB DA DB PB}
  loop_ota     {GA GB GC GD DA DB DC DD CS CL NX NY}
}

array set ports {
  miller_opamp {VDD VSS INP INN OUT IBIAS EN}
  gain_ota     {VDD VSS INP INN OUT ITAIL EN}
  loop_ota     {VDD VSS INP INN OUTP OUTN OUTX ITAIL EN}
  mos_resistor {A B VC VSS}
  preset       {VCM VR PRESET V1A V1B V1C VSS}
  amp_control  {VDD VSS VCM PHA PHB PHC IBIAS EN PRESET IKA IKB IKC}
}

# Section: leaf instances bottom to top, each with its port nets
set section_ports {VDD VSS VCM VR IN OUT PH VC IB1 IB2 IBOA EN}
set section_nets [concat $section_ports V2]
set section_leaves {
  mos_resistor {V2 VR VC VSS}
  miller_opamp {VDD VSS IN V2 PH IBOA EN}
  loop_ota     {VDD VSS PH VCM V2 OUT VDD IB1 EN}
  gain_ota     {VDD VSS VR IN IN IB2 EN}
}

# Core: the ring A -> C -> B -> A, bottom to top, and the preset below
set core_ports {VDD VSS VCM VR VC IB1A IB1B IB1C IB2A IB2B IB2C IBOAA IBOAB IBOAC
                EN PRESET PHA PHB PHC IAMP SENSEA SENSEB SENSEC}
set core_nets [concat $core_ports V1A V1B V1C]
set core_sections {
  Xa {VDD VSS VCM VR V1A V1C PHA VC IB1A IB2A IBOAA EN}
  Xc {VDD VSS VCM VR V1C V1B PHC VC IB1C IB2C IBOAC EN}
  Xb {VDD VSS VCM VR V1B V1A PHB VC IB1B IB2B IBOAB EN}
}
# leaves of the core level, bottom to top, each with its port nets. The
# preset sits right below the sections, so that the V1 trunks stay short.
set core_leaves {
  amp_control {VDD VSS VCM SENSEA SENSEB SENSEC IAMP EN PRESET IB2A IB2B IB2C}
  preset      {VCM VR PRESET V1A V1B V1C VSS}
}

# Drawing rules, um
set track_pitch 0.9
set track_width 0.4
set trunk_pitch 1.6
set bus_pitch 3.2
set device_gap 0.5
set group_gap 2.0


# Geometry helpers

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    # keeps a trunk with a single via above the minimum metal area
    if {$y2 - $y1 < 1.0} { set y2 [expr {$y1 + 1.0}] }
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Metals first, then the cut, so that the contact survives. The longer side
# of each metal pad gives the end enclosure that the rules ask for.
proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.28 0.37
    pad metal3 $x $y 0.4 0.4
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.4 0.4
    pad metal4 $x $y 0.4 0.4
    pad via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    pad metal4 $x $y 1.18 1.18
    pad metal5 $x $y 1.6 1.6
    pad via4 $x $y 1.18 1.18
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}


# Device generators

set models {
    n    sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    p    sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    res  sky130_fd_pr__res_high_po_0p35
    mim  sky130_fd_pr__cap_mim_m3_1
}

# Places a generated device with the lower left of its fixed box at (x, y)
# and returns that box in um.
proc place {instance kind x y params} {
    global models
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::[dict get $models $kind] $instance {*}$params
    set def [instance list celldef $instance]
    set fixed {}
    foreach v [cellname property $def FIXED_BBOX] { lappend fixed [expr {$v / 200.0}] }
    select cell $instance
    set real {}
    foreach v [select bbox] { lappend real [expr {$v / 200.0}] }
    select clear
    return [list $fixed $real]
}


# Leaf cells
#
# Devices sit in rows, each above its own channel of horizontal metal3
# tracks, one per net. Each terminal drops a vertical metal2 (metal4 for a
# MIM) stub to the track of its net, so stubs never cross each other.
# Resistor ends that only meet their neighbour are joined by a metal1 strap
# instead. A net used in several rows joins their channels on a metal4 riser.

proc expand_table {cell} {
    global table
    set devices [dict create]
    set tokens $table($cell)
    set i 0
    while {$i < [llength $tokens]} {
        set name [lindex $tokens $i]
        set kind [lindex $tokens [expr {$i + 1}]]
        switch $kind {
            res {
                lassign [lrange $tokens [expr {$i + 2}] [expr {$i + 4}]] length a b
                dict set devices $name [dict create kind res l $length nets [list $a $b]]
                incr i 5
            }
            mim {
                lassign [lrange $tokens [expr {$i + 2}] [expr {$i + 5}]] w l top bottom
                dict set devices $name [dict create kind mim w $w l $l nets [list $top $bottom]]
                incr i 6
            }
            chain {
                lassign [lrange $tokens [expr {$i + 2}] [expr {$i + 3}]] length spec
                set unit 0
                set from [lindex $spec 0]
                foreach {count to} [lrange $spec 1 end] {
                    for {set k 1} {$k <= $count} {incr k} {
                        incr unit
                        set next [expr {$k == $count ? $to : "${name}N$unit"}]
                        dict set devices $name$unit [dict create kind res l $length nets [list $from $next]]
                        set from $next
                    }
                }
                incr i 4
            }
            default {
                lassign [lrange $tokens [expr {$i + 2}] [expr {$i + 8}]] w l nf d g s b
                dict set devices $name [dict create kind $kind w $w l $l nf $nf nets [list $d $g $s $b]]
                incr i 9
            }
        }
    }
    return $devices
}

proc draw_leaf {cell} {
    global order quiet ports track_pitch track_width device_gap group_gap leaf_tracks leaf_size
    set devices [expand_table $cell]

    # units in placement order, a | starting a new row above the last
    set sequence [string map {\n " "} $order($cell)]
    set named {}
    foreach token $sequence { lappend named [string trimleft $token ~] }
    foreach kind {p plvt n nlvt res mim} {
        set group [expr {$kind in {p plvt} ? "p" : $kind in {n nlvt} ? "n" : $kind}]
        set rest {}
        dict for {name device} $devices {
            if {[dict get $device kind] eq $kind && $name ni $named} { lappend rest $name }
        }
        set at [lsearch $sequence "@$group"]
        if {$at >= 0} {
            set sequence [linsert $sequence $at {*}$rest]
        } else {
            lappend sequence {*}$rest
        }
    }
    set sequence [lsearch -all -inline -not -glob $sequence @*]
    set mentions [dict create]
    set rows {{}}
    foreach token $sequence {
        if {$token eq "|"} { lappend rows {}; continue }
        lset rows end [concat [lindex $rows end] [list $token]]
        if {[string index $token 0] ne "~"} { dict incr mentions $token }
    }

    load $cell
    set terminals {}
    set nwell [dict create]
    set well 0
    set resistor_ends {}
    set mim_boxes {}
    set unit 0
    set width 0.0
    set row_base {}
    set row_top 0.0

    set uses [dict create]
    dict for {name device} $devices {
        foreach net [dict get $device nets] {
            dict lappend uses $net [dict get $device kind]
        }
    }
    set strapped [dict create]
    dict for {net kinds} $uses {
        if {$kinds eq "res res" && $net ni $ports($cell)} { dict set strapped $net 1 }
    }

    # pass 1: the rows, the lowest with y = 0 at the bottom of its devices
    set row 0
    foreach tokens $rows {
        # a row above the first leaves room for a channel as deep as one
        # level per net, since its tracks are laid out only after all rows
        if {$row == 0} {
            set yb 0.0
        } else {
            set row_nets {VSS}
            foreach token $tokens {
                set device [dict get $devices [string trimleft $token ~]]
                if {[string index $token 0] eq "~"} {
                    lappend row_nets [lindex [dict get $device nets] end]
                } else {
                    lappend row_nets {*}[dict get $device nets]
                }
            }
            # a net between two resistor units only gets a strap in the row
            set levels 1
            foreach net [lsort -unique $row_nets] {
                if {[dict exists $strapped $net]} continue
                incr levels
            }
            if {[info exists quiet($cell)]} {
                foreach net $quiet($cell) { if {$net in $row_nets} { incr levels 2 } }
            }
            set yb [expr {$row_top + 3.1 + ($levels - 1) * $track_pitch}]
        }
        lappend row_base $yb
        set x 2.0
        set previous ""
        set well_bulk ""
        set chain_last {}
        set first_resistor 1
        set last_length 0
        foreach token $tokens {
            set dummy [expr {[string index $token 0] eq "~"}]
            set name [string trimleft $token ~]
            set device [dict get $devices $name]
            set kind [dict get $device kind]
            set group [expr {$kind in {p plvt} ? "p" : $kind in {n nlvt} ? "n" : $kind}]
            if {$previous ne "" && $previous ne $group} {
                set x [expr {$x + $group_gap}]
            }
            # a p device whose body is not the last one's starts its own n-well
            if {$group eq "p"} {
                set bulk [lindex [dict get $device nets] 3]
                if {$previous ne "p"} {
                    incr well
                } elseif {$bulk ne $well_bulk} {
                    set x [expr {$x + 1.4}]
                    incr well
                }
                set well_bulk $bulk
            }
            set previous $group
            incr unit
            set instance "u$unit"

            switch $kind {
                res {
                    # a unit of another length gets its own guard ring
                    set length [dict get $device l]
                    if {!$first_resistor && $length != $last_length} {
                        set x [expr {$x + 1.0}]
                        set first_resistor 1
                        set chain_last {}
                    }
                    set last_length $length
                    set params [list l $length]
                    if {$first_resistor} { lappend params viagb 100 }
                    lassign [place $instance res $x $yb $params] fixed real
                    lassign $fixed fx1 fy1 fx2 fy2
                    set cx [expr {$x - $fx1}]
                    set cy [expr {$yb - $fy1}]
                    set end [expr {$fy2 - 1.645}]
                    lassign [dict get $device nets] a b
                    if {$dummy} { set a VSS; set b VSS }
                    # keep the net shared with the last unit at the same end
                    if {[llength $chain_last] > 0} {
                        lassign $chain_last lasttop lastbottom
                        if {$a eq $lasttop || $b eq $lastbottom} {
                            set top $a; set bottom $b
                        } else {
                            set top $b; set bottom $a
                        }
                    } else {
                        set top $a; set bottom $b
                    }
                    lappend resistor_ends [list $cx $top $bottom [expr {$cy + $end}] [expr {$cy - $end}] $row]
                    set chain_last [list $top $bottom]
                    if {$first_resistor} {
                        lappend terminals [list VSS [expr {$x}] $yb m1 $row]
                        set first_resistor 0
                    }
                    set x [expr {$x + ($fx2 - $fx1)}]
                }
                mim {
                    # a cap above the generator's 30 um is split into units of the
                    # same total area, as few and as long as allowed, because the
                    # extraction adds fringe capacitance along every unit's edge
                    set count [dict get $mentions $name]
                    set w [expr {min(30.0, double([dict get $device w]))}]
                    set l [expr {[dict get $device w] * [dict get $device l] / $count / $w}]
                    lassign [place $instance mim $x $yb [list w $w l $l]] fixed real
                    lassign $fixed fx1 fy1 fx2 fy2
                    set cx [expr {$x - $fx1}]
                    set cy [expr {$yb - $fy1}]
                    lassign [dict get $device nets] top bottom
                    lappend terminals [list $top [expr {($x + $x + $fx2 - $fx1) / 2.0}] $cy m4 $row]
                    lappend terminals [list $bottom [expr {$cx + $w / 2.0 + 0.67}] $cy m4 $row]
                    lappend mim_boxes [list $row {*}[lrange $real 0 3]]
                    set x [expr {[lindex $real 2] + 1.5}]
                }
                default {
                    set count [dict get $mentions $name]
                    set nf [expr {[dict get $device nf] / $count}]
                    set w [expr {double([dict get $device w]) / [dict get $device nf]}]
                    set l [dict get $device l]
                    lassign [place $instance $kind $x $yb [list w $w l $l nf $nf topc 0 viagb 100]] fixed real
                    lassign $fixed fx1 fy1 fx2 fy2
                    set cx [expr {$x - $fx1}]
                    # with no top contact the diffusion sits above the cell's centre,
                    # at a fixed distance from the guard ring below it
                    set gate_gap [expr {$kind in {p plvt} ? 0.32 : 0.275}]
                    lassign [dict get $device nets] d g s b
                    if {$dummy} { set d $b; set g $b; set s $b }
                    set pitch [expr {$l + 0.29}]
                    set first [expr {$cx - $nf * $pitch / 2.0}]
                    set last [expr {$first + $nf * $pitch}]
                    # source and drain vias at the channel end of their stripes, so
                    # that the stubs beside each other stay short
                    set stripe_y [expr {$yb + 0.51 + $gate_gap + 0.16}]
                    for {set k 0} {$k <= $nf} {incr k} {
                        lappend terminals [list [expr {$k % 2 ? $d : $s}] [expr {$first + $k * $pitch}] $stripe_y m1 $row]
                    }
                    # gate pads on the channel side, strapped to a via beside the last stripe
                    set gate_y [expr {$yb + 0.51}]
                    hwire metal1 $gate_y [expr {$first + $pitch / 2.0}] [expr {$last + 0.45}] 0.23
                    lappend terminals [list $g [expr {$last + 0.45}] $gate_y m1 $row]
                    lappend terminals [list $b [expr {$first - 0.42}] $yb m1 $row]
                    if {$kind in {p plvt}} {
                        dict lappend nwell $well {*}[lrange $real 0 3]
                    }
                    set x [expr {$x + ($fx2 - $fx1) + $device_gap}]
                }
            }
            set row_top [expr {max($row_top, [lindex $real 3])}]
        }
        set width [expr {max($width, $x + 2.0)}]
        incr row
    }
    set row_count $row

    # one n-well over each run of p devices on the same body
    dict for {index boxes} $nwell {
        set xs {}; set ys {}
        foreach {x1 y1 x2 y2} $boxes { lappend xs $x1 $x2; lappend ys $y1 $y2 }
        rect nwell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                   [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    }

    # resistor ends shared by neighbours only get a metal1 strap
    set uses [dict create]
    foreach t $terminals { dict lappend uses [lindex $t 0] other }
    foreach r $resistor_ends {
        lassign $r cx top bottom ytop ybottom
        dict lappend uses $top [list top $cx $ytop]
        dict lappend uses $bottom [list bottom $cx $ybottom]
    }
    set local {}
    dict for {net list} $uses {
        if {[llength $list] != 2 || "other" in $list || $net in $ports($cell)} continue
        lassign $list e1 e2
        if {[lindex $e1 0] ne [lindex $e2 0]} continue
        if {abs([lindex $e1 1] - [lindex $e2 1]) > 1.6} continue
        if {abs([lindex $e1 2] - [lindex $e2 2]) > 0.01} continue
        hwire metal1 [lindex $e1 2] [lindex $e1 1] [lindex $e2 1] 0.3
        lappend local $net
    }
    foreach r $resistor_ends {
        lassign $r cx top bottom ytop ybottom row
        if {$bottom ni $local} { lappend terminals [list $bottom $cx $ybottom m1 $row] }
        if {$top ni $local} {
            # the top end steps aside into the gap so that its stub passes the body
            hwire metal1 $ytop $cx [expr {$cx + 0.74}] 0.26
            lappend terminals [list $top [expr {$cx + 0.74}] $ytop m1 $row]
        }
    }

    # rows of each net; a port is labelled in the lowest of them
    set net_rows [dict create]
    foreach t $terminals {
        lassign $t net tx ty type row
        if {![dict exists $net_rows $net] || $row ni [dict get $net_rows $net]} {
            dict lappend net_rows $net $row
        }
    }
    foreach net $ports($cell) {
        if {![dict exists $net_rows $net]} { dict set net_rows $net 0 }
    }

    # A net in more than one row climbs between their channels on a metal4
    # riser, placed by its leftmost terminal in its highest row and moved
    # aside from other risers and from the MIMs and their metal4 stubs.
    set risers [dict create]
    set placed {}
    set mim_stubs {}
    foreach t $terminals {
        if {[lindex $t 3] eq "m4"} { lappend mim_stubs [list [lindex $t 4] [lindex $t 1]] }
    }
    dict for {net list} $net_rows {
        if {[llength $list] < 2} continue
        set low [tcl::mathfunc::min {*}$list]
        set high [tcl::mathfunc::max {*}$list]
        set want 1e9
        foreach t $terminals {
            if {[lindex $t 0] eq $net && [lindex $t 4] == $high} { set want [expr {min($want, [lindex $t 1])}] }
        }
        for {set k 0} {$k < 4000} {incr k} {
            set rx [expr {$want + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 1.0}]
            if {$rx < 2.0 || $rx > $width - 1.0} continue
            set clear 1
            foreach p $placed {
                lassign $p px plow phigh
                if {abs($px - $rx) < 1.0 && $plow <= $high && $low <= $phigh} { set clear 0; break }
            }
            foreach m $mim_stubs {
                lassign $m mrow mx
                if {$clear && abs($mx - $rx) < 1.0 && $mrow >= $low && $mrow <= $high} { set clear 0 }
            }
            foreach b $mim_boxes {
                lassign $b mrow x1 y1 x2 y2
                if {$clear && $mrow >= $low && $mrow < $high && $rx > $x1 - 1.0 && $rx < $x2 + 1.0} { set clear 0 }
            }
            if {$clear} break
        }
        if {!$clear} { error "no room for the riser of $net in $cell" }
        lappend placed [list $rx $low $high]
        dict set risers $net $rx
    }

    # channel tracks below each row, each as long as its stubs need. Nets
    # are taken from the left and share a level where they do not overlap,
    # which keeps the channel and the coupling between tracks small.
    set quiet_nets [expr {[info exists quiet($cell)] ? $quiet($cell) : {}}]
    set bottom_y 0.0
    for {set row 0} {$row < $row_count} {incr row} {
        set yb [lindex $row_base $row]
        set span [dict create]
        foreach net $ports($cell) {
            if {[lindex [lsort -integer [dict get $net_rows $net]] 0] == $row} { dict set span $net [list 0.2 0.6] }
        }
        foreach t $terminals {
            lassign $t net tx ty type trow
            if {$trow != $row} continue
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] x1 x2
                dict set span $net [list [expr {min($x1, $tx)}] [expr {max($x2, $tx)}]]
            } else {
                dict set span $net [list $tx $tx]
            }
        }
        dict for {net rx} $risers {
            if {![dict exists $span $net]} continue
            lassign [dict get $span $net] x1 x2
            dict set span $net [list [expr {min($x1, $rx)}] [expr {max($x2, $rx)}]]
        }
        # a net with one stub in this row still gets the metal3 minimum area
        dict for {net range} $span {
            lassign $range x1 x2
            if {$x2 - $x1 < 0.6} { dict set span $net [list $x1 [expr {$x1 + 0.6}]] }
        }
        # Quiet nets come first, nearest the row, with an empty level between
        # them, because their capacitance to ground sets a divider ratio.
        set nets [lsort -real -index 1 [lmap {net range} $span {list $net [lindex $range 0]}]]
        set ends {}
        set step 2
        set first_normal 0
        foreach pass {quiet normal} {
            foreach item $nets {
                set net [lindex $item 0]
                if {($net in $quiet_nets) != ($pass eq "quiet")} continue
                lassign [dict get $span $net] x1 x2
                set level [expr {$pass eq "quiet" ? 0 : $first_normal}]
                while {$level < [llength $ends] && [lindex $ends $level] > $x1 - 1.0} { incr level $step }
                while {$level >= [llength $ends]} { lappend ends -1e6 }
                lset ends $level $x2
                set ty [expr {$yb - 1.9 - $level * $track_pitch}]
                dict set trackY $net,$row $ty
                hwire metal3 $ty $x1 $x2 $track_width
            }
            set first_normal [expr {[llength $ends] + ([llength $ends] > 0 ? 1 : 0)}]
            set step 1
        }
        if {$row == 0} { set bottom_y [expr {$yb - 1.9 - ([llength $ends] - 1) * $track_pitch - 1.0}] }
    }

    # stubs
    foreach t $terminals {
        lassign $t net tx ty type row
        set track [dict get $trackY $net,$row]
        if {$type eq "m1"} {
            via1 $tx $ty
            vwire metal2 $tx $ty $track 0.2
            via2 $tx $track
        } else {
            vwire metal4 $tx $ty $track 0.4
            via3 $tx $track
        }
    }

    # risers
    dict for {net rx} $risers {
        set ys {}
        foreach row [dict get $net_rows $net] {
            set ty [dict get $trackY $net,$row]
            via3 $rx $ty
            lappend ys $ty
        }
        vwire metal4 $rx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }

    # port labels at the left end of their tracks
    set index 1
    foreach net $ports($cell) {
        set home [lindex [lsort -integer [dict get $net_rows $net]] 0]
        set ty [dict get $trackY $net,$home]
        port_label $net metal3 0.2 [expr {$ty - 0.2}] 0.6 [expr {$ty + 0.2}] $index
        set leaf_tracks($cell,$net) [expr {$ty - $bottom_y}]
        incr index
    }

    # record the size relative to the lower left of the cell
    select top cell
    set bbox [select bbox]
    select clear
    set height [expr {[lindex $bbox 3] / 200.0 - $bottom_y}]
    set leaf_size($cell) [list $width $height $bottom_y]
}


# Hierarchy levels: cells stacked upward at the right of a column of
# vertical metal4 trunks, one per net. Horizontal pieces reach the trunks
# on metal3 from leaf tracks and on metal5 from section ports.

proc trunk_x {index} {
    global trunk_pitch
    return [expr {3.0 + $index * $trunk_pitch}]
}

proc draw_section {} {
    global section_leaves section_nets section_ports leaf_tracks leaf_size trunk_pitch bus_pitch section_info
    load section
    set left [expr {[trunk_x [llength $section_nets]] + 1.0}]
    set y 0.0
    set reach [dict create]
    set width 0.0
    foreach {leaf nets} $section_leaves {
        lassign $leaf_size($leaf) w h bottom
        getcell $leaf child 0 [um $bottom] parent [um $left] [um $y]
        foreach port $::ports($leaf) net $nets {
            set ty [expr {$y + $leaf_tracks($leaf,$port)}]
            set tx [trunk_x [lsearch $section_nets $net]]
            hwire metal3 $ty $tx $left 0.4
            via3 $tx $ty
            dict lappend reach $net $ty
        }
        set y [expr {$y + $h + 2.0}]
        set width [expr {max($width, $left + $w)}]
    }
    set index 1
    foreach net $section_ports {
        set py [expr {2.0 + ($index - 1) * $bus_pitch}]
        set tx [trunk_x [lsearch $section_nets $net]]
        hwire metal5 $py 0.8 $tx 1.6
        via4 $tx $py
        dict lappend reach $net $py
        port_label $net metal5 0.0 [expr {$py - 0.8}] 1.6 [expr {$py + 0.8}] $index
        incr index
    }
    dict for {net ys} $reach {
        vwire metal4 [trunk_x [lsearch $section_nets $net]] \
            [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }
    set section_info [list $width $y]
}

proc draw_core {} {
    global core_sections core_nets core_ports section_ports core_leaves leaf_tracks leaf_size bus_pitch section_info
    load core
    set left [expr {[trunk_x [llength $core_nets]] + 1.0}]
    set reach [dict create]

    # the leaves of the core level at the bottom, then the sections
    set y 0.0
    foreach {leaf nets} $core_leaves {
        lassign $leaf_size($leaf) w h bottom
        getcell $leaf child 0 [um $bottom] parent [um $left] [um $y]
        foreach port $::ports($leaf) net $nets {
            set ty [expr {$y + $leaf_tracks($leaf,$port)}]
            set tx [trunk_x [lsearch $core_nets $net]]
            hwire metal3 $ty $tx $left 0.4
            via3 $tx $ty
            dict lappend reach $net $ty
        }
        set y [expr {$y + $h + 3.0}]
    }
    lassign $section_info section_width section_height
    foreach {instance nets} $core_sections {
        getcell section child 0 0 parent [um $left] [um $y]
        foreach port $section_ports net $nets {
            set py [expr {$y + 2.0 + [lsearch $section_ports $port] * $bus_pitch}]
            set tx [trunk_x [lsearch $core_nets $net]]
            hwire metal5 $py $tx $left 1.6
            via4 $tx $py
            dict lappend reach $net $py
        }
        set y [expr {$y + $section_height + 3.0}]
    }
    dict for {net ys} $reach {
        vwire metal4 [trunk_x [lsearch $core_nets $net]] \
            [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }

    # ports on the trunks, below their lowest via
    set index 1
    foreach net $core_ports {
        set tx [trunk_x [lsearch $core_nets $net]]
        set ty [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 2.0}]
        vwire metal4 $tx $ty [expr {$ty + 2.0}] 0.4
        port_label $net metal4 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}] $index
        incr index
    }
}


# Build

set out build/layout
file mkdir $out
foreach f [glob -nocomplain $out/*.mag $out/*.gds] { file delete $f }
cd $out
snap internal

foreach cell {mos_resistor miller_opamp loop_ota gain_ota} {
    draw_leaf $cell
}
foreach {cell nets} $core_leaves {
    draw_leaf $cell
}
draw_section
draw_core

load core
select top cell
writeall force
gds write core.gds
quit -noprompt
