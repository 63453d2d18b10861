# GEOMETRY
set cell bunstim_comparator
set gds_path build/layout/$cell.gds

set pin_reach 0.45            ;# source and drain stubs sit this far outside the guard ring
set footprint_margin 0.90     ;# ring to footprint edge, so two stubs meet 0.9 apart
set track_width 0.40          ;# metal3 tracks in the channel above the row
set track_pitch 0.80
set channel_gap 1.50          ;# tallest device to the first track

proc um {value} {
  return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# DEVICES
# Left to right in one row. A transistor lists the nets on its left strip, gate, right
# strip and guard ring, a resistor half its bottom-left end, top-right end and ring, a
# capacitor its top plate and bottom plate.
set devices {
  MENB_P   pfet_01v8     {w 1 l 0.15}   {ENB EN VDDM VDDM}
  MENB_N   nfet_01v8     {w 0.5 l 0.15} {ENB EN VSS VSS}
  MEN_IB   nfet_01v8     {w 1 l 0.15}   {BP EN IB VSS}
  MOFF_BP  pfet_01v8     {w 0.5 l 0.15} {BP EN VDDM VDDM}
  MOFF_NB  nfet_01v8     {w 0.5 l 0.15} {NB ENB VSS VSS}
  MBD0     pfet_01v8     {w 2 l 2}      {BP BP VDDM VDDM}
  MBD1     pfet_01v8     {w 2 l 2}      {BP BP VDDM VDDM}
  MBD2     pfet_01v8     {w 2 l 2}      {BP BP VDDM VDDM}
  MBD3     pfet_01v8     {w 2 l 2}      {BP BP VDDM VDDM}
  MBM      pfet_01v8     {w 2 l 2}      {NB BP VDDM VDDM}
  MNB      nfet_01v8     {w 2 l 2}      {NB NB VSS VSS}
  MT0      nfet_01v8     {w 2 l 2}      {TAIL NB VSS VSS}
  MT1      nfet_01v8     {w 2 l 2}      {TAIL NB VSS VSS}
  MSTP1    pfet_01v8     {w 2 l 0.15}   {NST MEAS VDDM VDDM}
  MSTP2    pfet_01v8     {w 2 l 0.15}   {STORE ENB NST VDDM}
  MSTN1    nfet_01v8     {w 0.5 l 0.15} {STORE MEAS VSS VSS}
  MSTN2    nfet_01v8     {w 0.5 l 0.15} {STORE ENB VSS VSS}
  MZT      nfet_01v8_lvt {w 1 l 0.15}   {INP STORE MID VSS}
  CDUM0    cap_mim_m3_1  {w 22 l 22}    {VSS VSS}
  CSP      cap_mim_m3_1  {w 22 l 22}    {XP INP}
  MZP      nfet_01v8_lvt {w 1 l 0.15}   {XP STORE MID VSS}
  M1A      nfet_01v8_lvt {w 8 l 2}      {TAIL XP PA VSS}
  M2A      nfet_01v8_lvt {w 8 l 2}      {PB XN TAIL VSS}
  M2B      nfet_01v8_lvt {w 8 l 2}      {TAIL XN PB VSS}
  M1B      nfet_01v8_lvt {w 8 l 2}      {PA XP TAIL VSS}
  M1C      nfet_01v8_lvt {w 8 l 2}      {TAIL XP PA VSS}
  M2C      nfet_01v8_lvt {w 8 l 2}      {PB XN TAIL VSS}
  M2D      nfet_01v8_lvt {w 8 l 2}      {TAIL XN PB VSS}
  M1D      nfet_01v8_lvt {w 8 l 2}      {PA XP TAIL VSS}
  MZN      nfet_01v8_lvt {w 1 l 0.15}   {MID STORE XN VSS}
  CSN      cap_mim_m3_1  {w 22 l 22}    {XN INN}
  CDUM1    cap_mim_m3_1  {w 22 l 22}    {VSS VSS}
  RLA0     res_high_po_0p69 {w 0.69 l 52 nx 5 snake 1} {VDDM RLA_MID VSS}
  RLB0     res_high_po_0p69 {w 0.69 l 52 nx 5 snake 1} {VDDM RLB_MID VSS}
  RLB1     res_high_po_0p69 {w 0.69 l 52 nx 5 snake 1} {RLB_MID PB VSS}
  RLA1     res_high_po_0p69 {w 0.69 l 52 nx 5 snake 1} {RLA_MID PA VSS}
  MRXA     pfet_01v8     {w 0.5 l 0.15} {XA CLK VDDM VDDM}
  MRA      pfet_01v8     {w 0.5 l 0.15} {LA CLK VDDM VDDM}
  MPA      pfet_01v8     {w 1 l 0.3}    {LA LB VDDM VDDM}
  MNA      nfet_01v8     {w 1 l 0.3}    {LA LB XA VSS}
  MA       nfet_01v8     {w 4 l 0.5}    {XA PA SRC VSS}
  MCT      nfet_01v8     {w 0.5 l 1}    {SRC CLK VSS VSS}
  MB       nfet_01v8     {w 4 l 0.5}    {SRC PB XB VSS}
  MNB_X    nfet_01v8     {w 1 l 0.3}    {XB LA LB VSS}
  MPB      pfet_01v8     {w 1 l 0.3}    {VDDM LA LB VDDM}
  MRB      pfet_01v8     {w 0.5 l 0.15} {VDDM CLK LB VDDM}
  MRXB     pfet_01v8     {w 0.5 l 0.15} {VDDM CLK XB VDDM}
  MQN2     nfet_01v8     {w 1 l 0.15}   {VSS QB QS VSS}
  MQN1     nfet_01v8     {w 1 l 0.15}   {QS LB Q VSS}
  MQP1     pfet_01v8     {w 1 l 0.15}   {VDDM LB Q VDDM}
  MQP2     pfet_01v8     {w 1 l 0.15}   {VDDM QB Q VDDM}
  MQBP2    pfet_01v8     {w 1 l 0.15}   {QB Q VDDM VDDM}
  MQBP1    pfet_01v8     {w 1 l 0.15}   {QB LA VDDM VDDM}
  MQBN1    nfet_01v8     {w 1 l 0.15}   {QB LA QBS VSS}
  MQBN2    nfet_01v8     {w 1 l 0.15}   {QBS Q VSS VSS}
  MOP      pfet_01v8     {w 2 l 0.15}   {OUT QB VDDM VDDM}
  MON      nfet_01v8     {w 1 l 0.15}   {OUT QB VSS VSS}
}

# The store section is mirrored about the middle of the input pair, and the latch and
# the SR latch about their own middles, so each node of a differential pair meets mirror
# images of its twin's neighbours. In the input pair every drain faces the other side's
# drain. A mirrored transistor has its ring pin on the right.
set mirrored {M2A M1B M2C M1D MZN CSN CDUM1 MB MNB_X MPB MRB MRXB MQBP2 MQBP1 MQBN1 MQBN2}
set spacers {MRXA 3.0 MQN2 3.0 MOP 3.0}   ;# extra room, so the sections' edge stubs meet no signal

# Tracks from the row upward. Each differential pair runs between two supply tracks.
# A supply stub rises to its main track, the last of its net, and takes a via at every
# track of its net on the way. XP and XN run last, between two VSS tracks, so that no
# other net's stub passes under them.
set tracks {
  EN ENB IB BP NB MEAS NST STORE INP INN RLA_MID RLB_MID SRC CLK QS QBS OUT
  VSS_A PA PB VDDM_A XA XB VSS_B LA LB VDDM_B Q QB VSS_C TAIL MID VDDM VSS XP XN VSS_SHIELD
}
set supply_tracks {VSS {VSS_A VSS_B VSS_C} VDDM {VDDM_A VDDM_B}}
set ports {VDDM VSS INP INN MID CLK EN MEAS IB OUT}

# PLACEMENT
file mkdir [file dirname $gds_path]
load $cell
snap internal

set stubs {}                 ;# metal2: x, bottom, net
set plate_stubs {}           ;# metal4: x, bottom, width, net
set cuts {}                  ;# contacts painted last: layer x1 y1 x2 y2

proc cut {layer x y half} {
  global cuts
  lappend cuts [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Metal1 pad with via1 at (x, y) and a metal2 stub from there up to the net's track.
proc pin_up {net x y} {
  global stubs
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
  cut via1 $x $y 0.13
  lappend stubs [list $x [expr {$y - 0.17}] $net]
}

# A guard ring or resistor end is locali: mcon under the via1 pad.
proc pin_li_up {net x y} {
  cut mcon $x $y 0.085
  pin_up $net $x $y
}

proc bbox_of {name} {
  select cell $name
  set values [box values]
  return [lmap value $values {expr {$value * 0.005}}]
}

set x_next 0.0
set row_top 0.0
foreach {name device parameters nets} $devices {
  box 0um 0um 0um 0um
  if {[string match cap* $device]} {
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
  } else {
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters guard 1
  }
  lassign [bbox_of $name] bx1 by1 bx2 by2
  set half_x [expr {($bx2 - $bx1) / 2.0}]
  set half_y [expr {($by2 - $by1) / 2.0}]

  if {[string match *fet* $device]} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set ring_x [expr {$l / 2.0 + 0.80}]
  } elseif {[string match res* $device]} {
    set ring_x 3.335
  } else {
    set ring_x $half_x
  }

  if {[dict exists $spacers $name]} {
    set x_next [expr {$x_next + [dict get $spacers $name]}]
  }

  # ring's left edge on the footprint
  set left [expr {$x_next + $footprint_margin - ($half_x - $ring_x)}]
  select cell $name
  if {$name in $mirrored} {
    sideways
  }
  move to [um $left] 0um
  set cx [expr {$left + $half_x}]
  set cy $half_y
  set row_top [expr {max($row_top, 2.0 * $half_y)}]
  set x_next [expr {$cx + $ring_x + $footprint_margin}]
  set center($name) [list $cx $cy]

  if {[string match *fet* $device]} {
    lassign $nets left_net gate_net right_net body_net
    if {[string match pfet* $device]} {
      set ring_y [expr {$w / 2.0 + 0.915}]
      set gate_top [expr {$w / 2.0 + 0.435}]
    } else {
      set ring_y [expr {$w / 2.0 + 0.87}]
      set gate_top [expr {$w / 2.0 + 0.39}]
    }
    set strip_x [expr {$l / 2.0 + 0.145}]
    set stub_x [expr {$ring_x + $pin_reach}]

    # source and drain strips out across the ring at mid height
    rect metal1 [expr {$cx - $stub_x - 0.13}] [expr {$cy - 0.115}] [expr {$cx - $strip_x + 0.115}] [expr {$cy + 0.115}]
    pin_up $left_net [expr {$cx - $stub_x}] $cy
    rect metal1 [expr {$cx + $strip_x - 0.115}] [expr {$cy - 0.115}] [expr {$cx + $stub_x + 0.13}] [expr {$cy + 0.115}]
    pin_up $right_net [expr {$cx + $stub_x}] $cy

    # gate from its top contact over the ring
    set gate_y [expr {$cy + $ring_y + 0.45}]
    rect metal1 [expr {$cx - 0.13}] [expr {$cy + $gate_top - 0.23}] [expr {$cx + 0.13}] $gate_y
    pin_up $gate_net $cx $gate_y

    # The unused bottom gate contact of a short device is under the metal1 minimum area.
    set gate_half [expr {max(0.145, $l / 2.0 - 0.02)}]
    rect metal1 [expr {$cx - $gate_half}] [expr {$cy - $gate_top - 0.10}] [expr {$cx + $gate_half}] [expr {$cy - $gate_top + 0.23}]

    # ring at its top corner
    set side [expr {$name in $mirrored ? 1 : -1}]
    pin_li_up $body_net [expr {$cx + $side * ($ring_x - 0.085)}] [expr {$cy + $ring_y - 0.085}]
  } elseif {[string match res* $device]} {
    lassign $nets end_a end_b body_net
    foreach {net dx dy} [list $end_a -2.34 -27.60 $end_b 2.34 27.60] {
      pin_li_up $net [expr {$cx + $dx}] [expr {$cy + $dy}]
    }
    pin_li_up $body_net [expr {$cx - $ring_x + 0.085}] [expr {$cy + 29.33 - 0.085}]
  } else {
    # top plate from its metal4, bottom plate from the generator's metal4 strip on the right
    lassign $nets top_net bottom_net
    set side [expr {$name in $mirrored ? -1 : 1}]
    lappend plate_stubs [list [expr {$cx - $side * 6.0}] [expr {$cy + 10.0}] 0.60 $top_net]
    lappend plate_stubs [list [expr {$cx + $side * 11.67}] [expr {$cy + 10.5}] 0.48 $bottom_net]
  }
}
set row_right $x_next

# CHANNEL
set track_y0 [expr {$row_top + $channel_gap}]
set index 0
foreach net $tracks {
  set track_y($net) [expr {$track_y0 + $index * $track_pitch}]
  set span_low($net) ""
  set span_high($net) ""
  incr index
}

proc widen {net x} {
  global span_low span_high
  if {$span_low($net) eq "" || $x < $span_low($net)} {
    set span_low($net) $x
  }
  if {$span_high($net) eq "" || $x > $span_high($net)} {
    set span_high($net) $x
  }
}

foreach stub $stubs {
  lassign $stub x bottom net
  widen $net $x
}
foreach stub $plate_stubs {
  lassign $stub x bottom width net
  widen $net $x
}

# XP and XN span the same length, and the upper shield is tied down beyond both ends.
set store_low [expr {min($span_low(XP), $span_low(XN))}]
set store_high [expr {max($span_high(XP), $span_high(XN))}]
foreach net {XP XN} {
  set span_low($net) $store_low
  set span_high($net) $store_high
}

# A track that reaches into the store section is made symmetric about its axis, so the
# plate and switch stubs of XP and XN cross the same tracks.
set axis [expr {($store_low + $store_high) / 2.0}]
foreach net $tracks {
  if {$net in {XP XN} || $span_low($net) eq ""} {
    continue
  }
  if {$span_high($net) > $store_low && $span_low($net) < $store_high} {
    set low [expr {min($span_low($net), 2.0 * $axis - $span_high($net))}]
    set high [expr {max($span_high($net), 2.0 * $axis - $span_low($net))}]
    set span_low($net) $low
    set span_high($net) $high
  }
}

# Both tracks of a differential pair span the same length.
foreach {net twin} {PA PB XA XB LA LB Q QB QS QBS} {
  set low [expr {min($span_low($net), $span_low($twin))}]
  set high [expr {max($span_high($net), $span_high($twin))}]
  foreach name [list $net $twin] {
    set span_low($name) $low
    set span_high($name) $high
  }
}

foreach {net extra} $supply_tracks {
  foreach name $extra {
    set span_low($name) $span_low($net)
    set span_high($name) $span_high($net)
  }
}

foreach x [list [expr {$store_low - 1.0}] [expr {$store_high + 1.0}]] {
  set y [expr {$track_y(VSS) - 0.20}]
  rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$track_y(VSS_SHIELD) + 0.20}]
  cut via2 $x $track_y(VSS) 0.14
  cut via2 $x $track_y(VSS_SHIELD) 0.14
  widen VSS $x
  widen VSS_SHIELD $x
}

foreach net $tracks {
  if {$span_low($net) eq ""} {
    error "track $net has no pin"
  }
  set y $track_y($net)
  rect metal3 [expr {$span_low($net) - 0.30}] [expr {$y - $track_width / 2.0}] \
    [expr {$span_high($net) + 0.30}] [expr {$y + $track_width / 2.0}]
}

foreach stub $stubs {
  lassign $stub x bottom net
  set y $track_y($net)
  rect metal2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] [expr {$y + 0.20}]
  cut via2 $x $y 0.14
  if {[dict exists $supply_tracks $net]} {
    foreach name [dict get $supply_tracks $net] {
      cut via2 $x $track_y($name) 0.14
    }
  }
}
foreach stub $plate_stubs {
  lassign $stub x bottom width net
  set y $track_y($net)
  rect metal4 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] [expr {$y + 0.30}]
  cut via3 $x $y 0.16
}

foreach item $cuts {
  rect {*}$item
}

# PORTS
# Each port is labelled on its track at the track's left end.
set port_index 1
foreach net $ports {
  set x [expr {$span_low($net) - 0.30}]
  set y $track_y($net)
  box [um $x] [um [expr {$y - 0.20}]] [um [expr {$x + 0.40}]] [um [expr {$y + 0.20}]]
  label $net c metal3
  port make $port_index
  incr port_index
}

# STORE NODES
# Drawn wiring of XP and XN. Each XN stub runs one track further, over the XP track.
foreach net {XP XN} {
  set m2_length 0.0
  set m4_length 0.0
  foreach stub $stubs {
    lassign $stub x bottom stub_net
    if {$stub_net eq $net} {
      set m2_length [expr {$m2_length + $track_y($net) + 0.20 - $bottom}]
    }
  }
  foreach stub $plate_stubs {
    lassign $stub x bottom width stub_net
    if {$stub_net eq $net} {
      set m4_length [expr {$m4_length + $track_y($net) + 0.30 - $bottom}]
    }
  }
  set m3_length [expr {$span_high($net) - $span_low($net) + 0.60}]
  puts [format "layout: %s wiring metal2 %.2f um, metal3 %.2f um, metal4 %.2f um" $net $m2_length $m3_length $m4_length]
}

# WRITE
select top cell
lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
puts [format "layout: %s is %.2f by %.2f um, %d devices" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {[llength $devices] / 4}]]
gds write $gds_path
puts "wrote $gds_path"
quit -noprompt
