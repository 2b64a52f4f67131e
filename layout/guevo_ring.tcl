# DRAWING HELPERS

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Magic's via boxes carry only the all-round metal overlap, so each via also
# gets the extra overlap in one direction (h or v) on the metal below and above.
proc via1 {x y {lower v} {upper h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    set grow [dict create h {0.16 0.13} v {0.13 0.16}]
    lassign [dict get $grow $lower] dx dy
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    lassign [dict get $grow $upper] dx dy
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc hwire {layer x1 x2 y {width 0.28}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.34}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# An m1 terminal to an m3 strap: via1 on the terminal, m2 across, via2 on the strap.
proc tie {x y strap {lower v}} {
    via1 $x $y $lower h
    hwire m2 $x $strap $y
    via2 $strap $y
}

proc label_net {name layer x y {port 0}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} {port make}
}

# DEVICES
# Every device comes from the kit generator with its own guard ring. The
# gate contacts face the routing channel, the source fingers run into the
# guard ring bar and the ring bar sits under a supply rail, so only drains
# and gates need wiring.

proc device {name type w l nf gate} {
    load $name
    box values 0 0 0 0
    set params [dict create w $w l $l nf $nf]
    if {$gate eq "top"} {
        dict set params topc 1
        dict set params botc 0
        dict set params viagb 100
    } else {
        dict set params topc 0
        dict set params botc 1
        dict set params viagt 100
    }
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
}

# Cells stay in memory and are never saved, so a rerun cannot draw over a
# stale .mag.

set n_finger 4.09                    ;# 4 fingers, the schematic's 16.36 um
set p_finger 4.70                    ;# 8 fingers, the schematic's 37.6 um
device guevo_ring_stage_n nfet_01v8 $n_finger 0.27 4 top
device guevo_ring_stage_p pfet_01v8 $p_finger 0.27 8 bottom
device guevo_ring_load_p pfet_01v8 1 0.15 1 bottom
device guevo_ring_load_n nfet_01v8 0.42 0.15 1 bottom
device guevo_ring_shifter_n nfet_01v8 4 0.15 1 bottom
device guevo_ring_small_n nfet_01v8 0.42 0.15 1 top
device guevo_ring_enable_p pfet_01v8 0.84 0.15 1 bottom
device guevo_ring_sense_p pfet_01v8 0.42 8 1 bottom

load guevo_ring

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# FLOORPLAN
# The offsets below are the generator's finger, gate contact and guard bar
# positions for these sizes, relative to each device origin.
# Stage NMOS sit above the vss rail, stage PMOS below the rail rail, and the
# node tracks run in the channel between them. The level shifter copies and
# the dummy nfets hang below the vss rail, the dummy and tap pfets beside
# each stage PMOS.
set pitch 10.0
set vss_bar -2.955                   ;# centre of the upper nfet guard bars on the vss rail
set low_bar -3.555                   ;# centre of the hanging nfet guard bars, clear of the upper rings
set track_pitch 0.8

# The generator centres each stage device on its origin, so the rows follow
# the finger widths: the NMOS guard bar stays on the vss rail, the tracks keep
# their clearance to both gate rows, and the PMOS side closes up behind them.
set n_row [expr {$vss_bar + $n_finger / 2 + 0.63}]    ;# stage NMOS origin
set n_gate [expr {$n_row + $n_finger / 2 + 0.12}]
set track_base [expr {$n_gate + 0.855}]
set p_gate [expr {$track_base + 6 * $track_pitch + 0.685}]
set p_stage [expr {$p_gate + $p_finger / 2 + 0.14}]   ;# stage PMOS origin
set p_row [expr {$p_stage + $p_finger / 2 - 2.675}]   ;# PMOS side reference
set top_bar [expr {$p_row + 3.33}]   ;# centre of every pfet guard bar on the top rails
set input_offset 0.8                 ;# input strap beside the output strap
set control 2.8                      ;# left edge of the enable and start devices

# MATCHING
# The stages are folded into the order 0 6 1 5 2 4 3, so every node crosses
# two column pitches and the closing wire from node6 back to stage 0 is as
# short as the rest. Each node track is drawn exactly 21.2 um long and
# stretched past its far strap where the stages are neighbours (node6 and
# tap). Every node carries one output strap, one input strap and the same
# dummy loads, with the tap inverter taking the dummy place on tap.
set order {0 6 1 5 2 4 3}
foreach stage {0 1 2 3 4 5 6} {
    set column($stage) [expr {20.0 + [lsearch $order $stage] * $pitch}]
}
set track_length [expr {2 * $pitch + 1.2}]
set node_names {node0 node1 node2 tap node4 node5 node6}

# STAGES
foreach stage {0 1 2 3 4 5 6} {
    set x $column($stage)
    place guevo_ring_stage_n $x $n_row
    place guevo_ring_stage_p $x $p_stage

    foreach k {-1.12 0 1.12} {
        rect m1 [expr {$x + $k - 0.115}] -2.9 [expr {$x + $k + 0.115}] -2.48
    }
    rect m1 [expr {$x - 0.985}] [expr {$n_gate - 0.115}] [expr {$x + 0.985}] [expr {$n_gate + 0.115}]
    foreach k {-0.56 0.56} {
        via1 [expr {$x + $k}] -0.155
    }
    hwire m2 [expr {$x - 0.56}] [expr {$x + 0.56}] -0.155
    via2 $x -0.155
    via1 [expr {$x + 0.25}] $n_gate h
    hwire m2 [expr {$x + 0.25}] [expr {$x + $input_offset}] $n_gate
    via2 [expr {$x + $input_offset}] $n_gate

    foreach k {-2.24 -1.12 0 1.12 2.24} {
        rect m1 [expr {$x + $k - 0.115}] [expr {$p_row + 2.855}] [expr {$x + $k + 0.115}] [expr {$p_row + 3.3}]
    }
    rect m1 [expr {$x - 2.105}] [expr {$p_gate - 0.115}] [expr {$x + 2.105}] [expr {$p_gate + 0.115}]
    foreach k {-1.68 -0.56 0.56 1.68} {
        via1 [expr {$x + $k}] [expr {$p_row + 0.18}]
    }
    hwire m2 [expr {$x - 1.68}] [expr {$x + 1.68}] [expr {$p_row + 0.18}]
    via2 $x [expr {$p_row + 0.18}]
    via1 [expr {$x + 0.25}] $p_gate h
    hwire m2 [expr {$x + 0.25}] [expr {$x + $input_offset}] $p_gate
    via2 [expr {$x + $input_offset}] $p_gate
    vwire m3 [expr {$x + $input_offset}] $n_gate $p_gate

    # Dummy or tap pfet, its well joined to the stage well
    set load_x [expr {$x + 4.27}]
    set strap_x [expr {$x + 5.17}]
    place guevo_ring_load_p $load_x [expr {$p_row + 2.175}]
    rect nwell [expr {$x + 3.0}] [expr {$p_row + 0.755}] [expr {$x + 3.3}] [expr {$p_row + 3.595}]
    rect m1 [expr {$load_x - 0.335}] [expr {$p_row + 2.855}] [expr {$load_x - 0.105}] [expr {$p_row + 3.3}]
    tie $load_x [expr {$p_row + 1.535}] $x h
    tie [expr {$load_x + 0.22}] [expr {$p_row + 2.355}] $strap_x

    # Dummy or tap nfet
    set small_x [expr {$x + 2.6}]
    place guevo_ring_load_n $small_x [expr {$low_bar - 0.84}]
    rect m1 [expr {$small_x - 0.335}] [expr {$low_bar - 0.475}] [expr {$small_x - 0.105}] [expr {$low_bar - 0.045}]
    tie $small_x [expr {$low_bar - 1.17}] $x h
    tie [expr {$small_x + 0.22}] [expr {$low_bar - 0.685}] $strap_x
    set output_bottom [expr {$low_bar - 1.17}]
    set strap_bottom [expr {$low_bar - 0.685}]

    # Level shifter input copies, not on tap
    if {$stage != 3} {
        set a_x [expr {$x - 1.9}]
        set b_x [expr {$x + 0.4}]
        place guevo_ring_shifter_n $a_x [expr {$low_bar - 2.63}]
        place guevo_ring_shifter_n $b_x [expr {$low_bar - 2.63}]
        foreach device_x [list $a_x $b_x] {
            foreach k {-0.22 0.22} {
                rect m1 [expr {$device_x + $k - 0.115}] [expr {$low_bar - 0.475}] [expr {$device_x + $k + 0.115}] [expr {$low_bar - 0.045}]
            }
        }
        tie $a_x [expr {$low_bar - 4.75}] $x h
        rect m1 [expr {$b_x - 0.145}] [expr {$low_bar - 5.455}] [expr {$b_x + 0.145}] [expr {$low_bar - 4.635}]
        tie $b_x [expr {$low_bar - 5.295}] $strap_x
        set output_bottom [expr {$low_bar - 4.75}]
        set strap_bottom [expr {$low_bar - 5.295}]
    }

    vwire m3 $x $output_bottom [expr {$p_row + 1.535}]
    vwire m3 $strap_x $strap_bottom [expr {$p_row + 2.355}]
    if {$stage == 3} {
        label_net tap m3 $x 1.0 1
        label_net tap_b m3 $strap_x 1.0 1
    } else {
        label_net node$stage m3 $x 1.0
    }
}

# NODE TRACKS
foreach stage {0 1 2 3 4 5 6} {
    set next [expr {($stage + 1) % 7}]
    set output_x $column($stage)
    set input_x [expr {$column($next) + $input_offset}]
    set y [expr {$track_base + $stage * $track_pitch}]
    if {$stage == 3} {
        set end [expr {max($output_x, $input_x) + 0.2}]
        set start [expr {$end - $track_length}]
    } else {
        set start [expr {min($output_x, $input_x) - 0.2}]
        set end [expr {$start + $track_length}]
    }
    rect m2 $start [expr {$y - 0.14}] $end [expr {$y + 0.14}]
    via2 $output_x $y
    via2 $input_x $y
}

# ENABLE, CLAMP AND START
set enable_x [expr {$control + 1.2}]
set clamp_x [expr {$control + 3.6}]
set sense_x [expr {$control + 6.0}]
set start_x [expr {$column(0) - 3.2}]
set sense_p_x [expr {$control + 7.235}]
set en_strap [expr {$control + 0.3}]
set en_b_strap [expr {$control + 2.4}]
set rail_strap [expr {$control + 4.8}]
set hold_strap [expr {$control + 7.6}]
set rail_riser [expr {$column(0) - 4.0}]
set rail_track 5.5

foreach device_x [list $enable_x $clamp_x $sense_x $start_x] {
    place guevo_ring_small_n $device_x -2.115
    rect m1 [expr {$device_x - 0.335}] -2.9 [expr {$device_x - 0.105}] -2.48
}
place guevo_ring_enable_p $enable_x [expr {$p_row + 2.255}]
place guevo_ring_sense_p $sense_p_x [expr {$p_row + 2.465}]
rect nwell [expr {$control + 2.1}] [expr {$p_row + 1.4}] [expr {$control + 2.4}] [expr {$p_row + 3.595}]
rect m1 [expr {$enable_x - 0.335}] [expr {$p_row + 2.855}] [expr {$enable_x - 0.105}] [expr {$p_row + 3.3}]
rect m1 [expr {$sense_p_x - 4.26}] [expr {$p_row + 2.855}] [expr {$sense_p_x - 4.03}] [expr {$p_row + 3.3}]

tie $enable_x -1.785 $en_strap h
tie $enable_x [expr {$p_row + 1.695}] $en_strap h
vwire m3 $en_strap -1.785 [expr {$p_row + 1.695}]

tie [expr {$enable_x + 0.22}] -2.27 $en_b_strap
tie $clamp_x -1.785 $en_b_strap h
tie [expr {$enable_x + 0.22}] [expr {$p_row + 2.435}] $en_b_strap
vwire m3 $en_b_strap -2.27 [expr {$p_row + 2.435}]

tie [expr {$clamp_x + 0.22}] -2.27 $rail_strap
tie $sense_x -1.785 $rail_strap h
via1 [expr {$control + 5.35}] [expr {$p_row + 2.115}] h h
hwire m2 [expr {$control + 5.35}] $rail_strap [expr {$p_row + 2.115}]
via2 $rail_strap [expr {$p_row + 2.115}]
vwire m3 $rail_strap -2.27 [expr {$p_row + 2.115}]
hwire m2 $rail_strap $rail_riser $rail_track
via2 $rail_strap $rail_track
via2 $rail_riser $rail_track
via2 $rail_riser $top_bar
vwire m3 $rail_riser $rail_track $top_bar

tie [expr {$sense_x + 0.22}] -2.27 $hold_strap
tie $start_x -1.785 $hold_strap h
tie [expr {$sense_p_x + 4.145}] [expr {$p_row + 2.645}] $hold_strap
vwire m3 $hold_strap -2.27 [expr {$p_row + 2.645}]

# The start device pulls stage 0's drain directly, below its drain bar.
via1 [expr {$start_x + 0.22}] -2.27
hwire m2 [expr {$start_x + 0.22}] [expr {$column(0) - 0.56}] -2.27
via1 [expr {$column(0) - 0.56}] -2.27

label_net en m3 $en_strap 1.0 1
label_net en_b m3 $en_b_strap 1.0
label_net hold m3 $hold_strap 1.0

# SUPPLY RAILS
set right_end [expr {$column(3) + 5.6}]
rect m2 2.5 [expr {$low_bar - 0.245}] $right_end [expr {$vss_bar + 0.245}]
rect m2 [expr {$column(0) - 4.2}] [expr {$top_bar - 0.25}] $right_end [expr {$top_bar + 0.25}]
rect m2 2.5 [expr {$top_bar - 0.25}] [expr {$column(0) - 4.6}] [expr {$top_bar + 0.25}]

# The guard bars are in the device cells, so the via overlap is painted here too.
proc bar_vias {x half y} {
    rect m1 [expr {$x - $half + 0.07}] [expr {$y - 0.13}] [expr {$x + $half - 0.07}] [expr {$y + 0.13}]
    rect via1 [expr {$x - $half + 0.1}] [expr {$y - 0.13}] [expr {$x + $half - 0.1}] [expr {$y + 0.13}]
}
foreach stage {0 1 2 3 4 5 6} {
    set x $column($stage)
    bar_vias $x 1.665 $vss_bar
    bar_vias [expr {$x + 2.6}] 0.765 $low_bar
    if {$stage != 3} {
        bar_vias [expr {$x - 1.9}] 0.765 $low_bar
        bar_vias [expr {$x + 0.4}] 0.765 $low_bar
    }
    bar_vias $x 2.785 $top_bar
    bar_vias [expr {$x + 4.27}] 0.765 $top_bar
}
foreach device_x [list $enable_x $clamp_x $sense_x $start_x] {
    bar_vias $device_x 0.765 $vss_bar
}
bar_vias $enable_x 0.765 $top_bar
bar_vias $sense_p_x 4.69 $top_bar

label_net vss m2 10.0 $vss_bar 1
label_net rail m2 [expr {$column(0) - 2.0}] $top_bar 1
label_net vdd m2 5.0 $top_bar 1

# OUTPUT
gds write guevo_ring
quit -noprompt
