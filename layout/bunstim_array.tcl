# GEOMETRY
set cell bunstim_array
set gds_path build/layout/$cell.gds
set map_path doc/bunstim_array_map.txt

set places 21                ;# 19 by 19 core inside one ring of dummies
set half [expr {($places - 1) / 2}]
set unit_w 2.58              ;# W = 4, L = 2 unit from the kit's generator, no guard ring
set unit_h 4.88
set pitch_x 4.08             ;# unit, 0.5 to the tap strip, 0.5 tap, 0.5 to the next unit
set pitch_y 5.60             ;# unit, gate bus in the row gap with 0.37 to the row below

set tap_left 1.00            ;# tap strip sits in the gap left of every column
set tap_width 0.50
set rail_bottom 0.50         ;# metal2 source rail across each row
set rail_top 1.10
set track_first 1.30         ;# metal2 drain tracks, one slot a group
set track_pitch 0.42         ;# 0.28 track, 0.14 space
set track_height 0.28
set bus_bottom -0.40         ;# metal1 gate bus under each row
set bus_top -0.17

set strap_left 0.60          ;# metal3 source strap over each column
set strap_width 2.80         ;# under 3 um, so the wide-metal spacing of met3.3c stays off
set vss_bus_width 8.00       ;# metal3 source bus above and below the core
set vss_bus_gap 0.60
set drain_strap_width 1.00   ;# drain side: a few mV here only moves Vds
set drain_strap_pitch 1.50
set gate_strap_width 1.00

set full_scale 1.4e-3
set unit_current 5e-6
set drop_limit 0.5e-3

# GROUPS
# Pairs about the centre; the centre place takes the odd offset-regulation unit.
set groups {
  REF  DREF 5  R
  RL   DRL  15 L
  B0   D0   20 0
  B1   D1   40 1
  B2   D2   80 2
  OR   DOR  7  O
  PM   DPM  8  P
  DUM  VSS  5  d
}
set group_names {}
foreach {name net pairs symbol} $groups {
  lappend group_names $name
  set group_net($name) $net
  set group_pairs($name) $pairs
  set group_symbol($name) $symbol
  set group_count($name) 0
}
set output_groups {B0 B1 B2}

proc um {value} {
  return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# PATTERN
# Half the core in rings of growing size, by angle within a ring. Each step gives the
# group furthest behind its share, so every group has the same spread of radius, and
# its twin at (-r, -c) cancels any linear gradient.
set half_places {}
for {set r 0} {$r <= $half - 1} {incr r} {
  for {set c [expr {-($half - 1)}]} {$c <= $half - 1} {incr c} {
    if {$r > 0 || $c > 0} {
      set ring [expr {max(abs($r), abs($c))}]
      lappend half_places [list $ring [expr {atan2($r, $c)}] $r $c]
    }
  }
}
set half_places [lsort -real -index 1 $half_places]
set half_places [lsort -integer -index 0 $half_places]

set total_pairs [llength $half_places]
set assigned {}
foreach name $group_names {
  set given($name) 0
}
set step 0
foreach place $half_places {
  incr step
  set best ""
  foreach name $group_names {
    set behind [expr {$step * $group_pairs($name) - $total_pairs * $given($name)}]
    if {$best eq "" || $behind > $best_behind} {
      set best $name
      set best_behind $behind
    }
  }
  incr given($best)
  lassign $place ring angle r c
  set group_at($r,$c) $best
  set group_at([expr {-$r}],[expr {-$c}]) $best
}
set group_at(0,0) OR

foreach name $group_names {
  if {$given($name) != $group_pairs($name)} {
    error "pattern gave $name $given($name) pairs, not $group_pairs($name)"
  }
}

# Array index (row, column) from the bottom left; core places have |r|, |c| < half.
proc group_of {row column} {
  global group_at half
  set r [expr {$row - $half}]
  set c [expr {$column - $half}]
  if {abs($r) == $half || abs($c) == $half} {
    return RING
  }
  return $group_at($r,$c)
}

# MAP
set map [open $map_path w]
puts $map "Written by layout/bunstim_array.tcl: the group of every place in bunstim_array, top row first."
puts $map ""
for {set row [expr {$places - 1}]} {$row >= 0} {incr row -1} {
  set line ""
  for {set column 0} {$column < $places} {incr column} {
    set name [group_of $row $column]
    if {$name eq "RING"} {
      append line " ."
    } else {
      append line " $group_symbol($name)"
    }
  }
  puts $map $line
}
puts $map ""
puts $map "Group      Symbol  Units  Centroid (r, c)   Mean r^2 + c^2"
foreach name $group_names {
  set units 0
  set sum_r 0
  set sum_c 0
  set sum_square 0
  for {set r [expr {-($half - 1)}]} {$r <= $half - 1} {incr r} {
    for {set c [expr {-($half - 1)}]} {$c <= $half - 1} {incr c} {
      if {$group_at($r,$c) eq $name} {
        incr units
        incr sum_r $r
        incr sum_c $c
        incr sum_square [expr {$r * $r + $c * $c}]
      }
    }
  }
  set group_count($name) $units
  puts $map [format "%-10s %-7s %5d  (%5.2f, %5.2f)    %6.1f" $group_net($name) $group_symbol($name) \
    $units [expr {double($sum_r) / $units}] [expr {double($sum_c) / $units}] \
    [expr {double($sum_square) / $units}]]
}
puts $map [format "%-10s %-7s %5d  ring of dummies" VSS . [expr {$places * $places - ($places - 2) * ($places - 2)}]]
close $map
puts "map written to $map_path"

# UNITS
file mkdir [file dirname $gds_path]
load $cell
snap internal

for {set row 0} {$row < $places} {incr row} {
  for {set column 0} {$column < $places} {incr column} {
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 unit_${row}_${column} w 4 l 2 nf 1 guard 0
  }
}

# SUBSTRATE TAPS
# A tap strip in every column gap keeps each unit's surroundings the same and every
# diffusion well inside the 15 um latch-up reach.
set core_top [expr {($places - 1) * $pitch_y + $unit_h}]
for {set column 0} {$column <= $places} {incr column} {
  set x [expr {$column * $pitch_x - $tap_left}]
  rect psubdiff $x -0.30 [expr {$x + $tap_width}] [expr {$core_top + 0.30}]
  for {set row 0} {$row < $places} {incr row} {
    set y [expr {$row * $pitch_y + 2.30}]
    rect psubdiffcont [expr {$x + 0.165}] $y [expr {$x + 0.335}] [expr {$y + 0.17}]
    if {$column < $places} {
      # li bridge to the source strip of the unit to the right
      rect locali [expr {$x + 0.08}] [expr {$y - 0.04}] [expr {$x + $tap_left + 0.23}] [expr {$y + 0.21}]
    } else {
      rect locali [expr {$x + 0.08}] [expr {$y - 0.04}] [expr {$x + 0.42}] [expr {$y + 0.21}]
    }
  }
}

# SOURCES
# Each unit drops from its source strip to the row rail (via1) and up to its column strap
# (via2), so every unit has the same path to the strap.
set array_right [expr {($places - 1) * $pitch_x + $unit_w}]
for {set row 0} {$row < $places} {incr row} {
  set y [expr {$row * $pitch_y}]
  rect metal2 -0.20 [expr {$y + $rail_bottom}] [expr {$array_right + 0.20}] [expr {$y + $rail_top}]
  for {set column 0} {$column < $places} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect metal1 [expr {$x + 0.015}] [expr {$y + 0.64}] [expr {$x + 0.275}] [expr {$y + 0.96}]
    rect via1 [expr {$x + 0.015}] [expr {$y + 0.67}] [expr {$x + 0.275}] [expr {$y + 0.93}]
    rect via2 [expr {$x + 0.60}] [expr {$y + 0.66}] [expr {$x + 0.88}] [expr {$y + 0.94}]
  }
}

set vss_bottom_top -$vss_bus_gap
set vss_top_bottom [expr {$core_top + $vss_bus_gap}]
set strap_length [expr {$vss_top_bottom - $vss_bottom_top}]
for {set column 0} {$column < $places} {incr column} {
  set x [expr {$column * $pitch_x - $strap_left}]
  rect metal3 $x $vss_bottom_top [expr {$x + $strap_width}] $vss_top_bottom
}
set bus_left -$strap_left
set bus_right [expr {($places - 1) * $pitch_x - $strap_left + $strap_width}]
rect metal3 $bus_left [expr {$vss_bottom_top - $vss_bus_width}] $bus_right $vss_bottom_top
rect metal3 $bus_left $vss_top_bottom $bus_right [expr {$vss_top_bottom + $vss_bus_width}]

# DUMMIES
# Source, gate and drain joined in metal1 over the top gate contact.
for {set row 0} {$row < $places} {incr row} {
  for {set column 0} {$column < $places} {incr column} {
    set name [group_of $row $column]
    if {$name ne "RING" && $name ne "DUM"} {
      continue
    }
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    rect metal1 [expr {$x + 0.03}] [expr {$y + 4.40}] [expr {$x + 0.31}] [expr {$y + 4.83}]
    rect metal1 [expr {$x + 2.27}] [expr {$y + 4.40}] [expr {$x + 2.55}] [expr {$y + 4.83}]
  }
}

# GATE LINE
set gate_x [expr {-$tap_left - 2.00}]
for {set row 1} {$row < $places - 1} {incr row} {
  set y [expr {$row * $pitch_y}]
  set last_x [expr {($places - 2) * $pitch_x + $unit_w}]
  rect metal1 $gate_x [expr {$y + $bus_bottom}] $last_x [expr {$y + $bus_top}]
  for {set column 1} {$column < $places - 1} {incr column} {
    if {[group_of $row $column] eq "DUM"} {
      continue
    }
    set x [expr {$column * $pitch_x}]
    rect metal1 [expr {$x + 1.04}] [expr {$y + $bus_top - 0.01}] [expr {$x + 1.54}] [expr {$y + 0.10}]
  }
}
set gate_bottom [expr {$pitch_y + $bus_bottom}]
set gate_top [expr {($places - 2) * $pitch_y + $bus_top}]
rect metal1 $gate_x $gate_bottom [expr {$gate_x + $gate_strap_width}] $gate_top

# DRAINS
# One metal2 track a group in each row, from the group's first unit in the row to its
# metal3 strap right of the source bus.
set slot 0
set drain_groups {REF RL B0 B1 B2 OR PM}
foreach name $drain_groups {
  set track_y($name) [expr {$track_first + $slot * $track_pitch}]
  set strap_x($name) [expr {$bus_right + 0.60 + $slot * $drain_strap_pitch}]
  set strap_low($name) ""
  set strap_high($name) ""
  incr slot
}
for {set row 1} {$row < $places - 1} {incr row} {
  set y [expr {$row * $pitch_y}]
  foreach name $drain_groups {
    set first_x ""
    for {set column 1} {$column < $places - 1} {incr column} {
      if {[group_of $row $column] ne $name} {
        continue
      }
      set x [expr {$column * $pitch_x}]
      set ty [expr {$y + $track_y($name)}]
      rect metal1 [expr {$x + 2.305}] [expr {$ty - 0.02}] [expr {$x + 2.565}] [expr {$ty + $track_height + 0.02}]
      rect via1 [expr {$x + 2.305}] [expr {$ty + 0.01}] [expr {$x + 2.565}] [expr {$ty + $track_height - 0.01}]
      if {$first_x eq ""} {
        set first_x $x
      }
    }
    if {$first_x eq ""} {
      continue
    }
    set ty [expr {$y + $track_y($name)}]
    set sx $strap_x($name)
    rect metal2 [expr {$first_x + 2.20}] $ty [expr {$sx + $drain_strap_width}] [expr {$ty + $track_height}]
    rect via2 [expr {$sx + 0.36}] $ty [expr {$sx + 0.64}] [expr {$ty + $track_height}]
    if {$strap_low($name) eq ""} {
      set strap_low($name) [expr {$ty - 0.10}]
    }
    set strap_high($name) [expr {$ty + $track_height + 0.10}]
  }
}
foreach name $drain_groups {
  set sx $strap_x($name)
  rect metal3 $sx $strap_low($name) [expr {$sx + $drain_strap_width}] $strap_high($name)
}

# PORTS
set port_index 1
proc pin {name layer x1 y1 x2 y2} {
  global port_index
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name c $layer
  port make $port_index
  incr port_index
}
set centre_x [expr {($bus_left + $bus_right) / 2.0}]
pin VSS metal3 [expr {$centre_x - 1.0}] [expr {$vss_bottom_top - $vss_bus_width + 1.0}] \
  [expr {$centre_x + 1.0}] [expr {$vss_bottom_top - 1.0}]
pin G metal1 $gate_x [expr {$gate_bottom + 1.0}] [expr {$gate_x + $gate_strap_width}] [expr {$gate_bottom + 2.0}]
foreach name $drain_groups {
  set sx $strap_x($name)
  set middle [expr {($strap_low($name) + $strap_high($name)) / 2.0}]
  pin $group_net($name) metal3 $sx [expr {$middle - 0.5}] [expr {$sx + $drain_strap_width}] [expr {$middle + 0.5}]
}

# SOURCE WIRING RESISTANCE
# The extraction is capacitance only, so the source drop is worked out here. Every unit
# has the same local path (strip, via1, rail, via2) at the same current, so only the
# straps and the bus can set an output cell's source apart from a reference cell's. The
# bound takes each column strap fed from the bottom bus alone and the bus fed from the
# VSS pin at its centre, so the top bus, which only lowers the drops, is left out.
proc kit_values {pattern} {
  global env
  set tech [open [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
  set values {}
  while {[gets $tech line] >= 0} {
    if {[regexp $pattern $line -> value]} {
      lappend values [expr {$value / 1000.0}]
    }
  }
  close $tech
  if {$values eq ""} {
    error "no $pattern in the kit's Magic technology file"
  }
  return $values
}
set m3_sheets [kit_values {^\s*resist\s+\(allm3\)/metal3\s+([0-9.]+)}]
set m3_typical [lindex $m3_sheets 0]
set m3_worst [tcl::mathfunc::max {*}$m3_sheets]

proc source_drops {sheet} {
  global places pitch_x pitch_y strap_width vss_bus_width vss_bus_gap strap_left
  global output_groups unit_current half centre_x
  set column_current {}
  for {set column 0} {$column < $places} {incr column} {
    set current 0.0
    for {set row 0} {$row < $places} {incr row} {
      set name [group_of $row $column]
      if {$name eq "REF" || $name in $output_groups} {
        set current [expr {$current + $unit_current}]
      }
    }
    lappend column_current $current
  }

  set worst_output 0.0
  set best_reference ""
  set output_sum 0.0
  set output_units 0
  set reference_sum 0.0
  set reference_units 0
  set bus_drop_max 0.0
  set strap_drop_max 0.0
  for {set column 0} {$column < $places} {incr column} {
    set distance [expr {abs($column * $pitch_x - $strap_left + $strap_width / 2.0 - $centre_x)}]
    set side [expr {$column < $half ? -1 : ($column > $half ? 1 : 0)}]
    set bus_drop 0.0
    for {set other 0} {$other < $places} {incr other} {
      set other_side [expr {$other < $half ? -1 : ($other > $half ? 1 : 0)}]
      if {$other_side != $side || $side == 0} {
        continue
      }
      set other_distance [expr {abs($other * $pitch_x - $strap_left + $strap_width / 2.0 - $centre_x)}]
      set bus_drop [expr {$bus_drop + [lindex $column_current $other] * $sheet \
        * min($distance, $other_distance) / $vss_bus_width}]
    }
    set bus_drop_max [expr {max($bus_drop_max, $bus_drop)}]
    for {set row 0} {$row < $places} {incr row} {
      set name [group_of $row $column]
      if {$name ne "REF" && $name ni $output_groups} {
        continue
      }
      set height [expr {$row * $pitch_y + 0.80 + $vss_bus_gap}]
      set strap_drop 0.0
      for {set other 0} {$other < $places} {incr other} {
        set other_name [group_of $other $column]
        if {$other_name eq "REF" || $other_name in $output_groups} {
          set other_height [expr {$other * $pitch_y + 0.80 + $vss_bus_gap}]
          set strap_drop [expr {$strap_drop + $unit_current * $sheet * min($height, $other_height) / $strap_width}]
        }
      }
      set strap_drop_max [expr {max($strap_drop_max, $strap_drop)}]
      set drop [expr {$bus_drop + $strap_drop}]
      if {$name eq "REF"} {
        set reference_sum [expr {$reference_sum + $drop}]
        incr reference_units
        if {$best_reference eq "" || $drop < $best_reference} {
          set best_reference $drop
        }
      } else {
        set output_sum [expr {$output_sum + $drop}]
        incr output_units
        set worst_output [expr {max($worst_output, $drop)}]
      }
    }
  }
  set worst [expr {$worst_output - $best_reference}]
  set mean [expr {$output_sum / $output_units - $reference_sum / $reference_units}]
  return [list $worst $mean $bus_drop_max $strap_drop_max]
}

foreach {corner sheet} [list typical $m3_typical high $m3_worst] {
  lassign [source_drops $sheet] worst mean bus_drop strap_drop
  puts [format "source wiring, %s metal3 %.3f ohm/sq: strap %.1f um long, %.2f um wide; bus %.2f um wide" \
    $corner $sheet $strap_length $strap_width $vss_bus_width]
  puts [format "  largest drop: bus %.1f uV, column strap %.1f uV" [expr {$bus_drop * 1e6}] [expr {$strap_drop * 1e6}]]
  puts [format "  worst output source above best reference source at %.1f mA: %.1f uV, %.3f ohm unshared" \
    [expr {$full_scale * 1e3}] [expr {$worst * 1e6}] [expr {$worst / $full_scale}]]
  puts [format "  mean output source above mean reference source: %.1f uV" [expr {$mean * 1e6}]]
  if {$worst > $drop_limit} {
    error "unshared source drop [expr {$worst * 1e3}] mV is over [expr {$drop_limit * 1e3}] mV"
  }
}

# WRITE
select top cell
puts "cell [box width] by [box height] internal units"
gds write $gds_path
puts "wrote $gds_path"
quit -noprompt
