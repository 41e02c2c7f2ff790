# DEVICES
# w is the schematic's total width, split evenly over nf fingers, and x the centre of the
# diffusion. Row n hangs from its diffusion tops with the gate contacts above. Rows p and
# p2 stand on their diffusion bottoms with the gate contacts below.
#          generator       w     l     nf  x      row
set devices {
    xnsense  nfet_g5v0d10v5  24    0.5   4   -2.0   n
    xnpad    nfet_g5v0d10v5  24    0.5   4    2.0   n
    xpsense  pfet_g5v0d10v5  5     0.5   2   -2.0   p
    xppad    pfet_g5v0d10v5  5     0.5   2    2.0   p
    xdnsense nfet_g5v0d10v5  4     0.5   2    7.2   n
    xdnpad   nfet_g5v0d10v5  4     0.5   2   10.4   n
    xholdpad nfet_g5v0d10v5  0.42  1     1   12.6   n
    xkeep    pfet_g5v0d10v5  0.42  20    1   15.0   p
    xuppad   pfet_g5v0d10v5  0.42  4     1    7.2   p2
    xupsense pfet_g5v0d10v5  0.42  4     1   12.2   p2
    xinvn    nfet_01v8       0.42  0.15  1   15.8   n
    xinvp    pfet_01v8       1     0.15  1   17.3   n
}

# CHANNEL
# Each terminal below reaches its net's metal1 track through a metal2 stub, and a track
# runs only between the stubs that land on it. A gate's stub stands at the given offset
# from the device centre, a drain's on the given column, counted from 0 at the left.
#          terminal  net        place
set stubs {
    xnsense  gate    sel_sense  -0.4
    xpsense  gate    sel_pad     0.4
    xnpad    gate    sel_pad     0.4
    xppad    gate    sel_sense  -0.4
    xdnsense gate    testb       0.45
    xdnsense drain   sel_pad     1
    xdnpad   gate    TEST       -0.45
    xdnpad   drain   sel_sense   1
    xholdpad gate    sel_sense   0
    xholdpad drain   sel_pad     0
    xuppad   gate    sel_sense  -1.0
    xuppad   drain   sel_pad     1
    xupsense gate    sel_pad    -1.0
    xupsense drain   sel_sense   1
    xkeep    gate    VSS        -9.5
    xkeep    drain   sel_sense   0
    xinvn    gate    TEST       -0.6
    xinvn    drain   testb       1
    xinvp    gate    TEST        0.6
    xinvp    drain   testb       0
}
# The columns that are not drains go to these rails.
set rail_of {
    xdnsense VSS xdnpad VSS xholdpad VSS xinvn VSS
    xuppad VIN xupsense VIN xkeep VIN xinvp VDDL
}

# FLOORPLAN (um)
# The VSS track is the metal1 on the p-tap ring's top side, for the keeper's gate. The
# IN track stays empty unless a stub lands on it.
set edge {n 7.3 p 12.9 p2 14.2}
set track {TEST 9.1 testb 9.6 sel_sense 10.1 sel_pad 10.6 IN 11.1 VSS 8.35}
set p_ring {-5.2 0.05 14.3 8.6}       ;# outer edges of the rings
set n_ring {-5.2 11.6 26.2 16.7}
set vss_rail {0 0.6}
set vin_rail {16.1 16.8}
set strap_n {0.8 1.12}                ;# SENSE and PAD below the NMOS
set strap_p {15.6 15.92}              ;# SENSE and PAD above the PMOS
set riser 4.2                         ;# SENSE and PAD risers at -4.2 and 4.2
set lv_ptap {15.0 0.05 18.4 0.55}
set lv_well {16.6 4.9 18.1 7.6}
set vddl_tap {16.85 5.2 17.85 5.7}

# 5 V well, 0.33 um round the n-tap ring
lassign $n_ring ring_left ring_bottom ring_right ring_top
set left [expr {$ring_left - 0.33}]
set right [expr {$ring_right + 0.33}]
set top [expr {$ring_top + 0.33}]
set well_bottom [expr {$ring_bottom - 0.33}]

set cell tiq_test_mux
set parts tiq_test_mux_parts
set out build/layout

# HELPERS
proc on_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc internal_unit {} {
    box values 0 0 1um 1um
    return [expr {1.0 / [lindex [box values] 2]}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Via1, 0.32 um of metal1 along the direction (h or v) and of metal2 across it. The centre
# is rounded first, so that the cut fits its pads on the grid.
proc via1 {x y direction} {
    set x [on_grid $x]
    set y [on_grid $y]
    if {$direction eq "h"} {set dx 0.16; set dy 0.13} else {set dx 0.13; set dy 0.16}
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dy}] [expr {$y - $dx}] [expr {$x + $dy}] [expr {$y + $dx}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

proc net_label {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name FreeSans 0.2 0 0 0 c $layer
}

# Tap strip, contacted up to inset from its ends, with mcon and metal1 if with_metal
proc tap_strip {diffusion contact x1 y1 x2 y2 {with_metal 0} {inset 0.2}} {
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        set box [list [expr {$x1 + $inset}] [expr {$cy - 0.085}] [expr {$x2 - $inset}] [expr {$cy + 0.085}]]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        set box [list [expr {$cx - 0.085}] [expr {$y1 + $inset}] [expr {$cx + 0.085}] [expr {$y2 - $inset}]]
    }
    rect $contact {*}$box
    rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    if {$with_metal} {
        rect mcon {*}$box
        rect m1 $x1 $y1 $x2 $y2
    }
}

# Four strips of 0.5 um. The side strips are contacted clear of the corners.
proc ring {diffusion contact x1 y1 x2 y2} {
    tap_strip $diffusion $contact $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap_strip $diffusion $contact $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap_strip $diffusion $contact $x1 $y1 [expr {$x1 + 0.5}] $y2 0 0.7
    tap_strip $diffusion $contact [expr {$x2 - 0.5}] $y1 $x2 $y2 0 0.7
}

# One device in a cell of its own, placed by its diffusion. Returns the column positions,
# the diffusion edges and the gate contact bar. The finger width is taken as a double,
# because Tcl divides integers to an integer (5 / 2 = 2).
proc device {name generator w l nf x row} {
    global parts edge
    set finger [expr {double($w) / $nf}]
    set gate_above [expr {$row eq "n"}]
    load ${parts}_$name -silent
    set params [dict merge [sky130::sky130_fd_pr__${generator}_defaults] \
        [dict create w $finger l $l nf $nf guard 0 topc $gate_above botc [expr {!$gate_above}]]]
    sky130::sky130_fd_pr__${generator}_draw $params

    set unit [internal_unit]
    select top cell
    select area ndiff,ndc,nfet,pdiff,pdc,pfet,mvndiff,mvndc,mvnfet,mvpdiff,mvpdc,mvpfet
    lassign [lmap v [select bbox] {expr {$v * $unit}}] dx1 dy1 dx2 dy2
    select clear
    select area pc
    lassign [lmap v [select bbox] {expr {$v * $unit}}] px1 py1 px2 py2
    select clear

    set offset_x [on_grid [expr {$x - ($dx1 + $dx2) / 2.0}]]
    if {$gate_above} {
        set offset_y [on_grid [expr {[dict get $edge $row] - $dy2}]]
    } else {
        set offset_y [on_grid [expr {[dict get $edge $row] - $dy1}]]
    }
    load $parts -silent
    box values 0 0 0 0
    getcell ${parts}_$name child 0 0 parent ${offset_x}um ${offset_y}um

    set step [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x + ($j - $nf / 2.0) * $step}]
    }
    return [dict create columns $columns \
        bottom [expr {$dy1 + $offset_y}] top [expr {$dy2 + $offset_y}] \
        bar_x1 [expr {$px1 + $offset_x}] bar_x2 [expr {$px2 + $offset_x}] \
        bar [expr {($py1 + $py2) / 2.0 + $offset_y}] x $x gate_above $gate_above]
}

# Drain vias sit 0.21 um inside the diffusion edge on the gate side, the middle of the
# narrowest finger, so that a change of width moves no wire.
proc drain_y {dev} {
    if {[dict get $dev gate_above]} {
        return [expr {[dict get $dev top] - 0.21}]
    }
    return [expr {[dict get $dev bottom] + 0.21}]
}

proc column {dev j} {
    return [lindex [dict get $dev columns] $j]
}

# Metal1 from a column's diffusion edge away from the gate to y
proc column_to {dev j y} {
    set x [column $dev $j]
    if {[dict get $dev gate_above]} {set from [dict get $dev bottom]} else {set from [dict get $dev top]}
    rect m1 [expr {$x - 0.115}] [expr {min($from, $y)}] [expr {$x + 0.115}] [expr {max($from, $y)}]
}

load $parts -silent

# PLACEMENT
foreach {name generator w l nf x row} $devices {
    dict set placed $name [device $name $generator $w $l $nf $x $row]
}

# TRACKS AND STUBS
set landings {}
foreach {name terminal net place} $stubs {
    set dev [dict get $placed $name]
    set y_track [dict get $track $net]
    if {$terminal eq "gate"} {
        set x [expr {[dict get $dev x] + $place}]
        set y [dict get $dev bar]
        rect m1 [expr {min($x, [dict get $dev bar_x1]) - 0.03}] [expr {$y - 0.115}] \
            [expr {max($x, [dict get $dev bar_x2]) + 0.03}] [expr {$y + 0.115}]
        via1 $x $y h
    } else {
        set x [column $dev $place]
        set y [drain_y $dev]
        via1 $x $y v
    }
    vwire m2 $x $y $y_track
    via1 $x $y_track h
    dict lappend landings $net $x
}
foreach {net y} $track {
    if {$net eq "VSS" || ![dict exists $landings $net]} continue
    set xs [dict get $landings $net]
    if {$net eq "IN"} {
        via1 0 $y h
        lappend xs 0
    }
    if {[llength $xs] < 2} continue
    hwire m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# SOURCES TO THE RAILS
set rail_y [dict create VSS [lindex $vss_rail 1] VIN [lindex $vin_rail 0] VDDL [lindex $vddl_tap 3]]
foreach {name rail} $rail_of {
    set dev [dict get $placed $name]
    set drain -1
    foreach {stub_name terminal net place} $stubs {
        if {$stub_name eq $name && $terminal eq "drain"} {set drain $place}
    }
    for {set j 0} {$j < [llength [dict get $dev columns]]} {incr j} {
        if {$j != $drain} {column_to $dev $j [dict get $rail_y $rail]}
    }
}

# TRANSMISSION GATES
# The PAD gate is the SENSE gate mirrored about x = 0, where IN rises on a metal2 spine
# between the drain straps of the NMOS and the PMOS. SENSE and PAD gather the sources on
# metal1 straps outside the rows and join them on metal2 risers.
foreach {n p side} {xnsense xpsense -1 xnpad xppad 1} {
    set dn [dict get $placed $n]
    set dp [dict get $placed $p]
    set x_riser [expr {$side * $riser}]
    set y_n [expr {([lindex $strap_n 0] + [lindex $strap_n 1]) / 2.0}]
    set y_p [expr {([lindex $strap_p 0] + [lindex $strap_p 1]) / 2.0}]
    set xs_n [list $x_riser]
    foreach j {0 2 4} {
        column_to $dn $j [lindex $strap_n 0]
        lappend xs_n [column $dn $j]
    }
    set xs_p [list $x_riser]
    foreach j {0 2} {
        column_to $dp $j [lindex $strap_p 1]
        lappend xs_p [column $dp $j]
    }
    hwire m1 [tcl::mathfunc::min {*}$xs_n] [tcl::mathfunc::max {*}$xs_n] $y_n
    hwire m1 [tcl::mathfunc::min {*}$xs_p] [tcl::mathfunc::max {*}$xs_p] $y_p
    via1 $x_riser $y_n v
    via1 $x_riser $y_p v
    vwire m2 $x_riser $y_n $y_p
    foreach j {1 3} {via1 [column $dn $j] [drain_y $dn] v}
    via1 [column $dp 1] [drain_y $dp] v
}
set y_in_n [drain_y [dict get $placed xnsense]]
set y_in_p [drain_y [dict get $placed xpsense]]
hwire m2 [column [dict get $placed xnsense] 1] [column [dict get $placed xnpad] 3] $y_in_n
hwire m2 [column [dict get $placed xpsense] 1] [column [dict get $placed xppad] 1] $y_in_p
vwire m2 0 $y_in_n $y_in_p

# WELLS, RINGS AND TAPS
# Every 5 V PMOS is in one n-well on VIN inside an n-tap ring, and every 5 V NMOS inside a
# p-tap ring on VSS. The TEST inverter stands outside both, 3.5 um from the 5 V well.
rect nwell $left $well_bottom $right $top
ring mvnsd mvnsc {*}$n_ring
tap_strip mvnsd mvnsc $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top 1
rect m1 $left [lindex $vin_rail 0] $right [lindex $vin_rail 1]

ring mvpsd mvpsc {*}$p_ring
lassign $p_ring x1 y1 x2 y2
tap_strip mvpsd mvpsc $x1 $y1 $x2 [expr {$y1 + 0.5}] 1
tap_strip mvpsd mvpsc $x1 [expr {$y2 - 0.5}] $x2 $y2 1
rect m1 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]

# TEST inverter
tap_strip psd psc {*}$lv_ptap 1
rect nwell {*}$lv_well
tap_strip nsd nsc {*}$vddl_tap 1

# PORTS
pin SENSE m2 [expr {-$riser - 0.13}] 4.0 [expr {-$riser + 0.13}] 5.0 1
pin PAD m2 [expr {$riser - 0.13}] 4.0 [expr {$riser + 0.13}] 5.0 2
set x_test [expr {[tcl::mathfunc::max {*}[dict get $landings TEST]] - 0.5}]
set y_test [dict get $track TEST]
pin TEST m1 [expr {$x_test - 0.13}] [expr {$y_test - 0.13}] [expr {$x_test + 0.13}] [expr {$y_test + 0.13}] 3
pin VIN m1 $left [lindex $vin_rail 0] [expr {$left + 0.5}] [lindex $vin_rail 1] 4
pin VDDL m1 {*}$vddl_tap 5
pin VSS m1 $left [lindex $vss_rail 0] [expr {$left + 0.5}] [lindex $vss_rail 1] 6
pin IN m2 -0.13 9.5 0.13 10.5 7
# Inner nets, labelled for the benches' probes
foreach net {sel_sense sel_pad testb} {
    net_label $net m1 [expr {[tcl::mathfunc::min {*}[dict get $landings $net]] + 0.3}] [dict get $track $net]
}

# OUTPUT
# Magic bridges the thick-oxide and tip-implant layers only between shapes of one cell,
# and across the device cells it left gaps under the 0.7 um hvi spacing, so the cell is
# flattened before it is written.
flatten $cell
load $cell
file mkdir $out
gds write $out/$cell.gds
puts [format "%s: %.2f um by %.2f um" $cell [expr {$right - $left}] $top]
quit -noprompt
