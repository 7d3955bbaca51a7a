# tail current mirror with enable and gate filter
# change a size here and in circuits/mirror.spice together

source [file join [file dirname [info script]] finish.tcl]

# one row of equal fingers: dummy, 16 tail, dummy, reference, 17 tail, dummy
set finger_width 5
set finger_length 1
set pitch 1.29
set fingers 37
set reference 18
set inner_dummy 17
set dummies [list 0 $inner_dummy [expr {$fingers - 1}]]

# the strip nets below assume an even reference with the inner dummy on its drain side
if {$reference % 2 != 0 || $inner_dummy != $reference - 1} {
    error "the reference must be an even finger with the inner dummy just before it"
}

proc finger_x {k} {
    global pitch fingers
    return [expr {($k - ($fingers - 1) / 2.0) * $pitch}]
}

proc strip_x {j} {
    global pitch fingers
    return [expr {($j - $fingers / 2.0) * $pitch}]
}

proc snap_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    paint $layer
}

# a via with its lower metal run on vertically and its upper metal horizontally
proc via {layer x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    switch $layer {
        mcon {set below li; set above m1; set grow 0.06}
        via1 {set below m1; set above m2; set grow 0.06}
        via2 {set below m2; set above m3; set grow 0.05}
        via3 {set below m3; set above m4; set grow 0.07}
    }
    if {$layer eq "mcon"} {
        rect m1 [expr {$x - $hw - $grow}] [expr {$y - $hh - $grow}] [expr {$x + $hw + $grow}] [expr {$y + $hh + $grow}]
    } else {
        rect $below [expr {$x - $hw}] [expr {$y - $hh - $grow}] [expr {$x + $hw}] [expr {$y + $hh + $grow}]
        rect $above [expr {$x - $hw - $grow}] [expr {$y - $hh}] [expr {$x + $hw + $grow}] [expr {$y + $hh}]
    }
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# a column of via1 on a metal1 strip, the strip widened to the via
proc via_run {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# each device is drawn by the kit's generator in its own cell and placed by its origin
proc device {cell generator x y settings} {
    file delete -force $cell.mag
    load $cell
    snap internal
    box values 0 0 0 0
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    sky130::${generator}_draw $parameters
    save $cell
    load mirror
    box values [snap_um $x]um [snap_um $y]um [snap_um $x]um [snap_um $y]um
    getcell $cell child 0 0
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    label $name c $layer
    port make $index
}

file delete -force mirror.mag
load mirror
snap internal

# row geometry of the generator at w = 5, l = 1, gate contacts on top only
set diff_top 2.345
set diff_bottom -2.655
set pad_bottom 2.505
set pad_top 2.735
set ring_bottom -3.215
set ring_top 3.045

# channel tracks, metal2, below the small devices (a) and above them (b)
set track_vss 4.0
set track_nbias 4.7
set track_ibias 5.4
set track_filter 6.1
set track_enb 6.8
set track_en 18.2
set track_enb_top 18.9
set track_vdd 19.6
set device_base 7.4

# small devices: x, and y of the origin from each generator's well height
set invn_x -18.0
set invp_x -14.5
set passn_x -8.5
set passp_x -4.5
set offg_x 4.0
set filter_x 8.0
set invn_y [expr {$device_base + 1.145}]
set invp_y [expr {$device_base + 1.42}]
set passn_y [expr {$device_base + 1.895}]
set passp_y [expr {$device_base + 5.095}]
set offg_y [expr {$device_base + 1.395}]
set filter_y [expr {$device_base + 11.91}]

# mim units stacked, bottom plates to vss, top plates on nbias; the mim, the nbias stack
# and the bus ends keep their distance from the ends of the row
set mim_x [expr {[strip_x $fingers] + 15.895}]
set mim_y 23.75
set stack_x [expr {[strip_x $fingers] + 0.795}]

# vss bus under the row and the mim
set bus_left [expr {[strip_x 0] - 2.795}]
set bus_right [expr {$mim_x + 13.305}]
set bus_bottom -7.0
set bus_top -2.95

# devices
device mirror_row sky130_fd_pr__nfet_01v8 0 0 [list w $finger_width l $finger_length nf $fingers botc 0]
device mirror_invn sky130_fd_pr__nfet_01v8 $invn_x $invn_y {w 0.5 l 0.15 botc 0}
device mirror_invp sky130_fd_pr__pfet_01v8 $invp_x $invp_y {w 1 l 0.15 botc 0}
device mirror_passn sky130_fd_pr__nfet_01v8 $passn_x $passn_y {w 2 l 0.15 botc 0}
device mirror_passp sky130_fd_pr__pfet_01v8 $passp_x $passp_y {w 8 l 0.15 nf 2}
device mirror_offg sky130_fd_pr__nfet_01v8 $offg_x $offg_y {w 1 l 0.15 botc 0}
device mirror_filter sky130_fd_pr__res_high_po_0p69 $filter_x $filter_y {w 1 l 18}
device mirror_mim sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y {w 24.75 l 24.75 ny 2}

# strip nets in the row: the reference drain shares its strip with the inner dummy only,
# and the last strip closes the end dummy on tail
set tail_strips {}
set vss_strips {}
for {set j 0} {$j <= $fingers} {incr j} {
    if {$j == $reference} continue
    if {$j == 0 || ($j % 2 == 1 && $j != $fingers)} {
        lappend vss_strips $j
    } else {
        lappend tail_strips $j
    }
}

# vss: source strips down into the bus, and a metal2 strap over the lower half
rect m1 $bus_left $bus_bottom [expr {$stack_x + 0.7}] $bus_top
rect m2 $bus_left $bus_bottom $bus_right $bus_top
rect via1 [expr {$bus_left + 0.2}] [expr {$bus_bottom + 0.2}] [expr {$stack_x + 0.5}] [expr {$bus_top - 0.45}]
rect mcon [strip_x 0] $ring_bottom [strip_x $fingers] [expr {$ring_bottom + 0.17}]
set strap_left [expr {[strip_x 0] - 0.2}]
set strap_right [expr {[strip_x $fingers] + 0.2}]
rect m2 $strap_left [expr {$bus_top - 0.1}] $strap_right -0.2
foreach j $vss_strips {
    set x [strip_x $j]
    rect m1 [expr {$x - 0.115}] [expr {$bus_top - 0.05}] [expr {$x + 0.115}] $diff_bottom
    via_run $x -2.35 -0.35
}

# tail: drain strips to a metal2 strap, stitched to a wide metal3 strap
rect m2 [expr {[strip_x 2] - 0.2}] 0.1 $strap_right 2.2
foreach j $tail_strips {
    set x [strip_x $j]
    via_run $x 0.25 2.05
}
for {set k 2} {$k < $fingers} {incr k} {
    set x [finger_x $k]
    rect via2 [expr {$x - 0.3}] 0.3 [expr {$x + 0.3}] 2.0
}
# the metal3 stops short of the gate bars, to keep tail ripple off nbias
rect m3 $strap_left [expr {$diff_bottom - 0.05}] $strap_right 2.2

# tail gates: one metal1 bar on each side of the reference
rect m1 [expr {[finger_x 1] - 0.48}] $pad_bottom [expr {[finger_x [expr {$inner_dummy - 1}]] + 0.48}] $pad_top
rect m1 [expr {[finger_x [expr {$reference + 1}]] - 0.48}] $pad_bottom [expr {[finger_x [expr {$fingers - 2}]] + 0.48}] $pad_top
# nbias leaves each bar near its middle, at the same distance either side of the reference
set nbias_taps [list [expr {$reference - 8}] [expr {$reference + 8}]]
foreach k $nbias_taps {
    set x [finger_x $k]
    rect m1 [expr {$x - 0.15}] $pad_bottom [expr {$x + 0.15}] [expr {$track_nbias + 0.2}]
    via via1 $x $track_nbias 0.26 0.26
}

# reference: drain strip bent onto its own gate pad, gate up to the ibias track
set ref_x [finger_x $reference]
set ref_drain [strip_x $reference]
rect m1 [expr {$ref_drain - 0.115}] [expr {$diff_top - 0.06}] [expr {$ref_x - 0.4}] [expr {$pad_bottom - 0.14}]
rect m1 [expr {$ref_drain - 0.015}] [expr {$diff_top - 0.06}] [expr {$ref_x - 0.4}] $pad_top
rect m1 [expr {$ref_x - 0.15}] $pad_bottom [expr {$ref_x + 0.15}] [expr {$track_ibias + 0.2}]
via via1 $ref_x $track_ibias 0.26 0.26

# dummy gates to the ring through li
foreach k $dummies {
    set x [finger_x $k]
    rect li [expr {$x - 0.25}] [expr {$pad_bottom + 0.1}] [expr {$x + 0.25}] [expr {$ring_top + 0.1}]
}

# vss track to the bus, past the left end of the row
rect m2 [expr {$bus_left + 0.1}] $bus_top [expr {$bus_left + 0.9}] [expr {$track_vss + 0.2}]

# channel tracks
rect m2 [expr {$bus_left + 0.1}] [expr {$track_vss - 0.2}] [expr {$filter_x + 1.3}] [expr {$track_vss + 0.2}]
rect m2 [expr {[finger_x [lindex $nbias_taps 0]] - 0.3}] [expr {$track_nbias - 0.2}] $stack_x [expr {$track_nbias + 0.2}]
rect m2 [expr {$passn_x - 0.5}] [expr {$track_ibias - 0.2}] [expr {$ref_x + 0.2}] [expr {$track_ibias + 0.2}]
rect m2 [expr {$passn_x - 0.1}] [expr {$track_filter - 0.2}] [expr {$filter_x + 0.25}] [expr {$track_filter + 0.2}]
rect m2 [expr {$bus_left + 1.2}] [expr {$track_enb - 0.2}] [expr {$passp_x - 0.05}] [expr {$track_enb + 0.2}]
rect m2 [expr {$invn_x - 0.3}] [expr {$track_en - 0.2}] [expr {$passn_x + 0.3}] [expr {$track_en + 0.2}]
rect m2 [expr {$bus_left + 1.2}] [expr {$track_enb_top - 0.2}] [expr {$offg_x + 0.3}] [expr {$track_enb_top + 0.2}]
rect m2 [expr {$invp_x + 0.2}] [expr {$track_vdd - 0.2}] [expr {$passp_x - 0.3}] [expr {$track_vdd + 0.2}]

# enb between the two channels
set link_x [expr {$bus_left + 1.45}]
rect m1 [expr {$link_x - 0.15}] [expr {$track_enb - 0.2}] [expr {$link_x + 0.15}] [expr {$track_enb_top + 0.2}]
via via1 $link_x $track_enb 0.26 0.26
via via1 $link_x $track_enb_top 0.26 0.26

# a strip down to a track below the device, a gate pad up to a track above it
proc drop {x top track} {
    rect m1 [expr {$x - 0.115}] [expr {$track - 0.2}] [expr {$x + 0.115}] $top
    via via1 $x $track 0.26 0.26
}
proc rise {x bottom track} {
    rect m1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] [expr {$track + 0.2}]
    via via1 $x $track 0.26 0.26
}

# source to its own ring in li, ring to the vss or vdd track
proc source_to_ring {x ring_outer diff_bottom} {
    rect li [expr {$x + 0.135}] [expr {$ring_outer + 0.05}] [expr {$x + 0.305}] [expr {$diff_bottom + 0.05}]
}
proc ring_down {x y track} {
    via mcon $x $y 0.17 0.17
    rect m1 [expr {$x - 0.145}] [expr {$track - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    via via1 $x $track 0.26 0.26
}
proc ring_up {x y track} {
    via mcon $x $y 0.17 0.17
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$track + 0.2}]
    via via1 $x $track 0.26 0.26
}

# inverter
drop [expr {$invn_x - 0.22}] [expr {$invn_y - 0.405}] $track_enb
rise $invn_x [expr {$invn_y + 0.255}] $track_en
source_to_ring $invn_x [expr {$invn_y - 0.965}] [expr {$invn_y - 0.405}]
ring_down [expr {$invn_x + 0.79}] [expr {$invn_y - 0.215}] $track_vss
drop [expr {$invp_x - 0.22}] [expr {$invp_y - 0.68}] $track_enb
rise $invp_x [expr {$invp_y + 0.525}] $track_en
source_to_ring $invp_x [expr {$invp_y - 1.24}] [expr {$invp_y - 0.68}]
ring_up [expr {$invp_x + 0.535}] [expr {$invp_y + 1.155}] $track_vdd

# nmos pass gate
drop [expr {$passn_x - 0.22}] [expr {$passn_y - 1.155}] $track_ibias
drop [expr {$passn_x + 0.22}] [expr {$passn_y - 1.155}] $track_filter
rise $passn_x [expr {$passn_y + 1.005}] $track_en
ring_down [expr {$passn_x + 0.79}] [expr {$passn_y - 0.215}] $track_vss

# pmos pass gate: gate contacts alternate at l = 0.15, so the outer strips join in metal2
# and the middle strip leaves sideways, clear of the bottom gate pad
set left_strip [expr {$passp_x - 0.48}]
set right_strip [expr {$passp_x + 0.48}]
rect m2 [expr {$left_strip - 0.22}] [expr {$passp_y + 1.45}] [expr {$right_strip + 0.22}] [expr {$passp_y + 3.55}]
via_run $left_strip [expr {$passp_y + 1.5}] [expr {$passp_y + 3.5}]
via_run $right_strip [expr {$passp_y + 1.5}] [expr {$passp_y + 3.5}]
drop $right_strip [expr {$passp_y - 4.0}] $track_ibias
set side_x [expr {$passp_x + 1.2}]
via_run $passp_x [expr {$passp_y - 3.5}] [expr {$passp_y - 1.5}]
rect m2 [expr {$passp_x - 0.2}] [expr {$passp_y - 3.55}] [expr {$side_x + 0.2}] [expr {$passp_y - 1.45}]
via_run $side_x [expr {$passp_y - 3.5}] [expr {$passp_y - 1.5}]
rect m1 [expr {$side_x - 0.13}] [expr {$track_filter - 0.2}] [expr {$side_x + 0.13}] [expr {$passp_y - 1.45}]
via via1 $side_x $track_filter 0.26 0.26
rect m1 [expr {$passp_x - 0.385}] [expr {$track_enb - 0.2}] [expr {$passp_x - 0.095}] [expr {$passp_y - 4.205}]
via via1 [expr {$passp_x - 0.24}] $track_enb 0.26 0.26
rise [expr {$passp_x + 0.24}] [expr {$passp_y + 4.205}] $track_enb_top
ring_up [expr {$passp_x - 0.615}] [expr {$passp_y + 4.83}] $track_vdd

# nbias pull-down
drop [expr {$offg_x - 0.22}] [expr {$offg_y - 0.655}] $track_nbias
rise $offg_x [expr {$offg_y + 0.505}] $track_enb_top
source_to_ring $offg_x [expr {$offg_y - 1.215}] [expr {$offg_y - 0.655}]
ring_down [expr {$offg_x + 0.79}] [expr {$offg_y - 0.215}] $track_vss

# filter resistor: bottom end on the filter track, top end to the mim top plate
rect m1 [expr {$filter_x - 0.15}] [expr {$track_filter - 0.2}] [expr {$filter_x + 0.15}] [expr {$filter_y - 9.0}]
via via1 $filter_x $track_filter 0.26 0.26
ring_down [expr {$filter_x + 1.065}] [expr {$filter_y - 10.5}] $track_vss
set filter_top [expr {$filter_y + 10.0}]
via via1 $filter_x $filter_top 0.5 0.5
rect m2 [expr {$filter_x - 0.35}] [expr {$filter_top - 0.4}] $stack_x [expr {$filter_top + 0.4}]

# nbias stacks onto the mim top plate, from the track and from the resistor,
# kept 1.34 um from the mim edge (capm.11)
set plate_left [expr {$mim_x - 12.91}]
foreach y [list $track_nbias $filter_top] {
    foreach layer {m2 m3} {
        rect $layer [expr {$stack_x - 0.4}] [expr {$y - 0.4}] [expr {$stack_x + 0.4}] [expr {$y + 0.4}]
    }
    rect m4 [expr {$stack_x - 0.4}] [expr {$y - 0.4}] [expr {$plate_left + 0.5}] [expr {$y + 0.4}]
    rect via2 [expr {$stack_x - 0.25}] [expr {$y - 0.25}] [expr {$stack_x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$stack_x - 0.25}] [expr {$y - 0.25}] [expr {$stack_x + 0.25}] [expr {$y + 0.25}]
}

# mim bottom plates: the lower plate runs down into the bus
set plate_bottom [expr {$mim_y - 25.75}]
rect m3 [expr {$mim_x - 13.305}] $bus_bottom $bus_right $plate_bottom
rect via2 [expr {$mim_x - 13.1}] [expr {$bus_bottom + 0.2}] [expr {$bus_right - 0.2}] [expr {$bus_top - 0.2}]

# ports
pin IBIAS 1 metal2 [expr {$ref_x - 2.0}] [expr {$track_ibias - 0.2}] $ref_x [expr {$track_ibias + 0.2}]
pin EN 2 metal2 [expr {$invp_x - 1.0}] [expr {$track_en - 0.2}] [expr {$invp_x + 1.0}] [expr {$track_en + 0.2}]
pin TAIL 3 metal3 -2.0 [expr {$diff_bottom - 0.05}] 2.0 2.2
pin NBIAS 4 metal2 [expr {$offg_x + 1.0}] [expr {$track_nbias - 0.2}] [expr {$offg_x + 3.0}] [expr {$track_nbias + 0.2}]
pin VDD 5 metal2 [expr {$invp_x + 2.0}] [expr {$track_vdd - 0.2}] [expr {$invp_x + 4.0}] [expr {$track_vdd + 0.2}]
pin VSS 6 metal2 -2.0 $bus_bottom 2.0 $bus_top

finish mirror
