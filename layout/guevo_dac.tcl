drc off

# DRAWING HELPERS

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}

proc vertical {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# contact strip to a track
proc stub {x top y} {
    vertical m1 $x $top $y 0.23
    via1 $x $y
}

# tap stripe tied at its strap
proc tap {kind x1 x2 y xstrap} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$xstrap + 0.085}] [expr {$y + 0.085}]
    mcon $xstrap $y
}

proc place {cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc label_on {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# DEVICE CELLS
# Each cell holds one device as the generator draws it. The diffusion box is read back,
# so the wiring below follows the generator rather than copied numbers.

proc device {cell kind params} {
    load $cell
    set defaults [sky130::sky130_fd_pr__${kind}_defaults]
    sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults $params]
    box values -40um -40um 40um 40um
    select clear
    select area [expr {$kind eq "nfet_01v8" ? "ndiff" : "pdiff"}]
    set scale [cif scale out]
    set diffusion {}
    foreach value [select bbox] {
        lappend diffusion [expr {$value * $scale}]
    }
    select clear
    return $diffusion
}

set unit [device guevo_dac_unit pfet_01v8 {w 0.42 l 5.5 nf 1 guard 0 topc 1 botc 0}]
set logicp [device guevo_dac_logicp pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set logicn [device guevo_dac_logicn nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set switch_widths {0.42 0.84 1.68 3.36 6.72 13.44}
for {set k 0} {$k < 6} {incr k} {
    set switch($k) [device guevo_dac_switch$k pfet_01v8 [list w [lindex $switch_widths $k] l 0.15 nf 1 guard 0 topc 0 botc 1]]
}

load guevo_dac

# UNIT ARRAY
# 14 x 14 units at one pitch and orientation, row 0 at the top. The outer ring is dummies
# (gate, source and drain on vdd). The next two rings hold the 80 base units on rail. The
# 8 x 8 centre holds the binary legs, mirrored about both centre lines, so every leg of
# two or more units has its centroid at the array centre. Leg 0 and one dummy take two
# opposite corners of the central four cells and leg 1 the other two.

set pitch_x 6.5
set pitch_y 4.32
set quadrant {
    {4 5 4 5}
    {5 4 5 3}
    {4 5 2 5}
    {5 3 5 centre}
}
set centre_cells {{3 3} leg0 {3 4} leg1 {4 3} leg1 {4 4} vdd}

proc unit_net {i j} {
    global quadrant centre_cells
    set ring [expr {min($i, $j, 13 - $i, 13 - $j)}]
    if {$ring == 0} {return vdd}
    if {$ring < 3} {return rail}
    set ci [expr {$i - 3}]
    set cj [expr {$j - 3}]
    set a [expr {$ci < 4 ? $ci : 7 - $ci}]
    set b [expr {$cj < 4 ? $cj : 7 - $cj}]
    set leg [lindex $quadrant $a $b]
    if {$leg eq "centre"} {return [dict get $centre_cells [list $ci $cj]]}
    return leg$leg
}

# first-metal straps, one per net
set straps {vdd rail vbp leg5 leg4 leg3 leg2 leg1 leg0 vss}
set strap_x0 89.0
foreach net $straps {
    set strap($net) [expr {$strap_x0 + 0.6 * [lsearch $straps $net]}]
}
set tracks {vdd rail leg5 leg4 leg3 leg2 leg1 leg0}

set dx1 [lindex $unit 0]
set dx2 [lindex $unit 2]
set dy1 [lindex $unit 1]
set dy2 [lindex $unit 3]
set drain_x [expr {$dx1 + 0.145}]
set source_x [expr {$dx2 - 0.145}]
set gate_y [expr {$dy2 + 0.32}] ;# pfet gate contact above the diffusion
set left_edge [expr {$dx1 - 0.3}]
set right_edge [expr {13 * $pitch_x + $dx2}]

for {set i 0} {$i < 14} {incr i} {
    set y [expr {-$pitch_y * $i}]
    set used {vdd}
    for {set j 0} {$j < 14} {incr j} {
        set x [expr {$pitch_x * $j}]
        set net [unit_net $i $j]
        if {[lsearch $used $net] < 0} {lappend used $net}
        place guevo_dac_unit $x $y
        set net_y [expr {$y + $dy1 - 0.21 - 0.42 * [lsearch $tracks $net]}]
        set vdd_y [expr {$y + $dy1 - 0.21}]
        stub [expr {$x + $drain_x}] [expr {$y + $dy2}] $net_y
        stub [expr {$x + $source_x}] [expr {$y + $dy2}] $vdd_y
        if {$net eq "vdd"} {
            # dummy gate tied to its source
            rect m1 [expr {$x + $source_x - 0.3}] $vdd_y [expr {$x + $source_x + 0.16}] [expr {$y + $gate_y + 0.115}]
        } else {
            via1 $x [expr {$y + $gate_y}]
        }
    }

    # row tracks
    foreach net $used {
        set track_y [expr {$y + $dy1 - 0.21 - 0.42 * [lsearch $tracks $net]}]
        track $track_y $left_edge [expr {$strap($net) + 0.16}]
        via1 $strap($net) $track_y
    }
    if {[llength $used] > 1} {
        track [expr {$y + $gate_y}] $left_edge [expr {$strap(vbp) + 0.16}]
        via1 $strap(vbp) [expr {$y + $gate_y}]
    }

    # well tap under the row
    tap n [expr {$dx1 - 0.1}] [expr {$right_edge + 0.1}] [expr {$y + $dy1 - 0.525}] $strap(vdd)
}
set array_top [expr {$gate_y + 0.6}]
set array_bottom [expr {-$pitch_y * 13 + $dy1 - 0.525 - 0.6}]
rect nwell [expr {$dx1 - 0.6}] [expr {$array_top - 0.2}] [expr {$right_edge + 0.6}] $array_bottom

# LEG SWITCHES
# Each switch sits in its bit's column below the array, drain up to the rail track and
# source up to its leg's track; the gate leaves at the bottom towards its NAND2.

set logic_x 62.0
set column 4.0
set switch_track_y -58.0
set switch_top -62.1
set switch_tracks {rail leg0 leg1 leg2 leg3 leg4 leg5}
foreach net $switch_tracks {
    set switch_track($net) [expr {$switch_track_y - 0.42 * [lsearch $switch_tracks $net]}]
    track $switch_track($net) [expr {$logic_x + 0.3}] [expr {$strap($net) + 0.16}]
    via1 $strap($net) $switch_track($net)
}
tap n [expr {$logic_x + 0.2}] [expr {$logic_x + 6 * $column - 0.2}] [expr {$switch_top + 0.7}] $strap(vdd)

for {set k 0} {$k < 6} {incr k} {
    set base [expr {$logic_x + $column * $k}]
    set x [expr {$base + 0.8}]
    set box $switch($k)
    set y [expr {$switch_top - [lindex $box 3]}]
    place guevo_dac_switch$k $x $y
    stub [expr {$x + [lindex $box 0] + 0.145}] $switch_top $switch_track(rail)
    stub [expr {$x + [lindex $box 2] - 0.145}] $switch_top $switch_track(leg$k)
    set gate_pad($k) [expr {$y + [lindex $box 1] - 0.32}]
    via1 $x $gate_pad($k)
    track $gate_pad($k) [expr {$x - 0.16}] [expr {$base + 3.3 + 0.185}]
    via2 [expr {$base + 3.3}] $gate_pad($k)
}

# SWITCH DRIVE
# One NAND2 per bit under its switch. Pull-up pair A (en) and B (trim bit) on vdd;
# pull-down stack A (trim bit, on the output) over B (en, on vss).

set en_upper -77.0
set trim_upper -77.42
set output_upper -79.1
set vdd_logic -79.52
set en_lower -80.1
set trim_lower -80.52
set output_lower -82.15
set stack -82.57
set vss_logic -82.99

set p_top [expr {$trim_upper - 0.5 - 0.32}]
set n_top [expr {$trim_lower - 0.5 - 0.275}]
set p_y [expr {$p_top - [lindex $logicp 3]}]
set n_y [expr {$n_top - [lindex $logicn 3]}]
set p_left [lindex $logicp 0]
set p_right [lindex $logicp 2]
set n_left [lindex $logicn 0]
set n_right [lindex $logicn 2]
set logic_end [expr {$logic_x + 6 * $column}]

track $en_upper [expr {$logic_x - 1.2}] [expr {$logic_end - 0.5}]
track $en_lower [expr {$logic_x - 1.2}] [expr {$logic_end - 0.5}]
via2 [expr {$logic_x - 1.0}] $en_upper
via2 [expr {$logic_x - 1.0}] $en_lower
vertical m3 [expr {$logic_x - 1.0}] $en_upper $en_lower
label_on en m3 [expr {$logic_x - 1.15}] [expr {$en_lower + 0.2}] [expr {$logic_x - 0.85}] [expr {$en_upper - 0.2}]

track $vdd_logic [expr {$logic_x + 0.3}] [expr {$strap(vdd) + 0.16}]
via1 $strap(vdd) $vdd_logic
track $vss_logic [expr {$logic_x + 0.3}] [expr {$strap(vss) + 0.16}]
via1 $strap(vss) $vss_logic
tap n [expr {$logic_x + 0.2}] [expr {$logic_end - 0.2}] -76.445 $strap(vdd)
tap p [expr {$logic_x + 0.2}] [expr {$logic_end - 0.2}] -83.695 $strap(vss)
rect nwell [expr {$logic_x - 0.4}] [expr {$array_bottom + 0.1}] [expr {$logic_end + 0.4}] -79.8

for {set k 0} {$k < 6} {incr k} {
    set base [expr {$logic_x + $column * $k}]
    set xa [expr {$base + 0.8}]
    set xb [expr {$base + 2.2}]
    set xt [expr {$base + 1.5}]
    set xg [expr {$base + 3.3}]

    # pull-up pair
    place guevo_dac_logicp $xa $p_y
    place guevo_dac_logicp $xb $p_y
    foreach {x gate} [list $xa $en_upper $xb $trim_upper] {
        vertical m1 $x [expr {$p_top + 0.32}] $gate 0.29
        via1 $x $gate
        stub [expr {$x + $p_left + 0.145}] $p_top $output_upper
        stub [expr {$x + $p_right - 0.145}] $p_top $vdd_logic
    }
    track $trim_upper [expr {$xt - 0.2}] [expr {$xb + 0.16}]
    track $output_upper [expr {$xa + $p_left - 0.02}] [expr {$xg + 0.185}]

    # pull-down stack
    place guevo_dac_logicn $xa $n_y
    place guevo_dac_logicn $xb $n_y
    foreach {x gate} [list $xa $en_lower $xb $trim_lower] {
        vertical m1 $x [expr {$n_top + 0.275}] $gate 0.29
        via1 $x $gate
    }
    stub [expr {$xb + $n_left + 0.145}] $n_top $output_lower
    stub [expr {$xb + $n_right - 0.145}] $n_top $stack
    stub [expr {$xa + $n_left + 0.145}] $n_top $stack
    stub [expr {$xa + $n_right - 0.145}] $n_top $vss_logic
    track $trim_lower [expr {$xt - 0.2}] [expr {$xb + 0.16}]
    track $output_lower [expr {$xb + $n_left - 0.02}] [expr {$xg + 0.185}]
    track $stack [expr {$xa + $n_left - 0.02}] [expr {$xb + $n_right + 0.02}]

    # trim input and switch gate lines
    via2 $xt $trim_upper
    via2 $xt $trim_lower
    vertical m3 $xt $trim_upper $trim_lower
    label_on t$k m3 [expr {$xt - 0.15}] [expr {$trim_lower + 0.2}] [expr {$xt + 0.15}] [expr {$trim_upper - 0.2}]
    via2 $xg $output_upper
    via2 $xg $output_lower
    vertical m3 $xg $gate_pad($k) $output_lower
    label_on gate$k m3 [expr {$xg - 0.15}] [expr {$output_lower + 0.2}] [expr {$xg + 0.15}] [expr {$output_upper - 0.2}]
}

# STRAPS AND PORTS

set top_y [expr {$gate_y + 0.3}]
foreach net $straps {
    switch $net {
        vdd {set low [expr {$vdd_logic - 0.3}]}
        vbp {set low [expr {-$pitch_y * 12 + $gate_y - 0.2}]}
        default {set low [expr {$switch_track_y - 2.8}]}
    }
    if {$net eq "vss"} {
        set high [expr {$vss_logic + 0.2}]
        set low [expr {$vss_logic - 0.9}]
    } else {
        set high $top_y
    }
    vertical m1 $strap($net) $high $low 0.32
    label_on $net m1 [expr {$strap($net) - 0.1}] [expr {$high - 0.7}] [expr {$strap($net) + 0.1}] [expr {$high - 0.5}]
}

select top cell
puts "BOUNDS [box values]"
save guevo_dac
gds write guevo_dac.gds
quit -noprompt
