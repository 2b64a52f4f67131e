# RULES AND HELPERS
# Coordinates are in um. The NMOS row has its guard rings on y = 0, the PMOS
# row has its guard rings under y = top, and the routing channel lies between.
set top 12.2
set well_bottom 9.5             ;# under the tallest PMOS ring
set track_en 6.8
set track_low 7.8
set track_high 8.8
set tap_jog 5.9                 ;# above the input pair's guard rings

drc off
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Wires run between centres and do not pass their end points.
proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc text {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
}

# DEVICE CELLS
# One cell a size from the kit's generator. The NMOS gate contact faces the
# channel above and the PMOS gate contact the channel below. Only the guard
# ring's side under the rail carries first metal: with a second side the
# generator's corner contacts break the contact spacing rule.
proc device_cell {kind w l} {
    set name [string map {. p} guevo_ls_${kind}_w${w}_l${l}]
    if {[cellname list exists $name] ne "0"} {
        return $name
    }
    if {$kind eq "nfet"} {
        set options {topc 1 botc 0 viagb 100}
    } else {
        set options {topc 0 botc 1 viagt 100}
    }
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] [list w $w l $l] $options]
    cellname create $name
    pushstack $name
    sky130::sky130_fd_pr__${kind}_01v8_draw $parameters
    popstack
    return $name
}

# Places one device by the x of its drain, with the drain toward +x (side 1)
# or -x (side -1), runs its source strip into the rail and returns the centres
# of its drain and gate contacts.
proc device {instance kind w l drain_x side} {
    global top
    set cell [device_cell $kind $w $l]
    set contact_x [expr {$l / 2.0 + 0.145}]
    if {$kind eq "nfet"} {
        set center_y [expr {$w / 2.0 + 0.715}]
        set diffusion_y [expr {$center_y - 0.155}]
        set gate_y [expr {$diffusion_y + $w / 2.0 + 0.275}]
        set rail_y 0.1
    } else {
        set center_y [expr {$top - $w / 2.0 - 0.74}]
        set diffusion_y [expr {$center_y + 0.18}]
        set gate_y [expr {$diffusion_y - $w / 2.0 - 0.32}]
        set rail_y [expr {$top - 0.1}]
    }
    set center_x [expr {$drain_x - $side * $contact_x}]

    box [um $center_x] [um $center_y] [um $center_x] [um $center_y]
    if {$side > 0} {
        getcell $cell child 0 0 parent [um $center_x] [um $center_y]
    } else {
        getcell $cell h child 0 0 parent [um $center_x] [um $center_y]
    }
    identify $instance

    vertical metal1 [expr {$center_x - $side * $contact_x}] $diffusion_y $rail_y 0.23
    via1 $drain_x $diffusion_y
    return [list $drain_x $diffusion_y $center_x $gate_y]
}

# TOP CELL
cellname create guevo_ls
load guevo_ls
box 0 0 0 0

# PLACEMENT
# XINA and XINB, and XLATCHA and XLATCHB, are mirror images about x = 0 with
# their drains toward the axis, so outb and out each rise on one straight
# second-metal line at x = -1.2 and +1.2 um. The cross-coupling runs on two
# adjacent third-metal tracks, each 4.05 um from its drain line to the other
# latch gate, and the two gate stubs differ only by the 1 um track pitch.
# Enable inverter and XPARKN sit on the outb side, XPARKP and the output
# inverter on the out side.
lassign [device XINA nfet 4 0.15 -1.2 1] ina_x ina_y ina_gate_x ina_gate_y
lassign [device XINB nfet 4 0.15 1.2 -1] inb_x inb_y inb_gate_x inb_gate_y
lassign [device XLATCHA pfet 0.42 2 -1.2 1] latcha_x latcha_y latcha_gate_x latcha_gate_y
lassign [device XLATCHB pfet 0.42 2 1.2 -1] latchb_x latchb_y latchb_gate_x latchb_gate_y
lassign [device XPARKN nfet 0.42 0.15 -5.6 1] parkn_x parkn_y parkn_gate_x parkn_gate_y
lassign [device XPARKP pfet 0.42 0.15 5.6 -1] parkp_x parkp_y parkp_gate_x parkp_gate_y
lassign [device XENN nfet 0.42 0.15 -8.15 1] enn_x enn_y enn_gate_x enn_gate_y
lassign [device XENP pfet 0.84 0.15 -8.15 1] enp_x enp_y enp_gate_x enp_gate_y
lassign [device XOUTN nfet 1 0.15 8.15 -1] outn_x outn_y outn_gate_x outn_gate_y
lassign [device XOUTP pfet 1 0.15 8.15 -1] outp_x outp_y outp_gate_x outp_gate_y

# WELL AND RAILS
select top cell
lassign [box values] left bottom right upper
set left [magic::i2u $left]
set right [magic::i2u $right]
rect nwell [expr {$left + 0.1}] $well_bottom [expr {$right - 0.1}] [expr {$top + 0.18}]
rect metal1 $left -0.5 $right 0.1
rect metal1 $left [expr {$top - 0.1}] $right [expr {$top + 0.5}]

# ENABLE INVERTER
vertical metal1 $enn_gate_x $enn_gate_y $enp_gate_y 0.3
vertical metal2 $enn_x $enn_y $enp_y 0.32
horizontal metal1 $track_en $enn_gate_x [expr {$enn_x - 0.8}] 0.3
stack [expr {$enn_x - 0.8}] $track_en
via2 $enn_x $track_high

# PARK DEVICES
vertical metal1 $parkn_gate_x $parkn_gate_y $track_high 0.3
stack $parkn_gate_x $track_high
vertical metal2 $parkn_x $parkn_y $track_low 0.32
via2 $parkn_x $track_low
vertical metal1 $parkp_gate_x $parkp_gate_y $track_en 0.3
stack $parkp_gate_x $track_en
vertical metal2 $parkp_x $parkp_y $track_high 0.32
via2 $parkp_x $track_high

# INPUT PAIR AND LATCH
vertical metal2 $ina_x $ina_y $latcha_y 0.32
vertical metal2 $inb_x $inb_y $latchb_y 0.32
via2 $ina_x $track_low
via2 $inb_x $track_high
set latcha_stub [expr {$latcha_x - 1.645}]
set latchb_stub [expr {$latchb_x + 1.645}]
vertical metal1 $latcha_stub $latcha_gate_y $track_high 0.3
stack $latcha_stub $track_high
vertical metal1 $latchb_stub $latchb_gate_y $track_low 0.3
stack $latchb_stub $track_low

# INPUTS TO THE LOWER EDGE
foreach {gate_x gate_y drain_x name} [list $ina_gate_x $ina_gate_y $ina_x tap $inb_gate_x $inb_gate_y $inb_x tap_b] {
    set side [expr {$drain_x > $gate_x ? -1 : 1}]
    set pin_x [expr {$drain_x + $side * 0.7}]
    vertical metal1 $gate_x $gate_y $tap_jog 0.3
    horizontal metal1 $tap_jog $gate_x $pin_x 0.3
    via1 $pin_x $tap_jog
    vertical metal2 $pin_x $tap_jog -0.5 0.32
    text $name metal2 $pin_x -0.3
}

# OUTPUT INVERTER
vertical metal1 $outn_gate_x $outn_gate_y $outp_gate_y 0.3
vertical metal2 $outn_x $outn_y $outp_y 0.32
horizontal metal1 $track_high $outn_gate_x [expr {$outn_x + 0.8}] 0.3
stack [expr {$outn_x + 0.8}] $track_high

# THIRD-METAL TRACKS
horizontal metal3 $track_en [expr {$enn_x - 0.8}] $parkp_gate_x 0.4
horizontal metal3 $track_high $enn_x $parkn_gate_x 0.4
horizontal metal3 $track_low $parkn_x $latchb_stub 0.4
horizontal metal3 $track_high $latcha_stub [expr {$outn_x + 0.8}] 0.4

# LABELS
text vdd metal1 0 [expr {$top + 0.2}]
text vss metal1 0 -0.2
text en metal1 $enn_gate_x $track_low
text clk32 metal2 $outn_x $track_low
text out metal3 0 $track_high
text outb metal3 0 $track_low
text en_b metal3 [expr {($enn_x + $parkn_gate_x) / 2.0}] $track_high

set index 1
foreach name {vdd vss en tap tap_b clk32} {
    select clear
    findlabel $name
    port make $index
    incr index
}

# OUTPUT
select clear
gds write guevo_ls.gds
quit -noprompt
