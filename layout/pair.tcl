# cross-coupled nmos pair, one interdigitated row
# change the size here and in circuits/pair.spice together

source [file join [file dirname [info script]] finish.tcl]

# width and finger count of each side: short fingers keep the gate resistance low
# (doc/gate.rst), and each finger is drawn at width / fingers
set width 170
set fingers 40

# two-finger units sharing a drain, in ABBA groups of four units
if {$fingers % 4 != 0} {
    error "fingers per side must be a multiple of 4"
}
# the generator centres the diffusion, so each half finger must sit on the 5 nm grid
set finger_width [expr {double($width) / $fingers}]
if {abs($finger_width * 100 - round($finger_width * 100)) > 1e-6} {
    error "width / fingers must be a multiple of 0.01 um"
}
set finger_width [format %.2f $finger_width]

# gate pitch and pad offsets of the kit's generator at l = 0.15
set pitch 0.48
set gates [expr {2 * $fingers + 2}]
set half [expr {$finger_width / 2.0}]

proc strip_x {k} {
    global pitch gates
    return [expr {($k - $gates / 2) * $pitch}]
}

proc gate_x {j} {
    global pitch gates
    return [expr {($j - ($gates - 1) / 2.0) * $pitch}]
}

proc snap_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    paint $layer
}

proc clear_pad {x y} {
    foreach layer {m1 mcon} {
        box values [snap_um [expr {$x - 0.15}]]um [snap_um [expr {$y - 0.12}]]um [snap_um [expr {$x + 0.15}]]um [snap_um [expr {$y + 0.12}]]um
        erase $layer
    }
}

# metal1 to metal3 at one point
proc stack {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc device_of {unit} {
    if {$unit % 4 == 0 || $unit % 4 == 3} {return a}
    return b
}

# strap heights scale with the finger so that a resized row still fits
set drain_height [expr {0.16 * $finger_width}]
set tail_height [expr {0.3 * $finger_width}]
set bar_width 2.0
set riser_width 0.6

set drain_top [expr {$half - 0.3}]
set drain_bottom [expr {$drain_top - $drain_height}]
set bus_bottom [expr {$half + 0.11}]
set bus_top [expr {$half + 0.71}]
set rail_bottom [expr {$half + 1.2}]
set rail_top [expr {$half + 1.7}]
set rail_y [expr {$half + 1.45}]
set pad_y [expr {$half + 0.275}]
set strap_end [expr {[strip_x [expr {$gates - 2}]] + 0.3}]
set tail_end [expr {[strip_x $gates] + 0.3}]
set ring_x [expr {[strip_x $gates] + 0.145 + 0.425}]
set ring_y [expr {$half + 0.785}]
set riser_x [expr {$ring_x + 0.8}]

file delete -force pair.mag
load pair

# device row
box values 0 0 0 0
set device [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set device w $finger_width
dict set device l 0.15
dict set device nf $gates
dict set device guard 1
dict set device viasrc 0
dict set device viadrn 0
sky130::sky130_fd_pr__nfet_01v8_draw $device

# gate bridges
# at this length the generator contacts odd fingers on top and even fingers at the bottom.
# poly bridges at both ends join the two gates of a unit and both pads are wired, so every
# finger is fed from both ends. that cuts the gate resistance fourfold, and with it the
# capacitance of about gm x Rg x Cg that the gate resistance adds to the tank
for {set unit 0} {$unit < $fingers} {incr unit} {
    set first [gate_x [expr {2 * $unit + 1}]]
    set second [gate_x [expr {2 * $unit + 2}]]
    rect poly [expr {$first + 0.165}] [expr {$half + 0.11}] [expr {$second + 0.075}] [expr {$half + 0.44}]
    rect poly [expr {$first - 0.075}] [expr {-$half - 0.44}] [expr {$second - 0.165}] [expr {-$half - 0.11}]
}

# gate pads
# a: via to the tankn bus on top, stub to the tankn rail at the bottom
# b: via to the tankp bus at the bottom, stub to the tankp rail on top
for {set unit 0} {$unit < $fingers} {incr unit} {
    set first [gate_x [expr {2 * $unit + 1}]]
    set second [gate_x [expr {2 * $unit + 2}]]
    if {[device_of $unit] eq "a"} {
        set via_x $first
        set via_sign 1
        set stub_x $second
    } else {
        set via_x $second
        set via_sign -1
        set stub_x $first
    }
    set y1 [expr {$via_sign * ($half + 0.16)}]
    set y2 [expr {$via_sign * ($half + 0.42)}]
    rect m1 [expr {$via_x - 0.18}] [expr {min($y1, $y2)}] [expr {$via_x + 0.18}] [expr {max($y1, $y2)}]
    rect via1 [expr {$via_x - 0.13}] [expr {min($y1, $y2)}] [expr {$via_x + 0.13}] [expr {max($y1, $y2)}]
    set y1 [expr {-$via_sign * ($half + 0.16)}]
    set y2 [expr {-$via_sign * $rail_bottom}]
    rect m1 [expr {$stub_x - 0.145}] [expr {min($y1, $y2)}] [expr {$stub_x + 0.145}] [expr {max($y1, $y2)}]
}

# second licon on each gate pad
# the generator's licon sits on the end of the finger it pads; the second one goes into
# the bridge over the end of the other finger, 0.07 off its axis for the poly's 0.05
# enclosure at the bridge's far end, at the first one's height (0.19 from the diffusion).
# li and metal1 grow over it with a second mcon, so the two licons are in parallel and
# every finger end has one of its own: the licon share per finger goes from 1 to 1/2
for {set unit 0} {$unit < $fingers} {incr unit} {
    set first [gate_x [expr {2 * $unit + 1}]]
    set second [gate_x [expr {2 * $unit + 2}]]
    # top pad, on the first finger
    set x [expr {$second - 0.07}]
    rect li $first [expr {$half + 0.19}] [expr {$x + 0.165}] [expr {$half + 0.36}]
    rect m1 $first [expr {$half + 0.16}] [expr {$x + 0.145}] [expr {$half + 0.42}]
    rect polycont [expr {$x - 0.085}] [expr {$half + 0.19}] [expr {$x + 0.085}] [expr {$half + 0.36}]
    rect mcon [expr {$x - 0.085}] [expr {$half + 0.19}] [expr {$x + 0.085}] [expr {$half + 0.36}]
    # bottom pad, on the second finger: the point image
    set x [expr {$first + 0.07}]
    rect li [expr {$x - 0.165}] [expr {-$half - 0.36}] $second [expr {-$half - 0.19}]
    rect m1 [expr {$x - 0.145}] [expr {-$half - 0.42}] $second [expr {-$half - 0.16}]
    rect polycont [expr {$x - 0.085}] [expr {-$half - 0.36}] [expr {$x + 0.085}] [expr {-$half - 0.19}]
    rect mcon [expr {$x - 0.085}] [expr {-$half - 0.36}] [expr {$x + 0.085}] [expr {-$half - 0.19}]
}

# dummy gates to the guard ring
set left [gate_x 0]
set right [gate_x [expr {$gates - 1}]]
clear_pad $left [expr {-$pad_y}]
clear_pad $right $pad_y
rect li [expr {$left - 0.085}] [expr {-$ring_y + 0.085}] [expr {$left + 0.085}] [expr {-$half - 0.36}]
rect li [expr {$right - 0.085}] [expr {$half + 0.36}] [expr {$right + 0.085}] [expr {$ring_y - 0.085}]

# drain straps
# drains reach metal1 only under their own strap. a full-length strip would double the
# coupling to the tail, and the li left in series with a saturated device costs little
rect m2 [expr {-$strap_end}] $drain_bottom $strap_end $drain_top
rect m2 [expr {-$strap_end}] [expr {-$drain_top}] $strap_end [expr {-$drain_bottom}]
for {set unit 0} {$unit < $fingers} {incr unit} {
    set x [strip_x [expr {2 * $unit + 2}]]
    if {[device_of $unit] eq "a"} {
        set y1 [expr {-$drain_top + 0.05}]
        set y2 [expr {-$drain_bottom - 0.05}]
    } else {
        set y1 [expr {$drain_bottom + 0.05}]
        set y2 [expr {$drain_top - 0.05}]
    }
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.07}] [expr {$x + 0.13}] [expr {$y2 + 0.07}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# tail strap, every source strip and both dummy ends
# sources keep full-length metal1, so the li adds no degeneration
rect m2 [expr {-$tail_end}] [expr {-$tail_height / 2}] $tail_end [expr {$tail_height / 2}]
for {set k 0} {$k <= $gates} {incr k} {
    if {$k % 2 == 0 && $k != 0 && $k != $gates} continue
    set x [strip_x $k]
    set y [expr {$tail_height / 2 - 0.05}]
    rect m1 [expr {$x - 0.115}] [expr {-$half}] [expr {$x + 0.115}] $half
    rect mcon [expr {$x - 0.085}] [expr {-$half + 0.06}] [expr {$x + 0.085}] [expr {$half - 0.06}]
    rect m1 [expr {$x - 0.13}] [expr {-$y - 0.05}] [expr {$x + 0.13}] [expr {$y + 0.05}]
    rect via1 [expr {$x - 0.13}] [expr {-$y}] [expr {$x + 0.13}] $y
}

# gate buses on metal2 and rails on metal1, tankn on top and tankp at the bottom
set first_pad [expr {[gate_x 1] - 0.3}]
set last_pad [expr {[gate_x [expr {$gates - 2}]] + 0.3}]
rect m2 $first_pad $bus_bottom [expr {$riser_x + 0.3}] $bus_top
rect m1 [expr {-$riser_x - 0.3}] $rail_bottom $last_pad $rail_top
rect m2 [expr {-$riser_x - 0.3}] [expr {-$bus_top}] [expr {-$first_pad}] [expr {-$bus_bottom}]
rect m1 [expr {-$last_pad}] [expr {-$rail_top}] [expr {$riser_x + 0.3}] [expr {-$rail_bottom}]

# cross-connection
# a bar on the axis joins each drain strap to its gate bus, and a riser at one end joins
# the far rail. the two sides are point images of each other, so both see the same wiring
set bar [expr {$bar_width / 2}]
set riser [expr {$riser_width / 2}]
foreach sign {1 -1} {
    set strap1 [expr {$sign * $drain_bottom}]
    set strap2 [expr {$sign * $drain_top}]
    set bus1 [expr {$sign * $bus_bottom}]
    set bus2 [expr {$sign * $bus_top}]
    rect m3 [expr {-$bar}] [expr {min($strap1, $bus2)}] $bar [expr {max($strap1, $bus2)}]
    rect m4 [expr {-$bar}] [expr {min($strap1, $bus2)}] $bar [expr {max($strap1, $bus2)}]
    rect via2 [expr {-$bar + 0.1}] [expr {min($strap1, $strap2) + 0.1}] [expr {$bar - 0.1}] [expr {max($strap1, $strap2) - 0.1}]
    rect via2 [expr {-$bar + 0.1}] [expr {min($bus1, $bus2) + 0.1}] [expr {$bar - 0.1}] [expr {max($bus1, $bus2) - 0.1}]
    rect via3 [expr {-$bar + 0.1}] [expr {min($strap1, $bus2) + 0.1}] [expr {$bar - 0.1}] [expr {max($strap1, $bus2) - 0.1}]

    set x [expr {$sign * $riser_x}]
    set rail [expr {-$sign * $rail_y}]
    rect m3 [expr {$x - $riser}] [expr {min($rail, $bus2) - 0.25}] [expr {$x + $riser}] [expr {max($rail, $bus2) + 0.25}]
    stack $x $rail
    rect via2 [expr {$x - 0.2}] [expr {min($bus1, $bus2) + 0.1}] [expr {$x + 0.2}] [expr {max($bus1, $bus2) - 0.1}]
}

# substrate ring contacts on both sides
foreach x [list [expr {-$ring_x}] $ring_x] {
    rect m1 [expr {$x - 0.115}] [expr {-$half - 0.36}] [expr {$x + 0.115}] [expr {$half + 0.36}]
    rect mcon [expr {$x - 0.085}] [expr {-$half - 0.3}] [expr {$x + 0.085}] [expr {$half + 0.3}]
}

# ports
proc pin {name index layer x1 y1 x2 y2} {
    box values [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    label $name c $layer
    port make $index
}
pin TANKP 1 metal4 [expr {-$bar}] [expr {-$bus_top}] $bar [expr {-$drain_bottom}]
pin TANKN 2 metal4 [expr {-$bar}] $drain_bottom $bar $bus_top
pin TAIL 3 metal2 [expr {-$tail_end}] [expr {-$tail_height / 2}] [expr {-$tail_end + 1}] [expr {$tail_height / 2}]
pin VSS 4 metal1 [expr {-$ring_x - 0.115}] [expr {-$half - 0.36}] [expr {-$ring_x + 0.115}] [expr {$half + 0.36}]

finish pair
