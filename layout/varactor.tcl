# junction varactor leaf: run by magic in build/layout, writes varactor.gds
# change a size here and in circuits/varactor.spice together

source [file join [file dirname [info script]] finish.tcl]

# devices
set unit_side 29.4
set units_per_side 16
set finger_width 3
set finger_length 30
set fingers 38

# snake legs: Magic extracts 2 x 26.67 as l = 49.31, 2 x 55.52 as 107.01
set anode_legs 2
set anode_leg 26.67
set divider_leg 55.52
set bias_width 10
set bias_length 2

# floorplan: left half, mirrored for the right; y = 0 is the bottom of the diode wells
set centre_clear 16.5
set well_bus 2.5
set unit_gap 1.2
set rail_width 4.0
set edge -7.5

# grid and boxes in microns
proc grid {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# a box and its mirror image about the axis
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc cellbox {cell} {
    load $cell
    select top cell
    set result {}
    foreach value [box values] { lappend result [expr {$value / 200.0}] }
    return $result
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $cell $orientation child 0 0 parent [grid $x] [grid $y]
    }
}

# mirrored vias as centred boxes with their metal, the contact box at its minimum unless given
proc via1 {x y {w 0.26} {h 0.26}} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    both metal1 [expr {$x - $a - 0.03}] [expr {$y - $b - 0.03}] [expr {$x + $a + 0.03}] [expr {$y + $b + 0.03}]
    both metal2 [expr {$x - $a - 0.03}] [expr {$y - $b - 0.03}] [expr {$x + $a + 0.03}] [expr {$y + $b + 0.03}]
    both via1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

proc via2 {x y {w 0.28} {h 0.28}} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    both metal2 [expr {$x - $a - 0.045}] [expr {$y - $b - 0.045}] [expr {$x + $a + 0.045}] [expr {$y + $b + 0.045}]
    both metal3 [expr {$x - $a - 0.025}] [expr {$y - $b - 0.025}] [expr {$x + $a + 0.025}] [expr {$y + $b + 0.025}]
    both via2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

proc textlabel {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    textlabel $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# every device from the kit's generators, one cell each, drawn at its origin
proc device {cell generator parameters} {
    cellname create $cell
    load $cell
    set values [sky130::${generator}_defaults]
    foreach {key value} $parameters { dict set values $key $value }
    set values [sky130::${generator}_check $values]
    box values 0 0 0 0
    sky130::${generator}_draw $values
}

# magic ends without an error status when this script fails, so no stale output may survive it
foreach file [glob -nocomplain varactor.gds varactor.mag varactor_*.mag] { file delete $file }
units internal

# one nwell of fingers a side, each finger ringed by tap; the fingers lie along x
device varactor_unit sky130_fd_pr__cap_mim_m3_1 [list w $unit_side l $unit_side]
device varactor_diode sky130_fd_pr__diode_pd2nw_05v5 \
    [list w $finger_length l $finger_width nx 1 ny $fingers doverlap 1 vias 0]
device varactor_anode sky130_fd_pr__res_high_po_0p35 [list l $anode_leg nx $anode_legs snake 1]
device varactor_divider sky130_fd_pr__res_high_po_0p35 [list l $divider_leg nx 2 snake 1]
# the bias nmos has its gate contact on top only, so its source leaves at the bottom, and
# contacts on the right side of its ring, which joins the source there
device varactor_bias sky130_fd_pr__nfet_01v8 \
    [list w $bias_width l $bias_length nf 1 botc 0 viagr 100]

# generated geometry
lassign [cellbox varactor_unit] unit_x1 unit_y1 unit_x2 unit_y2
lassign [cellbox varactor_diode] diode_x1 diode_y1 diode_x2 diode_y2
lassign [cellbox varactor_anode] anode_x1 anode_y1 anode_x2 anode_y2
lassign [cellbox varactor_divider] divider_x1 divider_y1 divider_x2 divider_y2
lassign [cellbox varactor_bias] bias_x1 bias_y1 bias_x2 bias_y2
set ring_inset 0.265
set tap_inset 0.955
set tap_edge [expr {$diode_y2 - $tap_inset}]
set pitch [expr {2.0 * $tap_edge / $fingers}]
set side_tap [expr {$diode_x2 - $tap_inset}]
set half_finger [expr {$finger_length / 2.0}]
# top plate metal4 of a unit, inside the generator's cell
set plate_x1 -15.235
set plate_x2 13.775
set plate_half 14.5

cellname create varactor
load varactor
units internal

# diode columns beside the centre strip
set diode_x [expr {-($centre_clear + $side_tap + $well_bus - 0.12)}]
set diode_y $diode_y2
place varactor_diode $diode_x $diode_y
place varactor_diode [expr {-$diode_x}] $diode_y
set tap_bottom [expr {$diode_y - $tap_edge}]
set tap_top [expr {$diode_y + $tap_edge}]

# well taps strapped on metal1: a strip on every tap row, a bus down each long side, one below
set inner [expr {$diode_x + $side_tap - 0.145}]
set outer [expr {$diode_x - $side_tap + 0.145}]
set bus_in [expr {$inner + $well_bus}]
set bus_out [expr {$outer - $well_bus}]
for {set row 0} {$row <= $fingers} {incr row} {
    set y [expr {$tap_bottom + $row * $pitch}]
    both viali [expr {$diode_x - $side_tap - 0.085}] [expr {$y - 0.085}] \
        [expr {$diode_x + $side_tap + 0.085}] [expr {$y + 0.085}]
    both metal1 $outer [expr {$y - 0.115}] $inner [expr {$y + 0.115}]
}
foreach x [list [expr {$diode_x - $side_tap}] [expr {$diode_x + $side_tap}]] {
    both viali [expr {$x - 0.085}] [expr {$tap_bottom - 0.085}] [expr {$x + 0.085}] [expr {$tap_top + 0.085}]
}
set well_bottom -1.2
both metal1 $bus_out $well_bottom $outer [expr {$tap_top + 0.3}]
both metal1 $inner $well_bottom $bus_in [expr {$tap_top + 0.3}]
both metal1 $bus_out $well_bottom $bus_in -0.2

# well straps: stacks up to metal5 on both long buses, the inner one widened to the axis.
# No metal5 crosses the fingers, because a sheet over them adds about 2 fF a finger of
# anode-to-well capacitance; a 155 um metal1 bus fed from its end alone would add about 1.3 ohm.
for {set row 1} {$row < $fingers} {incr row} {
    set y [expr {$tap_bottom + $row * $pitch}]
    both via1 [expr {$bus_out + 0.25}] [expr {$y - 0.9}] [expr {$outer - 0.25}] [expr {$y + 0.9}]
    both metal2 [expr {$bus_out + 0.2}] [expr {$y - 1.0}] [expr {$outer - 0.2}] [expr {$y + 1.0}]
    both via2 [expr {$bus_out + 0.3}] [expr {$y - 0.8}] [expr {$outer - 0.3}] [expr {$y + 0.8}]
    both metal3 [expr {$bus_out + 0.25}] [expr {$y - 0.9}] [expr {$outer - 0.25}] [expr {$y + 0.9}]
    both via3 [expr {$bus_out + 0.35}] [expr {$y - 0.7}] [expr {$outer - 0.35}] [expr {$y + 0.7}]
    # two via4 cuts a row, one above the other
    both metal4 [expr {$bus_out + 0.2}] [expr {$y - 1.45}] [expr {$outer - 0.2}] [expr {$y + 1.45}]
    both via4 [expr {$bus_out + 0.35}] [expr {$y - 1.45}] [expr {$outer - 0.35}] [expr {$y + 1.45}]
}
# the inner stack keeps its metal3 1.34 um clear of the decoupling mim
set stack_x2 [expr {$bus_in - 0.6}]
foreach {layer inset} {via1 0.05 metal2 0 via2 0.1 metal3 0 via3 0.1 metal4 0 via4 0.15} {
    if {[string match via* $layer]} {
        both $layer [expr {$inner + 0.1 + $inset}] $tap_bottom [expr {$stack_x2 - $inset}] $tap_top
    } else {
        both $layer [expr {$inner + 0.1}] [expr {$tap_bottom - 0.3}] $stack_x2 [expr {$tap_top + 0.3}]
    }
}
both metal5 $bus_out $edge $outer [expr {$tap_top + 0.3}]
both metal5 [expr {$inner + 0.1}] $edge -0.8 [expr {$tap_top + 0.3}]
both metal5 $bus_out $edge -0.8 $tap_bottom

# anodes: a narrow metal1 strip on each finger, far from the tap straps, carries its current to a
# metal2 tab at the outer end; the tabs are collected onto the coupling array's metal3. The kit's
# full-width anode metal (vias 1) would add about 90 fF a side of anode-to-well fringe.
set tab 3.0
set collector_x1 [expr {$bus_out - 2.5}]
set collector_x2 [expr {$bus_out - 0.8}]
for {set finger 0} {$finger < $fingers} {incr finger} {
    set y [expr {$tap_bottom + ($finger + 0.5) * $pitch}]
    both viali [expr {$diode_x - $half_finger + 0.2}] [expr {$y - 0.085}] [expr {$diode_x + $half_finger - 0.2}] [expr {$y + 0.085}]
    both metal1 [expr {$diode_x - $half_finger + 0.1}] [expr {$y - 0.25}] [expr {$diode_x + $half_finger - 0.1}] [expr {$y + 0.25}]
    via1 [expr {$diode_x - $half_finger + $tab / 2.0 + 0.3}] $y $tab 0.6
    both metal2 $collector_x1 [expr {$y - 0.5}] [expr {$diode_x - $half_finger + $tab + 0.4}] [expr {$y + 0.5}]
}
set first [expr {$tap_bottom + 0.5 * $pitch}]
set last [expr {$tap_top - 0.5 * $pitch}]
both metal2 $collector_x1 [expr {$first - 0.5}] $collector_x2 [expr {$last + 0.5}]
via2 [expr {($collector_x1 + $collector_x2) / 2.0}] [expr {($first + $last) / 2.0}] \
    [expr {$collector_x2 - $collector_x1 - 0.4}] [expr {$last - $first}]

# coupling array: two columns of eight units from the bottom edge up, bottom plate strips toward the diodes
set array_east [expr {$collector_x1 - 0.2}]
set inner_x [expr {$array_east - $unit_x2}]
set outer_x [expr {$inner_x - ($unit_x2 - $unit_x1) - $unit_gap}]
set unit_pitch [expr {$unit_y2 - $unit_y1 + $unit_gap}]
set rows [expr {$units_per_side / 2}]
set unit_ys {}
for {set row 0} {$row < $rows} {incr row} {
    lappend unit_ys [expr {$edge - $unit_y1 + $row * $unit_pitch}]
}
set array_bottom [expr {[lindex $unit_ys 0] + $unit_y1}]
set array_top [expr {[lindex $unit_ys end] + $unit_y2}]
set array_west [expr {$outer_x + $unit_x1}]
foreach y $unit_ys {
    foreach x [list $outer_x $inner_x] {
        place varactor_unit $x $y
        place varactor_unit [expr {-$x}] $y h
    }
}

# one metal3 bottom plate a side: gaps filled, joined to the collector and the anode line
set line_y1 -3.3
set line_y2 -1.9
both metal3 [expr {$outer_x + $unit_x2}] $array_bottom [expr {$inner_x + $unit_x1}] $array_top
foreach y [lrange $unit_ys 1 end] {
    both metal3 $array_west [expr {$y + $unit_y1 - $unit_gap}] [expr {$inner_x + $unit_x2}] [expr {$y + $unit_y1}]
}
both metal3 [expr {$inner_x + $unit_x2}] $line_y1 [expr {$collector_x2 + 0.2}] $array_top

# top plates: metal4 bands above and below each plate, clear of its contact, via4 up to a
# metal5 sheet. The tank rail abuts the outer plates, because a short gap bridged by the
# bands breaks the spacing rule of wide metal4 (met4.5a).
set band 1.8
set rail_x2 [expr {$outer_x + $plate_x1}]
set rail_x1 [expr {$rail_x2 - $rail_width}]
set bands [list [expr {[lindex $unit_ys 0] - $plate_half - $band}] [expr {[lindex $unit_ys 0] - $plate_half}]]
foreach y [lrange $unit_ys 0 end-1] next [lrange $unit_ys 1 end] {
    lappend bands [expr {$y + $plate_half}] [expr {$next - $plate_half}]
}
lappend bands [expr {[lindex $unit_ys end] + $plate_half}] [expr {[lindex $unit_ys end] + $plate_half + $band}]
foreach {y1 y2} $bands {
    both metal4 $rail_x2 $y1 [expr {$outer_x + $plate_x2}] $y2
    both metal4 [expr {$inner_x + $plate_x1}] $y1 [expr {$inner_x + $plate_x2}] $y2
    foreach x [list $outer_x $inner_x] {
        both via4 [expr {$x + $plate_x1 + 0.3}] [expr {$y1 + 0.15}] [expr {$x + $plate_x2 - 0.3}] [expr {$y2 - 0.15}]
    }
}
set sheet_bottom [lindex $bands 0]
set sheet_top [lindex $bands end]
both metal4 $rail_x1 $sheet_bottom $rail_x2 $sheet_top
both via4 [expr {$rail_x1 + 0.2}] [expr {$sheet_bottom + 0.2}] [expr {$rail_x2 - 0.2}] [expr {$sheet_top - 0.2}]
both metal5 $rail_x1 $sheet_bottom [expr {$inner_x + $plate_x2}] $sheet_top

# bias strip on the axis: anode resistors outside, bias nmos and divider between, all heads at the bottom
set strip_bottom -4.5
set gap 0.6
set bias_x [expr {-($divider_x2 - $bias_x1 + $gap)}]
set bias_y [expr {$strip_bottom - $bias_y1}]
set divider_x 0.0
set upper_x [expr {$divider_x2 - $divider_x1 + $gap}]
set anode_x [expr {$bias_x + $bias_x1 - $gap - $anode_x2}]
place varactor_anode $anode_x [expr {$strip_bottom - $anode_y1}]
place varactor_anode [expr {-$anode_x}] [expr {$strip_bottom - $anode_y1}] h
place varactor_bias $bias_x $bias_y
place varactor_divider $divider_x [expr {$strip_bottom - $divider_y1}]
place varactor_divider $upper_x [expr {$strip_bottom - $divider_y1}]
set head_y [expr {$strip_bottom + 1.91}]
set head_y1 [expr {$head_y - 1.05}]
set head_y2 [expr {$head_y + 1.05}]
# heads of a snake of n legs lie 0.83 (n - 1) / 2 from its centre
set outer_leg [expr {0.83 * ($anode_legs - 1) / 2.0}]
set inner_leg 0.415

# the snake generator leaves its heads on local interconnect: contacts and metal1 pads
proc head {x} {
    global head_y head_y1 head_y2
    rect viali [expr {$x - 0.095}] [expr {$head_y - 0.99}] [expr {$x + 0.095}] [expr {$head_y + 0.99}]
    rect metal1 [expr {$x - 0.16}] $head_y1 [expr {$x + 0.16}] $head_y2
}
foreach x [list [expr {$anode_x - $outer_leg}] [expr {$anode_x + $outer_leg}] \
    [expr {-$anode_x - $outer_leg}] [expr {-$anode_x + $outer_leg}]] {
    head $x
}
foreach centre [list $divider_x $upper_x] {
    head [expr {$centre - $inner_leg}]
    head [expr {$centre + $inner_leg}]
}

# anodes: outer heads up to metal3, out under the diode columns to the plates
set anode_head [expr {$anode_x - $outer_leg}]
via1 $anode_head $head_y 0.26 1.8
both metal2 [expr {$anode_head - 1.35}] [expr {$head_y - 0.6}] [expr {$anode_head + 0.16}] [expr {$head_y + 0.6}]
via2 [expr {$anode_head - 1.05}] $head_y
both metal3 [expr {$inner_x + $unit_x2}] $line_y1 [expr {$anode_head - 0.85}] $line_y2

# bias nmos as the generator draws it at w = 10, l = 2: drain strip on the left, source on the
# right, gate pad on top, ring contacts on the right side
set strip_offset 1.145
set source_bottom -5.155
set drain_top 4.845
set pad_x 0.98
set pad_top 5.235
set ring_metal 1.83
set drain_x [expr {$bias_x - $strip_offset}]
rect metal1 [expr {$drain_x - 0.16}] $head_y1 [expr {$drain_x + 0.16}] $head_y2

# gate to drain over the top left corner of the channel
rect metal1 [expr {$drain_x - 0.115}] [expr {$bias_y + $drain_top - 0.3}] \
    [expr {$bias_x - $pad_x + 0.08}] [expr {$bias_y + $pad_top}]

# vb: inner anode heads, the nmos drain and the divider's lower end on a metal2 bus
set vb_y1 -6.2
set vb_y2 -5.6
set vb_heads [list [expr {$anode_x + $outer_leg}] $drain_x \
    [expr {$divider_x - $inner_leg}] [expr {-$anode_x - $outer_leg}]]
foreach x $vb_heads {
    box values [grid [expr {$x - 0.13}]] [grid [expr {$head_y - 0.9}]] [grid [expr {$x + 0.13}]] [grid [expr {$head_y + 0.9}]]
    paint via1
    rect metal2 [expr {$x - 0.16}] $vb_y1 [expr {$x + 0.16}] [expr {$head_y + 0.93}]
}
rect metal2 [expr {[lindex $vb_heads 0] - 0.16}] $vb_y1 [expr {[lindex $vb_heads end] + 0.16}] $vb_y2

# mid: divider to divider on metal1
rect metal1 [expr {$divider_x + $inner_leg}] [expr {$head_y - 0.3}] [expr {$upper_x - $inner_leg}] [expr {$head_y + 0.3}]
textlabel mid metal1 [expr {$divider_x + 1.0}] [expr {$head_y - 0.3}] [expr {$upper_x - 1.0}] [expr {$head_y + 0.3}]

# vss and vdd leave at the bottom edge; the nmos source also ties its own ring, below and at the side
set vss_x [expr {$bias_x + $strip_offset}]
set vdd_x [expr {$upper_x + $inner_leg}]
rect metal1 [expr {$vss_x - 0.16}] $edge [expr {$vss_x + 0.16}] [expr {$bias_y + $source_bottom + 0.3}]
rect metal1 [expr {$vdd_x - 0.16}] $edge [expr {$vdd_x + 0.16}] $head_y2
rect viali [expr {$vss_x - 0.085}] [expr {$strip_bottom + $ring_inset - 0.085}] \
    [expr {$vss_x + 0.085}] [expr {$strip_bottom + $ring_inset + 0.085}]
rect metal1 $vss_x [expr {$strip_bottom + 0.15}] [expr {$bias_x + $ring_metal}] [expr {$strip_bottom + 0.6}]

# decoupling mim at the top of the strip, bottom plate to vss
set cb_y [expr {$diode_y + $diode_y2 - 1.0 - $unit_y2}]
place varactor_unit 0 $cb_y
set cb_mim_bottom [expr {$cb_y - $unit_side / 2.0}]

# vb riser on metal3 between the strip's rings, stepping to metal4 1.34 um short of the mim
set riser_x [expr {($anode_x + $anode_x2 + $bias_x + $bias_x1) / 2.0}]
set landing [expr {$cb_mim_bottom - 1.34 - 0.3}]
rect metal3 [expr {$riser_x - 0.3}] $vb_y1 [expr {$riser_x + 0.3}] [expr {$landing + 0.25}]
rect via2 [expr {$riser_x - 0.14}] [expr {($vb_y1 + $vb_y2) / 2.0 - 0.14}] \
    [expr {$riser_x + 0.14}] [expr {($vb_y1 + $vb_y2) / 2.0 + 0.14}]
rect via3 [expr {$riser_x - 0.16}] [expr {$landing - 0.16}] [expr {$riser_x + 0.16}] [expr {$landing + 0.16}]
rect metal4 [expr {$riser_x - 0.4}] [expr {$landing - 0.2}] [expr {$riser_x + 0.4}] [expr {$cb_y - $plate_half + 1.0}]

# vss: substrate rings of the strip joined over their tops, a metal2 spine to the top line
set spine_x [expr {-$riser_x}]
set vss_line [expr {$strip_bottom + max($anode_y2 - $anode_y1, $divider_y2 - $divider_y1, $bias_y2 - $bias_y1) + 1.0}]
foreach {centre x1 x2 y2} [list \
    $anode_x $anode_x1 $anode_x2 $anode_y2 \
    [expr {-$anode_x}] $anode_x1 $anode_x2 $anode_y2 \
    $bias_x $bias_x1 $bias_x2 $bias_y2 \
    $divider_x $divider_x1 $divider_x2 $divider_y2 \
    $upper_x $divider_x1 $divider_x2 $divider_y2] {
    set ring [expr {$strip_bottom + 2.0 * $y2 - $ring_inset}]
    set reach [expr {$x2 - 0.7}]
    rect viali [expr {$centre - $reach}] [expr {$ring - 0.085}] [expr {$centre + $reach}] [expr {$ring + 0.085}]
    rect metal1 [expr {$centre - $reach - 0.06}] [expr {$ring - 0.115}] [expr {$centre + $reach + 0.06}] [expr {$vss_line + 0.3}]
}
rect metal1 [expr {$anode_x - 1.6}] [expr {$vss_line - 0.3}] [expr {-$anode_x + 1.6}] [expr {$vss_line + 0.3}]
set bias_ring [expr {$strip_bottom + 2.0 * $bias_y2 - $ring_inset}]
rect metal1 $bias_x [expr {$bias_ring - 0.115}] [expr {$bias_x + $ring_metal}] [expr {$bias_ring + 0.115}]
set top_line1 [expr {$diode_y + $diode_y2 - $ring_inset - 0.115}]
set top_line2 [expr {$diode_y + $diode_y2 + 0.8}]
rect metal2 [expr {$spine_x - 0.3}] [expr {$vss_line - 0.3}] [expr {$spine_x + 0.3}] [expr {$top_line2 - 0.2}]
box values [grid [expr {$spine_x - 0.13}]] [grid [expr {$vss_line - 0.13}]] [grid [expr {$spine_x + 0.13}]] [grid [expr {$vss_line + 0.13}]]
paint via1
set top_via [expr {($top_line1 + $top_line2) / 2.0}]
box values [grid [expr {$spine_x - 0.13}]] [grid [expr {$top_via - 0.13}]] [grid [expr {$spine_x + 0.13}]] [grid [expr {$top_via + 0.13}]]
paint via1

# vss top line over the diode wells' substrate rings and the decoupling mim's plate tab
set ring_top [expr {$diode_y + $diode_y2 - $ring_inset}]
set ring_reach [expr {$diode_x2 - $ring_inset + 0.085}]
both viali [expr {$diode_x - $ring_reach}] [expr {$ring_top - 0.085}] [expr {$diode_x + $ring_reach}] [expr {$ring_top + 0.085}]
rect metal1 [expr {$diode_x - $ring_reach - 0.06}] $top_line1 [expr {-$diode_x + $ring_reach + 0.06}] $top_line2
set tab_x [expr {$unit_x2 - 0.7}]
rect metal3 [expr {$tab_x - 0.7}] [expr {$cb_y + $unit_y2 - 0.1}] [expr {$unit_x2}] [expr {$top_line2 - 0.1}]
set tab_y [expr {$top_via + 0.1}]
rect via2 [expr {$tab_x - 0.14}] [expr {$tab_y - 0.14}] [expr {$tab_x + 0.14}] [expr {$tab_y + 0.14}]
rect metal2 [expr {$tab_x - 0.9}] [expr {$tab_y - 0.3}] [expr {$tab_x + 0.3}] [expr {$tab_y + 0.3}]
box values [grid [expr {$tab_x - 0.73}]] [grid [expr {$tab_y - 0.13}]] [grid [expr {$tab_x - 0.47}]] [grid [expr {$tab_y + 0.13}]]
paint via1

# ports and probed nets
set rail_mid [expr {($sheet_bottom + $sheet_top) / 2.0}]
pin TANKP 1 metal5 $rail_x1 [expr {$rail_mid - 2.0}] $rail_x2 [expr {$rail_mid + 2.0}]
pin TANKN 2 metal5 [expr {-$rail_x2}] [expr {$rail_mid - 2.0}] [expr {-$rail_x1}] [expr {$rail_mid + 2.0}]
pin WELLP 3 metal5 [expr {$inner + 0.1}] $edge -0.8 [expr {$edge + 1.0}]
pin WELLN 4 metal5 0.8 $edge [expr {-$inner - 0.1}] [expr {$edge + 1.0}]
pin VDD 5 metal1 [expr {$vdd_x - 0.16}] $edge [expr {$vdd_x + 0.16}] [expr {$edge + 1.0}]
pin VSS 6 metal1 [expr {$vss_x - 0.16}] $edge [expr {$vss_x + 0.16}] [expr {$edge + 1.0}]
textlabel anodep metal3 [expr {$anode_head - 6.0}] $line_y1 [expr {$anode_head - 4.0}] $line_y2
textlabel anoden metal3 [expr {-$anode_head + 4.0}] $line_y1 [expr {-$anode_head + 6.0}] $line_y2
textlabel vb metal2 -1.0 $vb_y1 1.0 $vb_y2

select top cell
puts "varactor: [cellbox varactor] um"
load varactor
finish varactor {varactor_unit varactor_diode varactor_anode varactor_divider varactor_bias}
