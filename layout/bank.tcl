# 3-bit mim band bank, mirrored about the vertical axis
# change the sizes here and in circuits/bank.spice together

source [file join [file dirname [info script]] finish.tcl]

# one mim unit's side, the same as .param unit in circuits/bank.spice; bit 1 holds two units and
# bit 2 four. the drawing follows it, checked from 11 to 20 um: under 11 um bit 0's switch and
# bias resistor outgrow its single unit
set unit_side 13.2
if {$unit_side < 11.0} { error "bank: a $unit_side um unit is under the 11 um that bit 0's switch needs" }
set switch_width {40 80 160}
set finger_width 10
set switch_length 0.15
set bias_length 21
set divider_length 53
set vmid_side 20

set units_per_bit {1 2 4}
set unit_gap 1.2
set rail_min_width 4.0

# grid and boxes in microns
proc grid {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc cellbox {cell} {
    load $cell
    select top cell
    set result {}
    foreach value [box values] { lappend result [expr {$value / 200.0}] }
    return $result
}

# contacts as boxes around a centre, with their metal pads
proc mcon {x y {w 0.17} {h 0.17}} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    rect mcon [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect metal1 [expr {$x - $a - 0.06}] [expr {$y - $b - 0.06}] [expr {$x + $a + 0.06}] [expr {$y + $b + 0.06}]
}

proc via1 {x y {w 0.26} {h 0.26}} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    rect metal1 [expr {$x - $a - 0.03}] [expr {$y - $b - 0.03}] [expr {$x + $a + 0.03}] [expr {$y + $b + 0.03}]
    rect metal2 [expr {$x - $a - 0.03}] [expr {$y - $b - 0.03}] [expr {$x + $a + 0.03}] [expr {$y + $b + 0.03}]
    rect via1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

proc via2 {x y {w 0.28} {h 0.28}} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    rect metal2 [expr {$x - $a - 0.045}] [expr {$y - $b - 0.045}] [expr {$x + $a + 0.045}] [expr {$y + $b + 0.045}]
    rect metal3 [expr {$x - $a - 0.025}] [expr {$y - $b - 0.025}] [expr {$x + $a + 0.025}] [expr {$y + $b + 0.025}]
    rect via2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

proc via3 {x y {w 0.32} {h 0.32}} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    rect metal3 [expr {$x - $a - 0.03}] [expr {$y - $b - 0.03}] [expr {$x + $a + 0.03}] [expr {$y + $b + 0.03}]
    rect metal4 [expr {$x - $a - 0.01}] [expr {$y - $b - 0.01}] [expr {$x + $a + 0.01}] [expr {$y + $b + 0.01}]
    rect via3 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# metal1 of a strip taken off between low and high, in the loaded cell: the strip's contact
# area stops 0.06 short and its metal1 runs on to the cut, and the local interconnect over the
# contacts stays. a cut that ends near the strip's end takes the rest
proc cut_strip {x low high end} {
    set reach 0.06
    if {$high + $reach + 0.3 > $end} { set high [expr {$end + 0.05}]; set top 0 } else { set top 1 }
    if {$low - $reach - 0.3 < -$end} { set low [expr {-$end - 0.05}]; set bottom 0 } else { set bottom 1 }
    box values [grid [expr {$x - 0.2}]] [grid [expr {$low - $reach}]] [grid [expr {$x + 0.2}]] [grid [expr {$high + $reach}]]
    erase viali
    erase metal1
    if {$bottom} { rect metal1 [expr {$x - 0.115}] [expr {$low - $reach}] [expr {$x + 0.115}] $low }
    if {$top} { rect metal1 [expr {$x - 0.115}] $high [expr {$x + 0.115}] [expr {$high + $reach}] }
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $cell $orientation child 0 0 parent [grid $x] [grid $y]
    }
}

proc portlabel {name layer x1 y1 x2 y2 {port 1}} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    if {$port} { port make }
}

# every device from the kit's generators, one cell each
proc device {cell generator parameters} {
    cellname create $cell
    load $cell
    set values [sky130::${generator}_defaults]
    foreach {key value} $parameters { dict set values $key $value }
    set values [sky130::${generator}_check $values]
    box values 0 0 0 0
    sky130::${generator}_draw $values
}

foreach file [glob -nocomplain bank.mag bank_*.mag] { file delete $file }
units internal

device bank_unit sky130_fd_pr__cap_mim_m3_1 [list w $unit_side l $unit_side]
device bank_vmid sky130_fd_pr__cap_mim_m3_1 [list w $vmid_side l $vmid_side]
device bank_bias sky130_fd_pr__res_high_po_0p35 [list l $bias_length]
device bank_divider sky130_fd_pr__res_high_po_0p35 [list l $divider_length]
device bank_pmos sky130_fd_pr__pfet_01v8 {w 1 l 0.15}
device bank_nmos sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15}

# each switch is two mirrored halves, so both switch nodes get the same strips. a node's strips
# are joined by two metal2 straps 1.2 um tall, three via1 cuts on each strip: p on the top ends
# of the fingers and a third as far below the middle, n at their images, so the four levels are
# evenly spaced. where a strap crosses a strip of the other node, that strip's metal1 is cut
# away, which takes off the overlap and the strips' side coupling there: at tt, 28 fF a side
# less on the switch nodes and 22 fF a side less at code 0 (c_code0_ff of benches/bank_step.sp).
# each strip then has about 2.3 instead of 1.3 ohm (local interconnect, mcon, metal1 and via1
# along a 10 um strip), which the via2 arrays at the spines pay back. the outer straps sit on
# the fingers' ends so that no strip keeps an end without a via; a third strap a node measured
# 2 fF a side more for 0.13 ohm less a strip
set pitch 0.48
set strap_height 1.2
set strap_outer [expr {$finger_width / 2.0 - $strap_height / 2.0 - 0.05}]
set strap_levels [list $strap_outer [expr {-$strap_outer / 3.0}]]
set half_fingers {}
foreach bit {0 1 2} width $switch_width {
    set fingers [expr {round($width / $finger_width / 2.0)}]
    if {abs(2.0 * $fingers * $finger_width - $width) > 1e-6 || $fingers < 1} {
        error "switch $bit: $width um is not an even number of $finger_width um fingers"
    }
    lappend half_fingers $fingers
    device bank_switch$bit sky130_fd_pr__nfet_01v8 \
        [list w $finger_width l $switch_length nf $fingers]

    # in the cell, odd strips are crossed at the outer level above and the inner one below, even
    # strips at their images; the outer strip at the left edge is crossed by none
    for {set k 1} {$k <= $fingers} {incr k} {
        set x [expr {($k - $fingers / 2.0) * $pitch}]
        set sign [expr {$k % 2 == 1 ? 1 : -1}]
        foreach level [lmap level $strap_levels {expr {$sign * $level}}] {
            cut_strip $x [expr {$level - $strap_height / 2.0}] [expr {$level + $strap_height / 2.0}] \
                [expr {$finger_width / 2.0}]
        }
    }
}

# generated geometry
lassign [cellbox bank_unit] unit_x1 unit_y1 unit_x2 unit_y2
lassign [cellbox bank_vmid] vmid_x1 vmid_y1 vmid_x2 vmid_y2
lassign [cellbox bank_bias] bias_x1 bias_y1 bias_x2 bias_y2
lassign [cellbox bank_divider] divider_x1 divider_y1 divider_x2 divider_y2
lassign [cellbox bank_pmos] pmos_x1 pmos_y1 pmos_x2 pmos_y2
lassign [cellbox bank_nmos] nmos_x1 nmos_y1 nmos_x2 nmos_y2
set half_width {}
foreach bit {0 1 2} {
    lassign [cellbox bank_switch$bit] x1 y1 x2 y2
    lappend half_width $x2
    set switch_height $y2
}
set ring_inset 0.265
set bias_head [expr {$bias_length / 2.0 + 1.0}]
set divider_head [expr {$divider_length / 2.0 + 1.0}]
set plate_inset 0.195

# the kit's sram macros hold a cell of this name on the search path, so it is created, never read
cellname create bank
load bank
units internal

# switch halves share their ring strip on the axis; the bias resistors' rings sit beside
set half_centre {}
set bias_x {}
foreach bit {0 1 2} {
    set width [lindex $half_width $bit]
    lappend half_centre [expr {$width - $ring_inset}]
    lappend bias_x [expr {2.0 * $width - $ring_inset + $bias_x2}]
}
set column [expr {[lindex $bias_x 2] + $bias_x2}]

# unit column: bottom plate contact strip faces the axis and forms the spine
set spine [expr {$column + 0.5}]
set unit_x [expr {$spine + $unit_x2}]
set unit_west [expr {$unit_x - $unit_x1}]
set unit_pitch [expr {$unit_y2 - $unit_y1 + $unit_gap}]
set rail_inner [expr {$unit_west + 0.3}]
set rail_outer [expr {max($rail_inner + $rail_min_width, $divider_y2)}]

# units from the bottom: bit 0, then 1, then 2
set unit_y {}
set bit_y {}
set index 0
foreach bit {0 1 2} count $units_per_bit {
    set ys {}
    for {set n 0} {$n < $count} {incr n} {
        lappend ys [expr {$unit_y2 + $index * $unit_pitch}]
        incr index
    }
    lappend unit_y $ys
    lappend bit_y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
}
set array_top [expr {[lindex $unit_y 2 end] + $unit_y2}]

# bias resistors beside their switch, their heads and links under the top of their bit's units;
# bit 0's hangs below the array, under bit 1's
set bias_y {}
foreach bit {0 1 2} {
    lappend bias_y [expr {min([lindex $bit_y $bit], [lindex $unit_y $bit end] + $unit_y2 - $bias_head - 0.3)}]
}
lset bias_y 0 [expr {min([lindex $bias_y 0], [lindex $bias_y 1] - 2.0 * $bias_y2 - 0.4)}]

# centre lines on metal3, band inputs and inverter outputs
# bit 0's switch is the narrowest, so its band line takes the middle
set inverter_pitch 3.0
set band_x [list 0.0 [expr {-$inverter_pitch}] $inverter_pitch]
set off_x {}
foreach x $band_x { lappend off_x [expr {$x - 0.9}] }

# mim units, mirrored about the axis
foreach bit {0 1 2} {
    foreach y [lindex $unit_y $bit] {
        place bank_unit [expr {-$unit_x}] $y
        place bank_unit $unit_x $y h
    }
}

# tank rails on metal4 and metal5, top plates strapped to them
set plate_x [expr {$unit_x - $unit_x1 - 0.2 - $plate_inset}]
set plate_half [expr {$unit_side / 2.0 - $plate_inset}]
foreach side {-1 1} {
    rect metal4 [expr {$side * $rail_inner}] 0 [expr {$side * $rail_outer}] $array_top
    rect metal5 [expr {$side * $rail_inner}] 0 [expr {$side * $rail_outer}] $array_top
    rect via4 [expr {$side * ($rail_inner + 0.12)}] 0.12 [expr {$side * ($rail_outer - 0.12)}] [expr {$array_top - 0.12}]
    foreach ys $unit_y {
        foreach y $ys {
            rect metal4 [expr {$side * $rail_inner}] [expr {$y - $plate_half}] \
                [expr {$side * ($plate_x - 0.5)}] [expr {$y + $plate_half}]
        }
    }
}
portlabel TANKP metal5 [expr {-$rail_outer}] 0 [expr {-$rail_inner}] $array_top
portlabel TANKN metal5 $rail_inner 0 $rail_outer $array_top

# switches on the axis; the right half is the left one turned half a circle
set pad_y [expr {$finger_width / 2.0}]
foreach bit {0 1 2} {
    set fingers [lindex $half_fingers $bit]
    set centre [lindex $half_centre $bit]
    set y [lindex $bit_y $bit]
    place bank_switch$bit [expr {-$centre}] $y
    place bank_switch$bit $centre $y 180

    # left half: even strips on the p node; the right half holds their images on the n node
    set p_strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {-$centre + ($k - $fingers / 2.0) * $pitch}]
        if {$k % 2 == 0} { lappend p_strips $x } else { lappend p_strips [expr {-$x}] }
    }
    set n_strips [lmap x $p_strips {expr {-$x}}]

    # straps: p at the top and below the middle, n at their images. each runs on under the bottom
    # plates to six via2 cuts, 0.28 ohm a node for both straps (two cuts each was 0.85 ohm)
    set via_height [expr {$strap_height - 0.2}]
    set half_strap [expr {$strap_height / 2.0}]
    set p_end [expr {[tcl::mathfunc::max {*}$p_strips] + 0.2}]
    foreach level $strap_levels {
        set sy [expr {$y + $level}]
        foreach x $p_strips { via1 $x $sy 0.26 $via_height }
        rect metal2 [expr {-$spine - 0.8}] [expr {$sy - $half_strap}] $p_end [expr {$sy + $half_strap}]
        via2 [expr {-$spine - 0.2}] $sy 1.08 $via_height
        set ny [expr {2.0 * $y - $sy}]
        foreach x $n_strips { via1 $x $ny 0.26 $via_height }
        rect metal2 [expr {-$p_end}] [expr {$ny - $half_strap}] [expr {$spine + 0.8}] [expr {$ny + $half_strap}]
        via2 [expr {$spine + 0.2}] $ny 1.08 $via_height
    }

    # gate pads alternate top and bottom (a lone finger has both); rows joined on metal1, halves on metal2
    set pads(1) {}
    set pads(-1) {}
    for {set i 0} {$i < $fingers} {incr i} {
        set x [expr {-$centre + ($i + 0.5 - $fingers / 2.0) * $pitch}]
        set rows [expr {$fingers == 1 ? {1 -1} : ($i % 2 == 1 ? 1 : -1)}]
        foreach row $rows {
            lappend pads($row) [list $x $row]
            lappend pads([expr {-$row}]) [list [expr {-$x}] [expr {-$row}]]
        }
    }
    foreach row {1 -1} {
        set ry [expr {$y + $row * ($pad_y + 0.33)}]
        set inner {}
        foreach side {-1 1} {
            set xs {}
            foreach pad $pads($row) {
                set x [lindex $pad 0]
                if {$x * $side > 0} { lappend xs $x }
            }
            if {[llength $xs] == 0} continue
            set first [tcl::mathfunc::min {*}$xs]
            set last [tcl::mathfunc::max {*}$xs]
            rect metal1 [expr {$first - 0.145}] [expr {$y + $row * ($pad_y + 0.16)}] \
                [expr {$last + 0.145}] [expr {$y + $row * ($pad_y + 0.39)}]
            set x [expr {$side < 0 ? $last : $first}]
            via1 $x $ry
            lappend inner $x
        }
        set bx [lindex $band_x $bit]
        lappend inner $bx
        rect metal2 [expr {[tcl::mathfunc::min {*}$inner] - 0.2}] [expr {$ry - 0.19}] \
            [expr {[tcl::mathfunc::max {*}$inner] + 0.2}] [expr {$ry + 0.19}]
        via2 $bx $ry
    }

    # substrate tap strip on the axis, outer rings joined to the resistors' on local interconnect
    set tap_half [expr {$switch_height - 0.66}]
    rect mcon -0.085 [expr {$y - $tap_half}] 0.085 [expr {$y + $tap_half}]
    rect metal1 -0.115 [expr {$y - $tap_half - 0.06}] 0.115 [expr {$y + $tap_half + 0.06}]
    set edge [expr {2.0 * [lindex $half_width $bit] - $ring_inset}]
    rect locali [expr {-$edge - 0.35}] [expr {$y - $tap_half}] [expr {-$edge + 0.35}] [expr {$y + $tap_half}]
    rect locali [expr {$edge - 0.35}] [expr {$y - $tap_half}] [expr {$edge + 0.35}] [expr {$y + $tap_half}]
}

# bias resistors: top head on the switch node, bottom heads joined to the inverter output
foreach bit {0 1 2} {
    set x [lindex $bias_x $bit]
    set y [lindex $bias_y $bit]
    place bank_bias [expr {-$x}] $y
    place bank_bias $x $y

    # a link that comes near a strap of its own node is merged with it, leaving no notch
    set head [expr {$y + $bias_head}]
    set centre_y [lindex $bit_y $bit]
    foreach side {-1 1} {
        set low [expr {$head - 0.2}]
        set high [expr {$head + 0.2}]
        foreach level $strap_levels {
            set strap_low [expr {$centre_y - $side * $level - $strap_height / 2.0}]
            set strap_high [expr {$strap_low + $strap_height}]
            if {$low < $strap_high + 0.3 && $high > $strap_low - 0.3} {
                set low [expr {min($low, $strap_low)}]
                set high [expr {max($high, $strap_high)}]
            }
        }
        via1 [expr {$side * $x}] $head
        rect metal2 [expr {$side * ($x - 0.16)}] $low [expr {$side * ($spine - 0.02)}] $high
        via2 [expr {$side * ($spine - 0.25)}] $head
    }

    set foot [expr {$y - $bias_head}]
    set ox [lindex $off_x $bit]
    via1 [expr {-$x}] $foot
    via1 $x $foot
    rect metal2 [expr {min(-$x, $ox - 0.2)}] [expr {$foot - 0.2}] [expr {max($x, $ox + 0.2)}] [expr {$foot + 0.2}]
    via2 $ox $foot
}

# spines: bottom plates of one bit joined on metal3 and metal4
foreach bit {0 1 2} name {s0 s1 s2} {
    set ys [lindex $unit_y $bit]
    set y1 [expr {[lindex $ys 0] + $unit_y1}]
    set y2 [expr {[lindex $ys end] + $unit_y2}]
    set y2 [expr {max($y2, [lindex $bias_y $bit] + $bias_head + 0.3)}]
    foreach side {-1 1} suffix {p n} {
        rect metal3 [expr {$side * ($spine - 0.5)}] $y1 [expr {$side * ($spine + 0.5)}] $y2
        rect metal4 [expr {$side * ($spine + 0.02)}] [expr {[lindex $ys 0] + $unit_y1 + 0.06}] \
            [expr {$side * ($spine + 0.5)}] [expr {[lindex $ys end] + $unit_y2 - 0.06}]
        portlabel $name$suffix metal3 [expr {$side * ($spine - 0.5)}] $y1 [expr {$side * ($spine + 0.5)}] $y2 0
    }
}

# bias section below the array, under bit 0's resistors
set vss_y [expr {[lindex $bias_y 0] - $bias_y2 - 0.77}]
set nmos_y [expr {$vss_y - 1.8}]
set pmos_y [expr {$vss_y - 5.8}]
set vmid_bus [expr {$vss_y - 8.2}]
set vdd_bus [expr {$vss_y - 8.9}]
set wide_half $pmos_x2
set west_inverter [tcl::mathfunc::min {*}$band_x]
set east_inverter [tcl::mathfunc::max {*}$band_x]

# supply buses
set vmid_x [expr {$west_inverter - $wide_half - 0.45 - $vmid_x2}]
set vss_west [expr {$vmid_x + $vmid_x2 - 0.25 - 0.2}]
set divider_pitch [expr {2.0 * ($divider_x2 - $ring_inset)}]
set vmid_y [expr {$vss_y - 0.4 - $vmid_y2}]
set upper_y [expr {$vmid_y + $vmid_y1 - 0.5 - $divider_x2}]
set lower_y [expr {$upper_y - $divider_pitch}]
set bottom [expr {$lower_y - $divider_x2}]
set east [expr {$divider_head + 1.6}]

rect metal1 $vss_west [expr {$vss_y - 0.2}] [expr {$divider_head + 0.2}] [expr {$vss_y + 0.2}]
rect metal1 -0.115 $vss_y 0.115 [expr {[lindex $bit_y 2] + $switch_height - 0.6}]
# the tap strip on the axis leaves its metal1 out under the straps, which cross it
foreach y $bit_y {
    foreach level [concat $strap_levels [lmap level $strap_levels {expr {-$level}}]] {
        set sy [expr {$y + $level}]
        cut_strip 0 [expr {$sy - $strap_height / 2.0}] [expr {$sy + $strap_height / 2.0}] 1e3
    }
}
portlabel VSS metal1 $vss_west [expr {$vss_y - 0.2}] [expr {$vss_west + 1.0}] [expr {$vss_y + 0.2}]
rect metal1 [expr {$west_inverter - 0.3}] [expr {$vdd_bus - 0.2}] $east [expr {$vdd_bus + 0.2}]
portlabel VDD metal1 [expr {$east - 1.0}] [expr {$vdd_bus - 0.2}] $east [expr {$vdd_bus + 0.2}]

# bias inverters, one per bit under its band line
foreach bit {0 1 2} {
    set x [lindex $band_x $bit]
    place bank_nmos $x $nmos_y
    place bank_pmos $x $pmos_y

    # input between the devices, from the band line; the outer gate pads are grown to minimum area
    rect metal1 [expr {$x - 0.145}] [expr {$pmos_y + 0.705}] [expr {$x + 0.145}] [expr {$nmos_y - 0.41}]
    rect metal1 [expr {$x - 0.145}] [expr {$nmos_y + 0.41}] [expr {$x + 0.145}] [expr {$nmos_y + 0.70}]
    rect metal1 [expr {$x - 0.145}] [expr {$pmos_y - 0.995}] [expr {$x + 0.145}] [expr {$pmos_y - 0.705}]
    set middle [expr {($nmos_y + $nmos_y1 + $pmos_y + $pmos_y2) / 2.0}]
    via1 $x $middle
    via2 $x $middle

    # output: both drains on the left strip, up to the off line
    set ox [lindex $off_x $bit]
    via1 [expr {$x - 0.22}] $nmos_y
    via1 [expr {$x - 0.22}] $pmos_y
    rect metal2 [expr {$ox - 0.15}] [expr {$nmos_y - 0.15}] [expr {$x - 0.22}] [expr {$nmos_y + 0.15}]
    rect metal2 [expr {$ox - 0.15}] [expr {$pmos_y - 0.15}] [expr {$x - 0.22}] [expr {$pmos_y + 0.15}]
    rect metal2 [expr {$ox - 0.15}] [expr {$pmos_y - 0.15}] [expr {$ox + 0.15}] [expr {$nmos_y + 0.15}]
    via2 $ox $nmos_y

    # nmos source to its ring, ring to vss
    rect locali [expr {$x + 0.135}] [expr {$nmos_y - 0.19}] [expr {$x + 0.875}] [expr {$nmos_y + 0.19}]
    mcon $x [expr {$nmos_y + 1.035}]
    rect metal1 [expr {$x - 0.145}] [expr {$nmos_y + 1.035}] [expr {$x + 0.145}] $vss_y

    # pmos source to vmid, ring to vdd
    rect metal1 [expr {$x + 0.105}] [expr {$pmos_y - 0.15}] [expr {$x + 1.36}] [expr {$pmos_y + 0.15}]
    via1 [expr {$x + 1.2}] $pmos_y
    rect metal2 [expr {$x + 1.05}] $vmid_bus [expr {$x + 1.35}] $pmos_y
    mcon $x [expr {$pmos_y - 1.33}]
    rect metal1 [expr {$x - 0.145}] [expr {$pmos_y - 1.33}] [expr {$x + 0.145}] $vdd_bus
}
rect nwell [expr {$west_inverter - $wide_half}] [expr {$pmos_y + $pmos_y1}] \
    [expr {$east_inverter + $wide_half}] [expr {$pmos_y + $pmos_y2}]
rect metal2 [expr {-$divider_head - 0.15}] [expr {$vmid_bus - 0.2}] [expr {$east_inverter + 1.35}] [expr {$vmid_bus + 0.2}]

# vmid decoupling mim: bottom plate to vss, top plate out to the west
place bank_vmid $vmid_x $vmid_y
set strip [expr {$vmid_x + $vmid_x2 - 0.25}]
rect metal3 [expr {$strip - 0.25}] [expr {$vmid_y + $vmid_y2 - 0.1}] [expr {$strip + 0.25}] [expr {$vss_y + 0.25}]
via2 $strip $vss_y
via1 $strip $vss_y
set plate_west [expr {$vmid_x + $vmid_x1 + 0.2 + $plate_inset}]
# the landing keeps 1.34 um of unrelated metal3 clear of the mim
set landing [expr {-$divider_head - 0.4}]
rect metal4 [expr {$landing - 0.25}] [expr {$vmid_y - 1.0}] [expr {$plate_west + 0.5}] [expr {$vmid_y + 1.0}]
rect metal3 [expr {$landing - 0.25}] [expr {$vmid_y - 0.25}] [expr {$landing + 0.25}] [expr {$vmid_y + 0.25}]
via3 $landing $vmid_y
via2 $landing $vmid_y
rect metal2 $landing [expr {$vmid_y - 0.2}] [expr {-$divider_head}] [expr {$vmid_y + 0.2}]

# divider across the bottom: upper vmid to vss, lower vdd to vmid
place bank_divider 0 $upper_y 90
place bank_divider 0 $lower_y 90
rect metal2 [expr {-$divider_head - 0.15}] $upper_y [expr {-$divider_head + 0.15}] $vmid_bus
via1 [expr {-$divider_head}] $upper_y
rect metal1 [expr {-$divider_head - 0.15}] $lower_y [expr {-$divider_head + 0.15}] $upper_y
rect metal2 [expr {$divider_head - 0.15}] $upper_y [expr {$divider_head + 0.15}] $vss_y
via1 $divider_head $vss_y
via1 $divider_head $upper_y
set ring_top [expr {$upper_y + $divider_x2 - $ring_inset}]
mcon $divider_head $ring_top
via1 $divider_head $ring_top
rect metal1 [expr {$east - 0.3}] $lower_y $east $vdd_bus
rect metal1 $divider_head [expr {$lower_y - 0.15}] $east [expr {$lower_y + 0.15}]

# centre lines
foreach bit {0 1 2} {
    set bx [lindex $band_x $bit]
    set top [expr {[lindex $bit_y $bit] + $pad_y + 0.33}]
    rect metal3 [expr {$bx - 0.15}] $bottom [expr {$bx + 0.15}] $top
    portlabel BAND$bit metal3 [expr {$bx - 0.15}] $bottom [expr {$bx + 0.15}] [expr {$bottom + 1.0}]
    set ox [lindex $off_x $bit]
    rect metal3 [expr {$ox - 0.15}] $nmos_y [expr {$ox + 0.15}] [expr {[lindex $bias_y $bit] - $bias_head}]
}

select top cell
puts "bank: [cellbox bank] um"
finish bank {bank_unit bank_vmid bank_bias bank_divider bank_pmos bank_nmos bank_switch0 bank_switch1 bank_switch2}
