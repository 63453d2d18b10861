# GEOMETRY
set cell bunstim_hbridge
set gds_path build/layout/$cell.gds

set axis_gap 1.20            ;# driver rows start this far from the axis
set power_gap 2.00           ;# bottom switches start this far from the axis
set hv_gap 2.20              ;# between devices when either is a 5 V device
set lv_gap 1.40              ;# between two 1.8 V devices
set row_gap 0.60             ;# device top to first track, last track to next row

set track_pitch 0.80         ;# metal3 tracks, 0.40 wide
set track_width 0.40
set stub_width 0.14          ;# metal2 from a pin to its track
set trunk_pitch 0.80         ;# metal2 trunks in the gutter, 0.40 wide
set trunk_width 0.40

# The 1.4 mA path runs in straps of 3 to 4 um, sized for IR drop. At the kit's highest
# metal2 sheet (0.145 ohm/sq) a 3.8 um strap drops 0.05 mV per um of length at 1.4 mA.
set strap_height 3.80        ;# drain and source straps across each power switch
set snk_bar_width 3.00       ;# SNK from the bottom switches down to the cascode
set vhv_trunk_width 3.00     ;# VHV feeds both top switches: 1.4 mA each phase
set vdda_trunk_width 1.00
set vss_trunk_width 2.00
set vss_bus_height 3.00      ;# VSS under the power row, short switches' discharge
set vhv_bus_height 3.00      ;# metal4 across the axis to the other top switch

proc um {value} {
  return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

# Drawing side: 1 draws as given (STIM half, x < 0), -1 mirrors about x = 0 (RET half).
set side 1

proc rect {layer x1 y1 x2 y2} {
  global side
  if {$side < 0} {
    lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
  }
  if {$x1 > $x2} {
    lassign [list $x2 $x1] x1 x2
  }
  if {$y1 > $y2} {
    lassign [list $y2 $y1] y1 y2
  }
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# via1 with 0.03 more metal above and below, as the kit's enclosure rules want
proc via1_at {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
  rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
  rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# NETS
# A key with % is one net in each half: STIM side (bit 1) and RET side (bit 0).
set global_nets {VHV VDDA VSS SHS SHR IBCAS VCG NBS BEN}

proc net_of {key} {
  global side
  if {[string first % $key] < 0} {
    return $key
  }
  set stim [expr {$side > 0}]
  switch -- $key {
    TOP% { return [expr {$stim ? "TOPS" : "TOPR"}] }
    BOT% { return [expr {$stim ? "BOTS" : "BOTR"}] }
    SH%  { return [expr {$stim ? "SHS" : "SHR"}] }
  }
  return [string map [list % [expr {$stim ? 1 : 0}]] $key]
}

# Track group: a global net has one track, a pair of half nets shares one.
proc group_of {key} {
  global global_nets
  set net [net_of $key]
  if {$net in $global_nets} {
    return $net
  }
  return $key
}

# DEVICES
# Offsets from the kit generator's drawing, relative to the device centre: source and
# drain strips on a pitch of L + 0.29 (0.48 for interleaved 1.8 V fingers), gate pads
# 0.275 (n) or 0.32 (p) above the diffusion, the guard ring's contact line
# (viagl draws its left side in metal1) and the outline.
set generator(nlv) sky130::sky130_fd_pr__nfet_01v8
set generator(plv) sky130::sky130_fd_pr__pfet_01v8
set generator(nhv) sky130::sky130_fd_pr__nfet_g5v0d10v5
set generator(phv) sky130::sky130_fd_pr__pfet_g5v0d10v5
set gate_offset(nlv) 0.275
set gate_offset(plv) 0.32
set gate_offset(nhv) 0.275
set gate_offset(phv) 0.32
set ring_x(nlv) 0.655
set ring_x(plv) 0.655
set ring_x(nhv) 0.755
set ring_x(phv) 0.755
set ring_y(nlv) 0.87
set ring_y(plv) 0.915
set ring_y(nhv) 1.05
set ring_y(phv) 1.095
set outline(nlv) 0.18
set outline(plv) 0.18
set outline(nhv) 0.245
set outline(phv) 0.39

proc interleaved {kind l nf} {
  return [expr {[string index $kind 1] eq "l" && $nf > 1 && $l < 0.2}]
}

proc pitch_of {kind l nf} {
  if {[interleaved $kind $l $nf]} {
    return [expr {$l + 0.33}]
  }
  return [expr {$l + 0.29}]
}

# Half width and half height of a device's outline
proc half_size {kind w l nf} {
  global ring_x ring_y outline
  set pitch [pitch_of $kind $l $nf]
  set hx [expr {$nf / 2.0 * $pitch + $ring_x($kind)}]
  set hy [expr {$w / 2.0 + $ring_y($kind)}]
  return [list [expr {$hx + $outline($kind)}] [expr {$hy + $outline($kind)}]]
}

set pins {}
set placed {}

proc add_pin {channel key x y} {
  global pins side
  via1_at $x $y
  lappend pins [list $channel [group_of $key] [net_of $key] [expr {$side * $x}] $y]
}

# Place one generator device centred at (cx, cy) of the STIM-side drawing; on the RET
# side it lands mirrored at (-cx, cy).
proc place {inst kind w l nf cx cy} {
  global generator side placed
  box 0um 0um 0um 0um
  magic::gencell $generator($kind) $inst w $w l $l nf $nf guard 1 viagl 100
  select cell $inst
  if {$side < 0} {
    sideways
  }
  lassign [half_size $kind $w $l $nf] half_x half_y
  set values [box values]
  set drawn_x [expr {([lindex $values 2] - [lindex $values 0]) * 0.0025}]
  set drawn_y [expr {([lindex $values 3] - [lindex $values 1]) * 0.0025}]
  # Magic's own outline sits 0.005 inside the written one.
  if {abs($drawn_x - $half_x) > 0.008 || abs($drawn_y - $half_y) > 0.008} {
    error "$inst is drawn $drawn_x by $drawn_y half size, not $half_x by $half_y"
  }
  set real_x [expr {$side * $cx}]
  move to [um [expr {$real_x - $drawn_x}]] [um [expr {$cy - $drawn_y}]]
  select clear
  lappend placed [list $inst [expr {$real_x - $half_x}] [expr {$cy - $half_y}] \
    [expr {$real_x + $half_x}] [expr {$cy + $half_y}]]
}

# A small device: its gate, each strip and its guard ring go to the channel above.
# The gate pads are joined by a metal1 bar that runs out past the outline towards the
# axis, where the gate's stub rises.
proc device {channel inst kind w l nf cx cy gate strips ring} {
  global gate_offset ring_x ring_y
  place $inst $kind $w $l $nf $cx $cy
  set pitch [pitch_of $kind $l $nf]
  lassign [half_size $kind $w $l $nf] half_x half_y
  set pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]
  set gate_y [expr {$cy + $w / 2.0 + $gate_offset($kind)}]
  set gate_x [expr {$cx + $half_x + 0.40}]
  set first_pad [expr {$cx - ($nf / 2.0 - 0.5) * $pitch}]
  if {[interleaved $kind $l $nf]} {
    # Interleaved fingers: even fingers have their gate pad at the bottom.
    set bottom_y [expr {$cy - $w / 2.0 - $gate_offset($kind)}]
    rect metal1 [expr {$first_pad - $pad_half}] [expr {$bottom_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$bottom_y + 0.115}]
    rect metal1 [expr {$first_pad + $pitch - $pad_half}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.115}]
    rect metal1 [expr {$gate_x - 0.13}] [expr {$bottom_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.115}]
  } else {
    rect metal1 [expr {$first_pad - $pad_half}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.115}]
    # The unused bottom pads of a 1.8 V device are under metal1's minimum area.
    if {$pad_half < 0.2} {
      set bottom_y [expr {$cy - $w / 2.0 - $gate_offset($kind)}]
      for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$first_pad + $k * $pitch}]
        rect metal1 [expr {$x - $pad_half}] [expr {$bottom_y - 0.205}] [expr {$x + $pad_half}] [expr {$bottom_y + 0.115}]
      }
    }
  }
  add_pin $channel $gate $gate_x $gate_y

  for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    add_pin $channel [lindex $strips $k] $x $cy
  }

  set hx [expr {$nf / 2.0 * $pitch + $ring_x($kind)}]
  set hy [expr {$w / 2.0 + $ring_y($kind)}]
  add_pin $channel $ring [expr {$cx - $hx + 0.085}] [expr {$cy + $hy - 0.27}]
}

# Ring net of a device: substrate for n devices, the well's supply for p devices.
proc ring_net {kind} {
  switch -- $kind {
    nlv - nhv { return VSS }
    plv { return VDDA }
    phv { return VHV }
  }
}

# ROWS
# Each half's rows, listed from the axis outwards: instance, kind, W of one finger, L,
# fingers, gate, strips from the left, and the ring's net where it is not the usual one.
set rows {
  drivers {
    MSDN nlv 4 0.15 1 SB% {GS% VSS} {}
    MSDP plv 4 0.15 2 SB% {VDDA GS% VDDA} {}
    MBDN nhv 4 0.5 1 BLB% {GB% VSS} {}
    MBDP phv 4 0.5 2 BLB% {VHV GB% VHV} {}
    MTDN nhv 0.5 8 1 TL% {GT% VSS} {}
    MTDP phv 4 0.5 2 TL% {VHV GT% VHV} {}
  }
  shifter_pull_downs {
    MTLN1 nhv 6 0.5 1 TA% {TLB% VSS} {}
    MTLN2 nhv 6 0.5 1 TAB% {TL% VSS} {}
    MBLN1 nhv 6 0.5 1 BA% {BLB% VSS} {}
    MBLN2 nhv 6 0.5 1 BB% {BL% VSS} {}
  }
  top_shifter {
    MTLP1 phv 1.5 1 1 TL% {VHV TLB%} {}
    MTLP2 phv 1 1 1 TLB% {VHV TL%} {}
    MTK nhv 0.42 20 1 VHV {TL% VSS} {}
  }
  bottom_shifter {
    MBLP1 phv 1.5 1 1 BL% {VHV BLB%} {}
    MBLP2 phv 1 1 1 BLB% {VHV BL%} {}
    MBK nhv 0.42 20 1 VHV {BL% VSS} {}
  }
  inputs {
    MTIN nlv 0.5 0.15 1 TOP% {TB% VSS} {}
    MTIP plv 1 0.15 1 TOP% {VDDA TB%} {}
    MTAN nlv 1 0.15 1 TA% {TAB% VSS} {}
    MTAP plv 2 0.15 1 TA% {VDDA TAB%} {}
    MBIN nlv 0.5 0.15 1 BOT% {BB% VSS} {}
    MBIP plv 1 0.15 1 BOT% {VDDA BB%} {}
    MBAN nlv 1 0.15 1 BB% {BA% VSS} {}
    MBAP plv 2 0.15 1 BB% {VDDA BA%} {}
  }
  interlock {
    MSIN nlv 0.5 0.15 1 SH% {SB% VSS} {}
    MSIP plv 1 0.15 1 SH% {VDDA SB%} {}
    MNN1 nlv 1 0.15 1 TB% {TA% VSS} {}
    MNN2 nlv 1 0.15 1 SHS {TA% VSS} {}
    MNN3 nlv 1 0.15 1 SHR {TA% VSS} {}
    MNP3 plv 4 0.15 1 TB% {TA% TN2%} {}
    MNP2 plv 4 0.15 1 SHR {TN2% TN1%} {}
    MNP1 plv 4 0.15 1 SHS {TN1% VDDA} {}
  }
}

# Power switches from the axis outwards: bottom (source SNK), short (VSS) and top (VHV)
# switch. The electrode takes the odd strips, the smaller set, so it carries the least
# junction.
set power_row {
  MB nhv 10 0.5 6 GB%
  MS nhv 10 0.5 8 GS%
  MT phv 10 0.5 10 GT%
}

# The cascode-gate stack, left to right, centred on the axis
set bias_row {
  MCU2 phv 2 1 1 IBCAS {VDDA VCG} VDDA
  MPB1 phv 2 2 1 IBCAS {VHV IBCAS} VHV
  MPB2 phv 2 2 1 IBCAS {VHV VCG} VHV
  MCU1 phv 1 0.5 1 BEN {VDDA VCG} VDDA
  MNB nhv 0.5 2 1 VCG {VCG NBS} VSS
  MNS nlv 1 0.15 1 BEN {NBS VSS} VSS
}
set cascode {MCAS nhv 10 0.5 12}

proc gap_between {kind_a kind_b} {
  global hv_gap lv_gap
  if {[string index $kind_a 1] eq "h" || [string index $kind_b 1] eq "h"} {
    return $hv_gap
  }
  return $lv_gap
}

# PRE-PASS
# Row widths, and which nets each channel holds, so the gutter and the trunks are fixed
# before anything is drawn.
proc row_keys {devices} {
  set keys {}
  foreach {inst kind w l nf gate strips ring} $devices {
    if {$ring eq ""} {
      set ring [ring_net $kind]
    }
    foreach key [concat [list $gate $ring] $strips] {
      if {$key ni $keys} {
        lappend keys $key
      }
    }
  }
  return $keys
}

proc row_width {devices start} {
  set edge $start
  set last ""
  foreach {inst kind w l nf gate strips ring} $devices {
    if {$last ne ""} {
      set edge [expr {$edge + [gap_between $last $kind]}]
    }
    lassign [half_size $kind $w $l $nf] half_x half_y
    set edge [expr {$edge + 2 * $half_x}]
    set last $kind
  }
  return $edge
}

set channel_keys(power) {GT% GS% GB% VSS}
set half_width [row_width [concat {*}[lmap {inst kind w l nf gate} $power_row \
  {list $inst $kind $w $l $nf {} {} {}}]] $power_gap]
foreach {name devices} $rows {
  set channel_keys($name) [row_keys $devices]
  set half_width [expr {max($half_width, [row_width $devices $axis_gap])}]
}

set rails {VHV VDDA VSS}
set trunk_keys {}
set channel_names [concat power [dict keys $rows]]
foreach name $channel_names {
  foreach key $channel_keys($name) {
    if {$key in $rails || [string first % $key] < 0 || $key in $trunk_keys} {
      continue
    }
    set count 0
    foreach other $channel_names {
      if {$key in $channel_keys($other)} {
        incr count
      }
    }
    if {$count > 1} {
      lappend trunk_keys $key
    }
  }
}

# GUTTER
# Trunks run outside the rows, signals first, then VHV, VDDA and VSS, which reach the
# bias channel and the capacitor below the power row.
set gutter_x [expr {-$half_width - 1.50}]
set x [expr {$gutter_x - $trunk_width / 2.0}]
foreach key $trunk_keys {
  set trunk_x($key) $x
  set x [expr {$x - $trunk_pitch}]
}
set x [expr {$x + $trunk_pitch / 2.0 - 0.60}]
set trunk_x(VHV) [expr {$x - $vhv_trunk_width / 2.0}]
set x [expr {$x - $vhv_trunk_width - 0.80}]
set trunk_x(VDDA) [expr {$x - $vdda_trunk_width / 2.0}]
set x [expr {$x - $vdda_trunk_width - 0.80}]
set trunk_x(VSS) [expr {$x - $vss_trunk_width / 2.0}]
set trunk_width_of(VHV) $vhv_trunk_width
set trunk_width_of(VDDA) $vdda_trunk_width
set trunk_width_of(VSS) $vss_trunk_width
foreach key $trunk_keys {
  set trunk_width_of($key) $trunk_width
}
foreach key [concat $trunk_keys $rails] {
  set trunk_low($key) ""
  set trunk_high($key) ""
}

proc trunk_reach {key y} {
  global trunk_low trunk_high
  if {$trunk_low($key) eq "" || $y < $trunk_low($key)} {
    set trunk_low($key) $y
  }
  if {$trunk_high($key) eq "" || $y > $trunk_high($key)} {
    set trunk_high($key) $y
  }
}

# CHANNELS
# One metal3 track for each group in a channel. Pins rise on metal2 stubs to their
# track. A track of a trunk net runs out to its trunk in both gutters.
proc channel_height {count} {
  global track_pitch
  return [expr {$count * $track_pitch + 0.40}]
}

proc route_channel {name bottom} {
  global pins track_pitch track_width stub_width trunk_keys rails trunk_x side
  global track_at net_span extra_span
  set groups {}
  foreach pin $pins {
    lassign $pin channel group net x y
    if {$channel eq $name && $group ni $groups} {
      lappend groups $group
    }
  }
  set side 1
  set index 0
  foreach group $groups {
    set track_y($group) [expr {$bottom + 0.60 + $index * $track_pitch}]
    set track_at($name,$group) $track_y($group)
    incr index
  }

  # Stubs; any two of different nets must clear each other.
  set stubs {}
  foreach pin $pins {
    lassign $pin channel group net x y
    if {$channel ne $name} {
      continue
    }
    set ty $track_y($group)
    foreach other $stubs {
      lassign $other other_net other_x low high
      if {$other_net ne $net && abs($other_x - $x) < 0.43 \
          && min($ty, $y) < $high + 0.40 && max($ty, $y) > $low - 0.40} {
        error "channel $name: stubs of $net and $other_net at x $x and $other_x collide"
      }
    }
    lappend stubs [list $net $x [expr {min($ty, $y)}] [expr {max($ty, $y)}]]
    rect metal2 [expr {$x - $stub_width / 2.0}] $y [expr {$x + $stub_width / 2.0}] $ty
    via2_at $x $ty
    lappend span($net) $x
  }

  # Tracks
  foreach net [array names span] {
    set group ""
    foreach pin $pins {
      if {[lindex $pin 0] eq $name && [lindex $pin 2] eq $net} {
        set group [lindex $pin 1]
        break
      }
    }
    set ty $track_y($group)
    if {[info exists extra_span($name,$net)]} {
      lappend span($net) {*}$extra_span($name,$net)
    }
    set low [tcl::mathfunc::min {*}$span($net)]
    set high [tcl::mathfunc::max {*}$span($net)]
    set net_span($name,$net) [list $low $high]
    set key $group
    if {$key in $trunk_keys || $key in $rails} {
      foreach trunk_side {1 -1} {
        if {$key in $rails || ($trunk_side > 0) == ($high < 0)} {
          set tx [expr {$trunk_side * $trunk_x($key)}]
          set low [expr {min($low, $tx)}]
          set high [expr {max($high, $tx)}]
          via2_at $tx $ty
          trunk_reach $key $ty
        }
      }
    }
    rect metal3 [expr {$low - 0.30}] [expr {$ty - $track_width / 2.0}] [expr {$high + 0.30}] [expr {$ty + $track_width / 2.0}]
  }
  return [expr {$bottom + [channel_height [llength $groups]]}]
}

# Track height of a channel, counted before its row is drawn
proc channel_groups {keys} {
  set groups {}
  foreach key $keys {
    foreach half {1 -1} {
      global side
      set side $half
      set group [group_of $key]
      if {$group ni $groups} {
        lappend groups $group
      }
    }
  }
  set side 1
  return $groups
}

# DRAW
file mkdir [file dirname $gds_path]
load $cell
snap internal
set top_y 0.0

# CASCODE-GATE CAPACITOR
# Bottom plate on VSS through metal3 to the VSS trunks, top plate up to VCG in metal4.
set side 1
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CCG w 30 l 30
select cell CCG
set values [box values]
set cap_half_x [expr {([lindex $values 2] - [lindex $values 0]) * 0.0025}]
set cap_half_y [expr {([lindex $values 3] - [lindex $values 1]) * 0.0025}]
move to [um -$cap_half_x] [um 0]
select clear
set cap_centre_y $cap_half_y
set cap_top [expr {2 * $cap_half_y}]
foreach half {1 -1} {
  set side $half
  rect metal3 $trunk_x(VSS) [expr {$cap_centre_y - 2.0}] [expr {-$cap_half_x + 0.10}] [expr {$cap_centre_y + 2.0}]
  via2_at $trunk_x(VSS) [expr {$cap_centre_y - 1.0}]
  via2_at $trunk_x(VSS) [expr {$cap_centre_y + 1.0}]
  trunk_reach VSS [expr {$cap_centre_y - 1.0}]
}
set side 1

# BIAS ROW
set bias_bottom [expr {$cap_top + 2.50}]
set widths 0
set last ""
set bias_height 0
foreach {inst kind w l nf gate strips ring} $bias_row {
  if {$last ne ""} {
    set widths [expr {$widths + [gap_between $last $kind]}]
  }
  lassign [half_size $kind $w $l $nf] half_x half_y
  set widths [expr {$widths + 2 * $half_x}]
  set bias_height [expr {max($bias_height, 2 * $half_y)}]
  set last $kind
}
set x [expr {-$widths / 2.0}]
set last ""
set bias_centre [expr {$bias_bottom + $bias_height / 2.0}]
foreach {inst kind w l nf gate strips ring} $bias_row {
  if {$last ne ""} {
    set x [expr {$x + [gap_between $last $kind]}]
  }
  lassign [half_size $kind $w $l $nf] half_x half_y
  device bias $inst $kind $w $l $nf [expr {$x + $half_x}] $bias_centre $gate $strips $ring
  set x [expr {$x + 2 * $half_x}]
  set last $kind
}

# CASCODE
# The bias channel holds the stack's nets and the cascode's gate, which drops into it
# from the cascode's bottom gate bar.
set bias_channel_bottom [expr {$bias_bottom + $bias_height}]
set bias_groups [channel_groups [row_keys $bias_row]]
set bias_channel_top [expr {$bias_channel_bottom + [channel_height [llength $bias_groups]]}]
lassign $cascode inst kind w l nf
lassign [half_size $kind $w $l $nf] cas_half_x cas_half_y
set cas_y [expr {$bias_channel_top + $row_gap + $cas_half_y}]
place $inst $kind $w $l $nf 0 $cas_y
set pitch [pitch_of $kind $l $nf]
set cas_gate_y [expr {$cas_y - $w / 2.0 - $gate_offset($kind)}]
set first_pad [expr {-($nf / 2.0 - 0.5) * $pitch}]
rect metal1 [expr {$first_pad - 0.23}] [expr {$cas_gate_y - 0.115}] [expr {-$first_pad + 0.23}] [expr {$cas_gate_y + 0.115}]

# The gate's stub drops at the pad farthest from every stub of the stack.
set best_x ""
for {set k 0} {$k < $nf} {incr k} {
  set x [expr {$first_pad + $k * $pitch}]
  set clearance 1e9
  foreach pin $pins {
    if {[lindex $pin 0] eq "bias"} {
      set clearance [expr {min($clearance, abs([lindex $pin 3] - $x))}]
    }
  }
  if {$best_x eq "" || $clearance > $best_clearance} {
    set best_x $x
    set best_clearance $clearance
  }
}
add_pin bias VCG $best_x $cas_gate_y

# Straps: SNK on the odd strips above, CS on the even strips below.
set upper_low [expr {$cas_y + 0.60}]
set upper_high [expr {$upper_low + $strap_height}]
set lower_high [expr {$cas_y - 0.60}]
set lower_low [expr {$lower_high - $strap_height}]
for {set k 0} {$k <= $nf} {incr k} {
  set x [expr {($k - $nf / 2.0) * $pitch}]
  if {$k % 2} {
    set low $upper_low
    set high $upper_high
  } else {
    set low $lower_low
    set high $lower_high
  }
  rect metal1 [expr {$x - 0.13}] [expr {$low + 0.12}] [expr {$x + 0.13}] [expr {$high - 0.12}]
  rect via1 [expr {$x - 0.13}] [expr {$low + 0.15}] [expr {$x + 0.13}] [expr {$high - 0.15}]
}
set strip_edge [expr {$nf / 2.0 * $pitch + 0.30}]
rect metal2 -$strip_edge $upper_low $strip_edge $upper_high
set cs_end [expr {-$cas_half_x - 2.0}]
rect metal2 $cs_end $lower_low $strip_edge $lower_high

# VSS BUS
# Under the power row, from one VSS trunk to the other; the short switches' sources
# drop into it.
set hx [expr {$nf / 2.0 * $pitch + $ring_x($kind)}]
set hy [expr {$w / 2.0 + $ring_y($kind)}]
set cas_ring_x [expr {-$hx + 0.085}]
set cas_ring_y [expr {$cas_y + $hy - 0.27}]
via1_at $cas_ring_x $cas_ring_y
set bus_low [expr {$cas_y + $cas_half_y + $row_gap}]
set bus_high [expr {$bus_low + $vss_bus_height}]
rect metal2 [expr {$cas_ring_x - 0.07}] $cas_ring_y [expr {$cas_ring_x + 0.07}] [expr {$bus_low + 1.0}]
via2_at $cas_ring_x [expr {$bus_low + 1.0}]
rect metal3 $trunk_x(VSS) $bus_low [expr {-$trunk_x(VSS)}] $bus_high
foreach half {1 -1} {
  set side $half
  foreach y [list [expr {$bus_low + 0.8}] [expr {$bus_high - 0.8}]] {
    via2_at $trunk_x(VSS) $y
  }
}
set side 1
trunk_reach VSS $bus_low

# POWER ROW
set power_bottom [expr {$bus_high + $row_gap + 0.40}]
set power_height 0
foreach {inst kind w l nf gate} $power_row {
  lassign [half_size $kind $w $l $nf] half_x half_y
  set power_height [expr {max($power_height, 2 * $half_y)}]
}
set power_y [expr {$power_bottom + $power_height / 2.0}]
set upper_low [expr {$power_y + 0.60}]
set upper_high [expr {$upper_low + $strap_height}]
set lower_high [expr {$power_y - 0.60}]
set lower_low [expr {$lower_high - $strap_height}]

foreach half {1 -1} {
  set side $half
  set edge [expr {-$power_gap}]
  set last ""
  foreach {inst kind w l nf gate} $power_row {
    if {$last ne ""} {
      set edge [expr {$edge - [gap_between $last $kind]}]
    }
    lassign [half_size $kind $w $l $nf] half_x half_y
    set cx [expr {$edge - $half_x}]
    set name [expr {$half > 0 ? "${inst}1" : "${inst}0"}]
    place $name $kind $w $l $nf $cx $power_y
    set pitch [pitch_of $kind $l $nf]
    set centre($inst) $cx

    # gate bar over the top pads, stub from the middle pad
    set gate_y [expr {$power_y + $w / 2.0 + $gate_offset($kind)}]
    set first_pad [expr {$cx - ($nf / 2.0 - 0.5) * $pitch}]
    rect metal1 [expr {$first_pad - 0.23}] [expr {$gate_y - 0.115}] [expr {2 * $cx - $first_pad + 0.23}] [expr {$gate_y + 0.115}]
    add_pin power $gate [expr {$first_pad + $nf / 2 * $pitch}] $gate_y

    # electrode on odd strips above, source on even strips below
    for {set k 0} {$k <= $nf} {incr k} {
      set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
      if {$k % 2} {
        set low $upper_low
        set high $upper_high
      } else {
        set low $lower_low
        set high $lower_high
      }
      rect metal1 [expr {$x - 0.13}] [expr {$low + 0.12}] [expr {$x + 0.13}] [expr {$high - 0.12}]
      rect via1 [expr {$x - 0.13}] [expr {$low + 0.15}] [expr {$x + 0.13}] [expr {$high - 0.15}]
    }
    set left_strip($inst) [expr {$cx - $nf / 2.0 * $pitch}]
    set right_strip($inst) [expr {$cx + $nf / 2.0 * $pitch}]

    set hx [expr {$nf / 2.0 * $pitch + $ring_x($kind)}]
    set hy [expr {$w / 2.0 + $ring_y($kind)}]
    set ring_line($inst) [expr {$cx - $hx + 0.085}]
    if {$inst ne "MT"} {
      add_pin power VSS $ring_line($inst) [expr {$power_y + $hy - 0.27}]
    }
    set edge [expr {$cx - $half_x}]
    set last $kind
  }

  # Electrode strap across all three switches
  rect metal2 [expr {$left_strip(MT) - 0.30}] $upper_low [expr {$right_strip(MB) + 0.30}] $upper_high

  # SNK strap joins both bottom switches across the axis and drops to the cascode.
  rect metal2 [expr {$left_strip(MB) - 0.30}] $lower_low 0 $lower_high
  rect metal2 [expr {-$snk_bar_width / 2.0}] [expr {$cas_y + 0.60}] 0 $lower_high

  # Short switch source: via2 into metal3 down to the VSS bus
  rect metal2 [expr {$left_strip(MS) - 0.30}] $lower_low [expr {$right_strip(MS) + 0.30}] $lower_high
  rect via2 [expr {$left_strip(MS) - 0.10}] [expr {$lower_low + 0.20}] [expr {$right_strip(MS) + 0.10}] [expr {$lower_high - 0.20}]
  rect metal3 [expr {$left_strip(MS) - 0.30}] $bus_low [expr {$right_strip(MS) + 0.30}] $lower_high

  # Top switch source and its well tie, out to the VHV trunk
  set tie $ring_line(MT)
  rect metal1 [expr {$tie - 0.13}] [expr {$lower_low + 0.12}] [expr {$tie + 0.13}] [expr {$lower_high - 0.12}]
  rect via1 [expr {$tie - 0.13}] [expr {$lower_low + 0.15}] [expr {$tie + 0.13}] [expr {$lower_high - 0.15}]
  rect metal2 [expr {$trunk_x(VHV) - $vhv_trunk_width / 2.0}] $lower_low [expr {$right_strip(MT) + 0.30}] $lower_high
}
set side 1
trunk_reach VHV $lower_low
trunk_reach VHV $lower_high

# VHV across the axis in metal4, over the power row
set vhv_bus_low [expr {$power_y - $vhv_bus_height / 2.0}]
set vhv_bus_high [expr {$power_y + $vhv_bus_height / 2.0}]
foreach half {1 -1} {
  set side $half
  set tx $trunk_x(VHV)
  set half_trunk [expr {$vhv_trunk_width / 2.0}]
  rect metal3 [expr {$tx - $half_trunk}] $vhv_bus_low [expr {$tx + $half_trunk}] $vhv_bus_high
  rect via2 [expr {$tx - $half_trunk + 0.20}] [expr {$vhv_bus_low + 0.20}] [expr {$tx + $half_trunk - 0.20}] [expr {$vhv_bus_high - 0.20}]
  rect via3 [expr {$tx - $half_trunk + 0.20}] [expr {$vhv_bus_low + 0.20}] [expr {$tx + $half_trunk - 0.20}] [expr {$vhv_bus_high - 0.20}]
}
set side 1
rect metal4 [expr {$trunk_x(VHV) - $vhv_trunk_width / 2.0}] $vhv_bus_low [expr {-$trunk_x(VHV) + $vhv_trunk_width / 2.0}] $vhv_bus_high
trunk_reach VHV $vhv_bus_high

# DRIVER ROWS
# Each row is drawn on both sides, then its channel above it is routed.
set power_top [expr {$power_bottom + $power_height}]
set channel_bottom [expr {$power_top + 0.20}]
set next_bottom [route_channel power $channel_bottom]

foreach {name devices} $rows {
  set row_bottom [expr {$next_bottom + $row_gap}]
  set row_height 0
  foreach {inst kind w l nf gate strips ring} $devices {
    lassign [half_size $kind $w $l $nf] half_x half_y
    set row_height [expr {max($row_height, 2 * $half_y)}]
  }
  set row_y [expr {$row_bottom + $row_height / 2.0}]
  foreach half {1 -1} {
    set side $half
    set edge -$axis_gap
    set last ""
    foreach {inst kind w l nf gate strips ring} $devices {
      if {$last ne ""} {
        set edge [expr {$edge - [gap_between $last $kind]}]
      }
      if {$ring eq ""} {
        set ring [ring_net $kind]
      }
      lassign [half_size $kind $w $l $nf] half_x half_y
      set name_here [expr {$half > 0 ? "${inst}1" : "${inst}0"}]
      device $name $name_here $kind $w $l $nf [expr {$edge - $half_x}] $row_y $gate $strips $ring
      set edge [expr {$edge - 2 * $half_x}]
      set last $kind
    }
  }
  set side 1
  set next_bottom [route_channel $name [expr {$row_bottom + $row_height}]]
}
set layout_top $next_bottom

# Bias channel, now that the cascode's gate pin is known. The capacitor's top plate
# rises to VCG's track in metal4 on the axis.
set extra_span(bias,VCG) {-0.5 0.5}
route_channel bias $bias_channel_bottom
set vcg_track $track_at(bias,VCG)
rect metal4 -0.50 [expr {$cap_top - 3.0}] 0.50 [expr {$vcg_track + 0.30}]
rect metal3 -0.25 [expr {$vcg_track - 0.20}] 0.25 [expr {$vcg_track + 0.20}]
rect via3 -0.16 [expr {$vcg_track - 0.16}] 0.16 [expr {$vcg_track + 0.16}]

# TRUNKS
foreach key [concat $trunk_keys $rails] {
  if {$trunk_low($key) eq ""} {
    error "trunk $key reaches no track"
  }
  set half_trunk [expr {$trunk_width_of($key) / 2.0}]
  foreach half {1 -1} {
    set side $half
    rect metal2 [expr {$trunk_x($key) - $half_trunk}] [expr {$trunk_low($key) - 0.30}] \
      [expr {$trunk_x($key) + $half_trunk}] [expr {$trunk_high($key) + 0.30}]
  }
}
set side 1

# PORTS
# Labelled on metal in the schematic's port order
set port_index 1
proc port_label {name layer x1 y1 x2 y2} {
  global port_index side
  set side 1
  rect $layer $x1 $y1 $x2 $y2
  box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
  label $name c $layer
  port make $port_index
  incr port_index
}

proc track_port {channel net} {
  global track_at net_span track_width pins
  foreach pin $pins {
    lassign $pin pin_channel group pin_net x y
    if {$pin_channel eq $channel && $pin_net eq $net} {
      break
    }
  }
  set ty $track_at($channel,$group)
  lassign $net_span($channel,$net) low high
  set x [expr {($low + $high) / 2.0}]
  port_label $net metal3 [expr {$x - 0.15}] [expr {$ty - $track_width / 2.0}] [expr {$x + 0.15}] [expr {$ty + $track_width / 2.0}]
}

set vdda_y [expr {($trunk_low(VDDA) + $trunk_high(VDDA)) / 2.0}]
set electrode_x [expr {$centre(MS)}]
port_label VHV metal4 -1.0 [expr {$vhv_bus_low + 0.5}] 1.0 [expr {$vhv_bus_high - 0.5}]
port_label VDDA metal2 [expr {$trunk_x(VDDA) - 0.3}] [expr {$vdda_y - 0.5}] [expr {$trunk_x(VDDA) + 0.3}] [expr {$vdda_y + 0.5}]
port_label VSS metal3 -1.0 [expr {$bus_low + 0.5}] 1.0 [expr {$bus_high - 0.5}]
port_label STIM metal2 [expr {$electrode_x - 0.5}] [expr {$upper_low + 0.5}] [expr {$electrode_x + 0.5}] [expr {$upper_high - 0.5}]
port_label RET metal2 [expr {-$electrode_x - 0.5}] [expr {$upper_low + 0.5}] [expr {-$electrode_x + 0.5}] [expr {$upper_high - 0.5}]
port_label CS metal2 [expr {$cs_end + 0.2}] [expr {$cas_y - 0.60 - $strap_height + 0.5}] [expr {$cs_end + 1.2}] [expr {$cas_y - 1.1}]
track_port bias IBCAS
track_port inputs TOPS
track_port inputs TOPR
track_port inputs BOTS
track_port inputs BOTR
track_port interlock SHS
track_port interlock SHR
track_port bias VCG
track_port bias BEN

# WRITE
select top cell
set values [box values]
set width [expr {([lindex $values 2] - [lindex $values 0]) * 0.005}]
set height [expr {([lindex $values 3] - [lindex $values 1]) * 0.005}]
puts [format "layout: %s %.1f by %.1f um, %d transistors and the gate capacitor" $cell $width $height [llength $placed]]
puts [format "layout: power straps %.2f um of metal2, SNK bar %.2f um, VSS bus %.2f um of metal3, VHV %.2f um of metal4" \
  $strap_height $snk_bar_width $vss_bus_height $vhv_bus_height]
puts [format "layout: trunks VHV %.2f, VSS %.2f, VDDA %.2f and %d signals of %.2f um in each gutter" \
  $vhv_trunk_width $vss_trunk_width $vdda_trunk_width [llength $trunk_keys] $trunk_width]
gds write $gds_path
puts "wrote $gds_path"
quit -noprompt
