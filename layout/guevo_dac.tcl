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

# tap stripe with its contact anywhere along it
proc well_tap {kind x1 x2 y xstrap} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {min($x1 + 0.04, $xstrap - 0.085)}] [expr {$y - 0.085}] [expr {max($x2 - 0.04, $xstrap + 0.085)}] [expr {$y + 0.085}]
    mcon $xstrap $y
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
set casbias [device guevo_dac_casbias pfet_01v8 {w 0.42 l 16 nf 1 guard 0 topc 1 botc 0}]
set cascode [device guevo_dac_cascode pfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}]
set nshort [device guevo_dac_nshort nfet_01v8 {w 1 l 2 nf 1 guard 0 topc 0 botc 1}]
set nlong [device guevo_dac_nlong nfet_01v8 {w 1 l 4 nf 1 guard 0 topc 0 botc 1}]
set sink [device guevo_dac_sink nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 0 botc 1}]
load guevo_dac_miller
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11 l 11}]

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

# LEG AND DUMP SWITCHES
# Each bit has a column in two blocks of six, its leg switch to the rail on the right and the
# copy to dump on the left. A switch's drain and source go up to their tracks, and its gate
# leaves at the bottom towards its NAND2.

set logic_x 62.0
set dump_x 37.0
set column 4.0
set switch_track_y -58.0
set switch_top -62.1
set switch_tracks {rail leg0 leg1 leg2 leg3 leg4 leg5 dump}
foreach net $switch_tracks {
    set switch_track($net) [expr {$switch_track_y - 0.42 * [lsearch $switch_tracks $net]}]
}
track $switch_track(rail) [expr {$logic_x + 0.3}] [expr {$strap(rail) + 0.16}]
via1 $strap(rail) $switch_track(rail)
foreach net {leg0 leg1 leg2 leg3 leg4 leg5} {
    track $switch_track($net) [expr {$dump_x + 0.3}] [expr {$strap($net) + 0.16}]
    via1 $strap($net) $switch_track($net)
}
set logic_end [expr {$logic_x + 6 * $column}]
tap n [expr {$dump_x + 0.2}] [expr {$logic_end - 0.2}] [expr {$switch_top + 0.7}] $strap(vdd)

foreach {block drain_net} [list $logic_x rail $dump_x dump] {
    for {set k 0} {$k < 6} {incr k} {
        set base [expr {$block + $column * $k}]
        set x [expr {$base + 0.8}]
        set box $switch($k)
        set y [expr {$switch_top - [lindex $box 3]}]
        place guevo_dac_switch$k $x $y
        set drain_stub [expr {$x + [lindex $box 0] + 0.145}]
        stub $drain_stub $switch_top $switch_track($drain_net)
        stub [expr {$x + [lindex $box 2] - 0.145}] $switch_top $switch_track(leg$k)
        set gate_pad($block,$k) [expr {$y + [lindex $box 1] - 0.32}]
        via1 $x $gate_pad($block,$k)
        track $gate_pad($block,$k) [expr {$x - 0.16}] [expr {$base + 3.3 + 0.185}]
        via2 [expr {$base + 3.3}] $gate_pad($block,$k)
    }
}

# SWITCH DRIVE
# One NAND2 per switch under it. Pull-up pair A (en) and B (input) on vdd; pull-down stack
# A (input, on the output) over B (en, on vss). A leg switch's NAND2 takes its trim bit, and
# the dump switch's takes the leg switch's gate, which reaches it on a track under the rows.

set en_upper -77.0
set trim_upper -77.42
set output_upper -79.1
set vdd_logic -79.52
set en_lower -80.1
set trim_lower -80.52
set output_lower -82.15
set stack -82.57
set vss_logic -82.99
set gate_track_y -85.0

set p_top [expr {$trim_upper - 0.5 - 0.32}]
set n_top [expr {$trim_lower - 0.5 - 0.275}]
set p_y [expr {$p_top - [lindex $logicp 3]}]
set n_y [expr {$n_top - [lindex $logicn 3]}]
set p_left [lindex $logicp 0]
set p_right [lindex $logicp 2]
set n_left [lindex $logicn 0]
set n_right [lindex $logicn 2]

track $en_upper [expr {$dump_x - 1.2}] [expr {$logic_end - 0.5}]
track $en_lower [expr {$dump_x - 1.2}] [expr {$logic_end - 0.5}]
via2 [expr {$dump_x - 1.0}] $en_upper
via2 [expr {$dump_x - 1.0}] $en_lower
vertical m3 [expr {$dump_x - 1.0}] $en_upper $en_lower
label_on en m3 [expr {$dump_x - 1.15}] [expr {$en_lower + 0.2}] [expr {$dump_x - 0.85}] [expr {$en_upper - 0.2}]

track $vdd_logic [expr {$dump_x + 0.3}] [expr {$strap(vdd) + 0.16}]
via1 $strap(vdd) $vdd_logic
track $vss_logic [expr {$dump_x + 0.3}] [expr {$strap(vss) + 0.16}]
via1 $strap(vss) $vss_logic
tap n [expr {$dump_x + 0.2}] [expr {$logic_end - 0.2}] -76.445 $strap(vdd)
tap p [expr {$dump_x + 0.2}] [expr {$logic_end - 0.2}] -83.695 $strap(vss)
rect nwell [expr {$dump_x - 0.4}] [expr {$array_bottom + 0.1}] [expr {$logic_end + 0.4}] -79.8

foreach block [list $logic_x $dump_x] {
    for {set k 0} {$k < 6} {incr k} {
        set base [expr {$block + $column * $k}]
        set xa [expr {$base + 0.8}]
        set xb [expr {$base + 2.2}]
        set xt [expr {$base + 1.5}]
        set xg [expr {$base + 3.3}]
        set gate_track [expr {$gate_track_y - 0.42 * $k}]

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

        # input and switch gate lines
        via2 $xt $trim_upper
        via2 $xt $trim_lower
        via2 $xg $output_upper
        via2 $xg $output_lower
        if {$block == $logic_x} {
            vertical m3 $xt $trim_upper $trim_lower
            label_on t$k m3 [expr {$xt - 0.15}] [expr {$trim_lower + 0.2}] [expr {$xt + 0.15}] [expr {$trim_upper - 0.2}]
            vertical m3 $xg $gate_pad($block,$k) $gate_track
            via2 $xg $gate_track
            label_on gate$k m3 [expr {$xg - 0.15}] [expr {$output_lower + 0.2}] [expr {$xg + 0.15}] [expr {$output_upper - 0.2}]
            set gate_end($k) [expr {$xg + 0.185}]
        } else {
            vertical m3 $xt $trim_upper $gate_track
            via2 $xt $gate_track
            vertical m3 $xg $gate_pad($block,$k) $output_lower
            label_on steer$k m3 [expr {$xg - 0.15}] [expr {$output_lower + 0.2}] [expr {$xg + 0.15}] [expr {$output_upper - 0.2}]
            set gate_start($k) [expr {$xt - 0.185}]
        }
    }
}
for {set k 0} {$k < 6} {incr k} {
    track [expr {$gate_track_y - 0.42 * $k}] $gate_start($k) $gate_end($k)
}

# DUMP FOLLOWER
# One PMOS row over a bus of one track a net, and one NMOS row under it. Drains and sources
# go straight to the bus; a gate contact sits on the far side of its device, and its line
# crosses the channel to the bus. Dump reaches the bus and the Miller capacitor on a
# third-metal line from the dump switches' track, kept 1.34 um clear of the capacitor.

set bus_nets {vdd vbp tail_bias fold_rail fold_dump cascode out mirror dump tail rail vss}
foreach net $bus_nets {
    set bus($net) [expr {-90.0 - 0.42 * [lsearch $bus_nets $net]}]
    set bus_end($net) -2.9
}
foreach net {vdd vbp rail vss} {
    set bus_end($net) [expr {$strap($net) + 0.16}]
}
set pmos_bottom -89.0
set nmos_top -95.4

proc reach {net x} {
    global bus_end
    set bus_end($net) [expr {max($bus_end($net), $x + 0.2)}]
}

# one device: drain on its left contact, source on its right
proc follower_device {cell box x side drain gate source} {
    global bus pmos_bottom nmos_top
    lassign $box x1 y1 x2 y2
    if {$side eq "p"} {
        set y [expr {$pmos_bottom - $y1}]
        set contact_end [expr {$y + $y1 + 0.2}]
        set pad [expr {$y + $y2 + 0.32}]
    } else {
        set y [expr {$nmos_top - $y2}]
        set contact_end [expr {$y + $y2 - 0.2}]
        set pad [expr {$y + $y1 - 0.32}]
    }
    place $cell $x $y
    foreach {pin net} [list [expr {$x + $x1 + 0.145}] $drain [expr {$x + $x2 - 0.145}] $source] {
        stub $pin $contact_end $bus($net)
        reach $net $pin
    }
    vertical m1 $x $pad $bus($gate) 0.23
    via1 $x $bus($gate)
    reach $gate $x
    return [expr {$x + $x2}]
}

# PMOS row: fold sources as a common-centroid quad, then tail, keep and the cascode line
set unit_half [expr {([lindex $unit 2] - [lindex $unit 0]) / 2.0}]
set x 1.0
foreach net {fold_rail fold_dump fold_dump fold_rail tail_bias dump dump dump dump} {
    set right [follower_device guevo_dac_unit $unit $x p $net vbp vdd]
    set x [expr {$x + $pitch_x}]
}
set tap_end [expr {$right + 0.6 + [lindex $casbias 2] - [lindex $casbias 0] + 0.1}]
set right [follower_device guevo_dac_casbias $casbias [expr {$right + 0.6 - [lindex $casbias 0]}] p cascode cascode vdd]
set right [follower_device guevo_dac_cascode $cascode [expr {$right + 0.6 - [lindex $cascode 0]}] p out cascode fold_rail]
set right [follower_device guevo_dac_cascode $cascode [expr {$right + 0.6 - [lindex $cascode 0]}] p mirror cascode fold_dump]
set pmos_end $right
well_tap n -2.9 $tap_end -87.4 -2.6
vertical m1 -2.6 -87.4 $bus(vdd) 0.23
via1 -2.6 $bus(vdd)
rect nwell -3.3 [expr {$pmos_bottom - 0.5}] [expr {$pmos_end + 0.3}] -84.4

# NMOS row
set right -1.5
foreach {cell drain gate source} {
    nshort tail_bias tail_bias vss
    nshort cascode tail_bias vss
    nshort tail tail_bias vss
    nlong fold_rail rail tail
    nlong fold_dump dump tail
    nlong mirror mirror vss
    nlong out mirror vss
} {
    set box [set $cell]
    set right [follower_device guevo_dac_$cell $box [expr {$right + 0.6 - [lindex $box 0]}] n $drain $gate $source]
}
well_tap p -2.9 [expr {$right + 0.1}] -97.6 -2.6
vertical m1 -2.6 -97.6 $bus(vss) 0.23
via1 -2.6 $bus(vss)
follower_device guevo_dac_sink $sink [expr {$right + 0.6 - [lindex $sink 0]}] n dump out vss

# Miller capacitor, top plate on dump and bottom plate on out
set miller_x 14.0
set miller_y -72.0
place guevo_dac_miller $miller_x $miller_y
set dump_x3 [expr {$miller_x - 8.0}]
rect m4 [expr {$dump_x3 - 0.25}] [expr {$miller_y - 0.5}] [expr {$miller_x - 5.7}] [expr {$miller_y + 0.5}]
via3 $dump_x3 $miller_y
set out_x3 [expr {$miller_x + 5.4}]
vertical m3 $out_x3 [expr {$miller_y - 5.4}] $bus(out)
via2 $out_x3 $bus(out)
reach out $out_x3

# dump between the switches, the capacitor and the bus
track $switch_track(dump) [expr {$dump_x3 - 0.185}] [expr {$drain_stub + 0.16}]
via2 $dump_x3 $switch_track(dump)
vertical m3 $dump_x3 $switch_track(dump) $bus(dump)
via2 $dump_x3 $bus(dump)
label_on dump m3 [expr {$dump_x3 - 0.1}] [expr {$switch_track(dump) - 1.0}] [expr {$dump_x3 + 0.1}] [expr {$switch_track(dump) - 0.8}]

foreach net $bus_nets {
    set start -2.9
    if {$net eq "dump"} {set start [expr {$dump_x3 - 0.185}]}
    if {$net eq "out"} {set start [expr {$out_x3 - 0.185}]}
    track $bus($net) [expr {min($start, $bus_end($net) - 0.4)}] $bus_end($net)
}

# STRAPS AND PORTS
# vdd, vbp, the rail and vss run on down to the follower's bus.

set top_y [expr {$gate_y + 0.3}]
foreach net $straps {
    if {[info exists bus($net)]} {
        set low [expr {$bus($net) - 0.2}]
        via1 $strap($net) $bus($net)
    } else {
        set low [expr {$switch_track_y - 2.8}]
    }
    if {$net eq "vss"} {
        set high [expr {$vss_logic + 0.2}]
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
