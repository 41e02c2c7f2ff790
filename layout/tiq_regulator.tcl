set cell tiq_regulator
set out build/layout

# FLOORPLAN (um)
# Rows from the bottom: the reservoir with the MIMs over it, the VREG bus, the VSS rail,
# the NMOS tier with the resistor rows and the NPN, the channel, the PMOS tier, the VIN rail.
set vss_rail {154.0 156.95}       ;# metal 1, under 3 um wide to keep the 0.14 um spacing
set vin_rail {199.0 201.0}        ;# metal 1, x 37.5 to 116.5
set n_base 156.5                  ;# ring bottom of the NMOS tier
set p_top 199.5                   ;# ring top of the PMOS tier
set row_base 158.0                ;# bottom of both resistor rows
set top_edge 201.0

load $cell -silent

# HELPERS
proc on_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc internal_unit {} {
    box values 0 0 1um 1um
    return [expr {1.0 / [lindex [box values] 2]}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [list [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
                 [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]] x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via stack from metal $from up to metal $to. The centre is rounded first, so that every
# cut fits its pad on the grid. Pads above metal 2 meet the 0.24 um2 minimum area.
proc via {from to x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    set pads {m1 0.16 m2 0.19 m3 0.25 m4 0.25}
    set cuts {via1 0.13 via2 0.14 via3 0.16}
    for {set k $from} {$k < $to} {incr k} {
        foreach layer [list m$k m[expr {$k + 1}]] {
            set h [expr {$layer eq "m2" && $to == 2 ? 0.16 : [dict get $pads $layer]}]
            rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        set h [dict get $cuts via$k]
        rect via$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Contact strip from local interconnect to metal 1, which overlaps it by 0.06 um at the
# ends as met1.5 asks
proc mcon {x1 y1 x2 y2} {
    rect li $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    set along [expr {$x2 - $x1 > $y2 - $y1}]
    set ex [expr {$along ? 0.06 : 0.03}]
    set ey [expr {$along ? 0.03 : 0.06}]
    rect m1 [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
}

proc hwire {layer x1 x2 y {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

proc bbox_of {types} {
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select area $types
    set unit [internal_unit]
    set found [lmap v [select bbox] {expr {$v * $unit}}]
    select clear
    return $found
}

# DEVICE GEOMETRY
# Draws a device in a cell of its own. Its diffusion and tap ring are read back from the
# drawing, the rest follows the generator's pitch: a column every l + 0.29 um on a shared
# diffusion, or units of l + 0.58 um at the diffusion spacing with doverlap 0.
proc device {name generator params} {
    global cell
    set all [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $params]
    load $name -silent
    sky130::sky130_fd_pr__${generator}_draw $all
    set kind [string index $generator 0]
    set mv [string match *g5v0* $generator]
    set prefix [expr {$mv ? "mv" : ""}]
    set tap [expr {$kind eq "n" ? "p" : "n"}]
    set diff [bbox_of ${prefix}${kind}diff,${prefix}${kind}dc,${prefix}${kind}fet]
    set ring [expr {[dict get $all guard] ? [bbox_of ${prefix}${tap}sd,${prefix}${tap}sc] : $diff}]
    load $cell -silent
    set l [dict get $all l]
    return [dict create name $name diff $diff ring $ring l $l nf [dict get $all nf] \
                shared [expr {![dict exists $params doverlap] || [dict get $params doverlap]}] \
                unit_pitch [expr {$l + 0.58 + ($mv ? 0.31 : 0.28)}] leg [expr {$mv ? 0.29 : 0.17}] \
                pad [expr {$kind eq "n" ? 0.275 : 0.32}] dx 0 dy 0]
}

# Places a device with the lower left corner of its ring (or diffusion) on (x, y)
proc put {dev x y} {
    lassign [dict get $dev ring] x1 y1
    set dx [on_grid [expr {$x - $x1}]]
    set dy [on_grid [expr {$y - $y1}]]
    box values 0 0 0 0
    getcell [dict get $dev name] child 0 0 parent ${dx}um ${dy}um
    dict set dev dx $dx
    dict set dev dy $dy
    return $dev
}

proc box_of {dev key} {
    lassign [dict get $dev $key] x1 y1 x2 y2
    set dx [dict get $dev dx]
    set dy [dict get $dev dy]
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Column centres from the left, two a unit where the units have diffusions of their own
proc columns {dev} {
    lassign [box_of $dev diff] x1
    set l [dict get $dev l]
    set result {}
    if {[dict get $dev shared]} {
        for {set j 0} {$j <= [dict get $dev nf]} {incr j} {
            lappend result [expr {$x1 + 0.145 + $j * ($l + 0.29)}]
        }
    } else {
        for {set k 0} {$k < [dict get $dev nf]} {incr k} {
            set left [expr {$x1 + 0.145 + $k * [dict get $dev unit_pitch]}]
            lappend result $left [expr {$left + $l + 0.29}]
        }
    }
    return $result
}

proc fingers {dev} {
    set l [dict get $dev l]
    set cols [columns $dev]
    set step [expr {[dict get $dev shared] ? 1 : 2}]
    set result {}
    for {set j 0} {$j < [llength $cols] - 1} {incr j $step} {
        lappend result [expr {[lindex $cols $j] + 0.145 + $l / 2.0}]
    }
    return $result
}

proc col {dev i} {lindex [columns $dev] $i}
proc fin {dev i} {lindex [fingers $dev] $i}

proc diff_edge {dev side} {
    lassign [box_of $dev diff] x1 y1 x2 y2
    return [expr {$side eq "top" ? $y2 : $y1}]
}

proc mid {dev} {
    lassign [box_of $dev diff] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Centre of the gate contacts on one side, and half the width of their metal 1 pad
proc pad_y {dev side} {
    set pad [dict get $dev pad]
    return [expr {$side eq "top" ? [diff_edge $dev top] + $pad : [diff_edge $dev bottom] - $pad}]
}

proc pad_half {dev} {
    return [expr {max([dict get $dev l] / 2.0 - 0.02, 0.145)}]
}

proc gate_bar {dev side indices} {
    set xs [lmap i $indices {fin $dev $i}]
    set half [pad_half $dev]
    set y [pad_y $dev $side]
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + 0.115}]
}

# Column metal 1 stretched from the diffusion to y
proc stretch {dev indices y} {
    foreach i $indices {
        set x [col $dev $i]
        set edge [expr {$y > [diff_edge $dev top] ? [diff_edge $dev top] : [diff_edge $dev bottom]}]
        rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
    }
}

# Gate pad joined to a column of its own unit
proc pad_to_column {dev finger column side} {
    set xf [fin $dev $finger]
    set xc [col $dev $column]
    set y [pad_y $dev $side]
    set edge [diff_edge $dev $side]
    rect m1 [expr {$xc < $xf ? $xc - 0.115 : $xc + 0.115}] [expr {$side eq "top" ? $edge - 0.1 : $edge + 0.1}] \
        [expr {$xc < $xf ? $xf - 0.3 : $xf + 0.3}] [expr {$side eq "top" ? $y + 0.115 : $y - 0.115}]
}

# Contacts and metal 1 along the top or bottom leg of a tap ring
proc leg {dev side} {
    lassign [box_of $dev ring] x1 y1 x2 y2
    set h [expr {[dict get $dev leg] / 2.0}]
    set y [expr {$side eq "top" ? $y2 - $h : $y1 + $h}]
    mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
}

# RESERVOIR
# Pairs of 50 um fingers, each pair in a tap ring of its own. Neighbouring rings share a
# leg, which keeps every source and drain within the 15 um of a tap that LU.2 asks for.
# Five pairs make one schematic device, two devices a row. Rows 0 and 2 have their gate
# contacts on top, row 1 at the bottom, so rows 0 and 1 face each other with VREG.
set res_params {w 50 l 10 nf 2 guard 1}
set res_up [device ${cell}_res_up nfet_01v8 [dict merge $res_params {topc 1 botc 0}]]
set res_dn [device ${cell}_res_dn nfet_01v8 [dict merge $res_params {topc 0 botc 1}]]
lassign [dict get $res_up ring] rx1 ry1 rx2 ry2
set pair_pitch [expr {$rx2 - $rx1 - 0.17}]
set row_pitch [expr {$ry2 - $ry1 - 0.17}]
set pairs 10
set reservoir {}
for {set row 0} {$row < 3} {incr row} {
    for {set k 0} {$k < $pairs} {incr k} {
        set model [expr {$row == 1 ? $res_dn : $res_up}]
        lappend reservoir [put $model [expr {$k * $pair_pitch}] [expr {$row * $row_pitch}]]
    }
}
set res_right [expr {$pairs * $pair_pitch + 0.17}]
set res_top [expr {3 * $row_pitch + 0.17}]

# Sources and drains to the VSS legs
foreach dev $reservoir {
    lassign [box_of $dev ring] x1 y1 x2 y2
    set up [expr {[dict get $dev name] eq "${cell}_res_up"}]
    stretch $dev {0 1 2} [expr {$up ? $y1 + 0.085 : $y2 - 0.085}]
}
foreach y [list 0.085 [expr {2 * $row_pitch + 0.085}]] {
    mcon 0.5 [expr {$y - 0.085}] [expr {$res_right - 0.5}] [expr {$y + 0.085}]
    rect m1 -1.8 [expr {$y - 0.115}] [expr {$res_right + 1.8}] [expr {$y + 0.115}]
}
foreach x [list -1.2 [expr {$res_right + 1.2}]] {
    rect m1 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] [lindex $vss_rail 1]
}

# Gate bars, one a row
foreach row {0 1 2} side {top bottom top} {
    set first [lindex $reservoir [expr {$row * $pairs}]]
    set last [lindex $reservoir [expr {$row * $pairs + $pairs - 1}]]
    set y [pad_y $first $side]
    set half [pad_half $first]
    rect m1 [expr {[fin $first 0] - $half}] [expr {$y - 0.115}] [expr {[fin $last 1] + $half}] [expr {$y + 0.115}]
    set bar_y($row) $y
}

# VREG bus over row 2's bar. Rows 0 and 1 join across their shared leg at every finger,
# and six straps take them up to the bus.
set vreg_bus_y [expr {$bar_y(2) + 0.1}]
rect m2 0 [expr {$vreg_bus_y - 0.6}] $res_right [expr {$vreg_bus_y + 0.6}]
foreach dev [lrange $reservoir [expr {2 * $pairs}] end] {
    foreach x [fingers $dev] {via 1 2 $x $bar_y(2)}
}
foreach dev [lrange $reservoir 0 [expr {$pairs - 1}]] {
    foreach x [fingers $dev] {rect m1 [expr {$x - 0.25}] $bar_y(0) [expr {$x + 0.25}] $bar_y(1)}
}
foreach k {0 2 4 6 8 9} {
    set x [fin [lindex $reservoir $k] 0]
    via 1 2 $x $bar_y(0)
    vwire m2 $x $bar_y(0) $vreg_bus_y 0.38
}

# COMPENSATION AND FEEDBACK CAPACITORS
# Generator units: capm in the middle, the top plate on metal 4 over it, and the bottom
# plate (metal 3) brought up to a metal 4 stub at one edge. Columns from the left: two of
# xcompv, two of xcompr, all but the last mirrored, so that xcompr's plain edges face
# each other and its stubs face xcompv's plates, both COMPM.
proc capacitor {name w l} {
    global cell
    load $name -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $w l $l]]
    set plate [bbox_of mimcc]
    set bottom [bbox_of m3]
    load $cell -silent
    return [dict create name $name plate $plate bottom $bottom]
}

proc put_cap {unit x y mirror} {
    box values 0 0 0 0
    getcell [dict get $unit name] [expr {$mirror ? "h" : "0"}] child 0 0 parent [on_grid $x]um [on_grid $y]um
}

set square [capacitor ${cell}_mim_square 30 30]
set half [capacitor ${cell}_mim_half 30 17]
lassign [dict get $square plate] px1 py1 px2 py2
lassign [dict get $square bottom] bx1 by1 bx2 by2
set stub_x 15.43                  ;# inner edge of a unit's stub, from its centre
set col_x {17.93 50.99 84.05 117.11}
set row_y {104.6 136.2}
foreach x $col_x mirror {1 1 1 0} {
    foreach y $row_y {put_cap $square $x $y $mirror}
}
set mim_top [expr {[lindex $row_y 1] + $by2}]

# Bottom plates, one metal 3 sheet each: xcompv on VIN, xcompr on COMPM
foreach {first last} {0 1 2 3} {
    rect m3 [expr {[lindex $col_x $first] + $bx1}] [expr {[lindex $row_y 0] + $by1}] \
        [expr {[lindex $col_x $last] + $bx2}] $mim_top
}

# Top plates. Each column's rows join. xcompr's columns join across their middle gap
# (COMPR), the inner xcompv column meets xcompr's stubs, and the two xcompv columns meet
# over the top edge, clear of the VIN stubs between them (COMPM).
foreach x $col_x {
    rect m4 [expr {$x - 5}] [expr {[lindex $row_y 0] + $py2 - 0.5}] [expr {$x + 5}] [expr {[lindex $row_y 1] + $py1 + 0.5}]
}
foreach y $row_y {
    rect m4 [expr {[lindex $col_x 2] + 14.0}] [expr {$y - 5}] [expr {[lindex $col_x 3] - 14.0}] [expr {$y + 5}]
    rect m4 [expr {[lindex $col_x 1] + 14.0}] [expr {$y + $py1}] [expr {[lindex $col_x 2] - $stub_x - 0.1}] [expr {$y + $py2}]
}
set compm_bar [expr {[lindex $row_y 1] + 15.6}]
rect m4 [expr {[lindex $col_x 0] - 5}] $compm_bar [expr {[lindex $col_x 1] + 5}] [expr {$compm_bar + 0.8}]
foreach x [lrange $col_x 0 1] {
    rect m4 [expr {$x - 2.5}] [expr {[lindex $row_y 1] + $py2 - 0.5}] [expr {$x + 2.5}] $compm_bar
}

# MIM across Ra: two halves in a column under FB's end of the divider
set ff_x 153.0
set ff_y {124.1 142.7}
lassign [dict get $half plate] hx1 hy1 hx2 hy2
lassign [dict get $half bottom] hbx1 hby1 hbx2 hby2
foreach y $ff_y {put_cap $half $ff_x $y 0}
rect m3 [expr {$ff_x + $hbx1}] [expr {[lindex $ff_y 0] + $hby1}] [expr {$ff_x + $hbx2}] [expr {[lindex $ff_y 1] + $hby2}]
rect m4 [expr {$ff_x - 5}] [expr {[lindex $ff_y 0] + $hy2 - 0.5}] [expr {$ff_x + 5}] [expr {[lindex $ff_y 1] + $hy1 + 0.5}]
rect m3 158 [expr {[lindex $ff_y 1] + $hby2}] 166 [expr {$vreg_bus_y + 0.4}]
foreach x {160 162 164} {via 2 3 $x $vreg_bus_y}
set ff_plate_top [expr {[lindex $ff_y 1] + $hy2}]

# RESISTOR ROWS
# Units of 12.3 um on the generator's pitch. A chain alternates ends, so a link between
# neighbours is a metal 1 jumper at the far end of their pads, and a link over other
# units a metal 2 track with a via at each end. Units count from the left.
proc resistor_row {name units x y} {
    global cell
    load $name -silent
    sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
        [dict create w 0.69 l 12.3 nx $units guard 0]]
    lassign [bbox_of xpc] x1 y1 x2 y2
    load $cell -silent
    box values 0 0 0 0
    set dx [on_grid [expr {$x - $x1}]]
    set dy [on_grid [expr {$y - $y1}]]
    getcell $name child 0 0 parent ${dx}um ${dy}um
    return [dict create x0 [expr {$x1 + $dx + 0.345}] yc [expr {($y1 + $y2) / 2.0 + $dy}] pitch 1.17]
}

proc unit_x {row i} {
    return [expr {[dict get $row x0] + $i * [dict get $row pitch]}]
}

# Levels on an end pad from its far end: 0 for jumpers and outer vias, 1 to 3 for tracks
proc level {row side n} {
    set offset [lindex {7.95 7.35 6.85 6.35} $n]
    set yc [dict get $row yc]
    return [expr {$side eq "top" ? $yc + $offset : $yc - $offset}]
}

proc jumper {row side a b} {
    set y [level $row $side 0]
    rect m1 [unit_x $row $a] [expr {$y - 0.2}] [unit_x $row $b] [expr {$y + 0.2}]
}

proc track {row side n a b} {
    set y [level $row $side $n]
    foreach i [list $a $b] {via 1 2 [unit_x $row $i] $y}
    hwire m2 [unit_x $row $a] [unit_x $row $b] $y
}

# A chain entered at side start of its first unit; tracks gives the track of each link
# that passes over other units, keyed by the unit it leaves
proc chain {row units start tracks} {
    set side $start
    for {set k 0} {$k < [llength $units] - 1} {incr k} {
        set side [expr {$side eq "bottom" ? "top" : "bottom"}]
        set a [lindex $units $k]
        set b [lindex $units [expr {$k + 1}]]
        if {abs($a - $b) == 1} {
            jumper $row $side $a $b
        } else {
            track $row $side [dict get $tracks $a] $a $b
        }
    }
}

# Dummy with both ends on metal 1, down to the VSS rail
proc dummy {row i} {
    global vss_rail
    set x [unit_x $row $i]
    rect m1 [expr {$x - 0.295}] [lindex $vss_rail 1] [expr {$x + 0.295}] [level $row top 0]
}

# Divider: Ra and Rb in a block of 24, Rb's units spread among Ra's with their centroids
# 0.15 um apart, then Rc and the preload
set divider [resistor_row ${cell}_divider 52 141.0 $row_base]
set ra {24 23 21 20 19 18 16 15 14 12 11 10 9 7 6 5 4 2 1}
set rb {3 8 13 17 22}
set rc {25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41}
set preload {50 49 48 47 46 45 44 43 42}
chain $divider $ra bottom {23 1 18 1 14 1 9 1 4 1}
chain $divider [concat 1 $rb] bottom {1 2 3 1 8 2 13 2 17 1}
chain $divider $rc bottom {}
chain $divider $preload bottom {}
track $divider bottom 2 22 25
jumper $divider top 41 42
foreach i {0 51} {dummy $divider $i}
set x [expr {([unit_x $divider 41] + [unit_x $divider 42]) / 2.0}]
rect m1 [expr {$x - 0.1}] [lindex $vss_rail 0] [expr {$x + 0.1}] [level $divider top 0]

# Nulling resistor: GATE at the top of unit 1, COMPR at the bottom of unit 11
set null [resistor_row ${cell}_null 13 57.0 $row_base]
chain $null {1 2 3 4 5 6 7 8 9 10 11} top {}
foreach i {0 12} {dummy $null $i}

# NPN
# The kit's cell, collector and base rings joined on metal 1
set npn_x 128.5
set npn_y 158.0
box values 0 0 0 0
getcell sky130_fd_pr__rf_npn_05v5_W1p00L1p00 child 0 0 parent ${npn_x}um ${npn_y}um
rect m1 [expr {$npn_x + 0.65}] [expr {$npn_y + 4.0}] [expr {$npn_x + 2.95}] [expr {$npn_y + 4.6}]

# CORE DEVICES
# NMOS rings sit on the VSS rail with their gate contacts up, PMOS rings hang from the
# VIN rail with their gate contacts down, both facing the channel.
proc nplace {name generator params x} {
    global n_base
    return [put [device $name $generator [dict merge {topc 1 botc 0 guard 1} $params]] $x $n_base]
}

proc pplace {name generator params x} {
    global p_top
    set dev [device $name $generator [dict merge {topc 0 botc 1 guard 1} $params]]
    lassign [dict get $dev ring] x1 y1 x2 y2
    return [put $dev $x [expr {$p_top - ($y2 - $y1)}]]
}

set n5 nfet_g5v0d10v5
set p5 pfet_g5v0d10v5
set tail [nplace ${cell}_tail $n5 {w 20 l 1 nf 9 doverlap 0} 84.6]
set toff [nplace ${cell}_tailoff $n5 {w 1 l 0.5 nf 1} 103.2]
set ton [nplace ${cell}_tailon $n5 {w 1 l 0.5 nf 1} 106.1]
set weak [nplace ${cell}_latweak $n5 {w 2 l 4 nf 1} 109.0]
set latn1 [nplace ${cell}_latn1 $n5 {w 5 l 0.5 nf 1} 115.4]
set latn2 [nplace ${cell}_latn2 $n5 {w 5 l 0.5 nf 1} 118.3]
set voff [nplace ${cell}_vregoff $n5 {w 2 l 0.5 nf 1} 121.2]
set clrn [put [device ${cell}_clrn nfet_01v8 {w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0}] 124.6 156.75]

set pass [pplace ${cell}_pass $p5 {w 10 l 0.5 nf 4} 56.0]
set gup [pplace ${cell}_gateup $p5 {w 4 l 0.5 nf 1} 61.3]
set latp1 [pplace ${cell}_latp1 $p5 {w 0.42 l 4 nf 1} 103.5]
set latp2 [pplace ${cell}_latp2 $p5 {w 0.42 l 4 nf 1} 110.0]
set clrp [pplace ${cell}_clrp pfet_01v8 {w 0.84 l 0.15 nf 1} 118.48]

# Pseudo-resistor pairs, each pair in an n-well of its own
set hold_v [put [device ${cell}_holdv $p5 {w 0.42 l 1 nf 2 guard 1 topc 1 botc 0}] 43.33 $row_base]
set hold_g [put [device ${cell}_holdg $p5 {w 0.42 l 1 nf 2 guard 1 topc 1 botc 0}] 50.33 $row_base]

# INPUT PAIR AND MIRROR
# Input fingers A B B A (xinfb, xinref, xinref, xinfb) on one diffusion, so that xinref's
# drain on GATE is a single shared column. Mirror fingers S D S D S (xmirror1, xmirror2),
# placed so that its GATE drain stands straight above xinref's and its MIRROR drain above
# xinfb's left one. Each ring is widened to hold a dummy beside each outer finger.
proc add_dummies {dev dummy} {
    global cell
    lassign [dict get $dev diff] x1 y1 x2
    lassign [dict get $dummy diff] dx1 dy1 dx2
    set offsets {}
    load [dict get $dev name] -silent
    foreach x [list [expr {$x1 - 0.31 - ($dx2 - $dx1)}] [expr {$x2 + 0.31}]] {
        set ox [on_grid [expr {$x - $dx1}]]
        set oy [on_grid [expr {$y1 - $dy1}]]
        box values 0 0 0 0
        flatten -doinplace [getcell [dict get $dummy name] child 0 0 parent ${ox}um ${oy}um]
        lappend offsets [list $ox $oy]
    }
    load $cell -silent
    return $offsets
}

proc placed_dummies {dev dummy offsets} {
    return [lmap offset $offsets {
        lassign $offset ox oy
        dict set dummy dx [expr {$ox + [dict get $dev dx]}]
        dict set dummy dy [expr {$oy + [dict get $dev dy]}]
        set dummy
    }]
}

# The dummies are flattened into their device's cell: as cells of their own, Magic's
# thick-oxide marker (HVI) of the device and of the dummies disagree.
set quad [device ${cell}_input $n5 {w 10 l 1 nf 4 guard 1 topc 1 botc 1 set_x_to_guard 2.42}]
set dummy_in [device ${cell}_dummy_in $n5 {w 10 l 1 nf 1 guard 0 topc 1 botc 1}]
set offsets [add_dummies $quad $dummy_in]
set quad [put $quad 73.5 $n_base]
set dummies_in [placed_dummies $quad $dummy_in $offsets]

set mir [device ${cell}_mirror $p5 {w 10 l 1 nf 4 guard 1 topc 0 botc 1 set_x_to_guard 2.42}]
set dummy_mir [device ${cell}_dummy_mirror $p5 {w 10 l 1 nf 1 guard 0 topc 0 botc 1}]
set offsets [add_dummies $mir $dummy_mir]
lassign [dict get $mir ring] rx1 ry1 rx2 ry2
set mir [put $mir [expr {[col $quad 2] - [col $mir 3] + $rx1}] [expr {$p_top - ($ry2 - $ry1)}]]
set dummies_mir [placed_dummies $mir $dummy_mir $offsets]

# RAILS AND WELLS
rect m1 -1.8 [lindex $vss_rail 0] 219.2 [lindex $vss_rail 1]
foreach dev [list $tail $quad $toff $ton $weak $latn1 $latn2 $voff $clrn] {leg $dev bottom}
rect m1 37.5 [lindex $vin_rail 0] 116.5 [lindex $vin_rail 1]
foreach dev [list $pass $gup $mir $latp1 $latp2 $clrp] {leg $dev top}
lassign [box_of $pass ring] wx1 wy1
lassign [box_of $latp2 ring] - - wx2 wy2
rect nwell [expr {$wx1 - 0.33}] [expr {$wy1 - 0.33}] [expr {$wx2 + 0.33}] [expr {$wy2 + 0.33}]
set rail_n [expr {$n_base + 0.145}]
set rail_p [expr {$p_top - 0.145}]

# Sources to the rails
stretch $tail {1 3 5 7 9 11 13 15 17 0 16} $rail_n
foreach {dev i} [list $toff 1 $weak 0 $latn1 0 $latn2 0 $voff 0 $clrn 0] {stretch $dev $i $rail_n}
stretch $pass {0 2 4} $rail_p
stretch $mir {0 2 4} $rail_p
foreach {dev i} [list $gup 1 $latp1 1 $latp2 0 $clrp 1] {stretch $dev $i $rail_p}

# Dummies: gate, source and drain on their rail
foreach unit {0 8} {pad_to_column $tail $unit [expr {2 * $unit + 1}] top}
foreach dev $dummies_in {
    lassign [columns $dev] x1 x2
    rect m1 [expr {$x1 - 0.115}] $rail_n [expr {$x2 + 0.115}] [expr {[pad_y $dev top] + 0.115}]
}
foreach dev $dummies_mir {
    lassign [columns $dev] x1 x2
    rect m1 [expr {$x1 - 0.115}] $rail_p [expr {$x2 + 0.115}] [expr {[pad_y $dev bottom] - 0.115}]
}

# TAIL AND BIAS
# Tail row: dummy, three tails, the bias diode, three tails, dummy
set y_tail 159.0
set tail_drains [lmap u {1 2 3 5 6 7} {col $tail [expr {2 * $u}]}]
foreach x [concat [col $quad 1] [col $quad 3] $tail_drains] {via 1 2 $x $y_tail}
hwire m2 [col $quad 1] [lindex $tail_drains end] $y_tail
set y_tailg [pad_y $tail top]
foreach u {1 2 3 5 6 7} {via 1 2 [fin $tail $u] $y_tailg}
hwire m2 [fin $tail 1] [col $ton 0] $y_tailg
foreach dev [list $toff $ton] {
    via 1 2 [col $dev 0] [mid $dev]
    vwire m2 [col $dev 0] [mid $dev] $y_tailg
}
pad_to_column $tail 4 8 top

# CHANNEL
set y_off 179.5                   ;# metal 3 tracks of the latch, enable and bias
set y_ibias 180.5
set y_on 181.5
set y_en 182.5
set y_clr 183.5
set y_gate 180.0                  ;# metal 1
set y_mirror 181.0                ;# metal 1
set y_vreg 182.5                  ;# metal 2

# GATE
# Input pair and mirror drains on one metal 2 column, then pull-up, pass gates and the
# nulling resistor on one metal 1 track
set y_drain [expr {[diff_edge $quad top] - 1.6}]
set y_mirror_drain [expr {[diff_edge $mir bottom] + 0.6}]
via 1 2 [col $quad 2] $y_drain
vwire m2 [col $quad 2] $y_drain $y_mirror_drain
via 1 2 [col $mir 3] $y_mirror_drain
via 1 2 [col $quad 2] $y_gate
hwire m1 [fin $pass 1] [col $quad 2] $y_gate
gate_bar $pass bottom {0 1 2 3}
vwire m1 [fin $pass 1] [pad_y $pass bottom] $y_gate 0.23
vwire m1 [unit_x $null 1] [level $null top 0] $y_gate 0.23
set y [expr {[diff_edge $gup top] - 2.0}]
via 1 2 [col $gup 0] $y
vwire m2 [col $gup 0] $y $y_gate
via 1 2 [col $gup 0] $y_gate

# MIRROR
gate_bar $mir bottom {0 1 2 3}
pad_to_column $mir 0 1 bottom
foreach i {0 4} {
    via 1 2 [col $quad $i] $y_drain
    via 1 2 [col $quad $i] $y_mirror
}
vwire m2 [col $quad 0] $y_drain [pad_y $mir bottom]
via 1 2 [col $quad 0] [pad_y $mir bottom]
vwire m2 [col $quad 4] $y_drain $y_mirror
hwire m1 [col $quad 0] [col $quad 4] $y_mirror

# VREF on the inner input gates, FBIN on the outer ones. VREF steps right of the mirror
# before it rises, so that it does not run along GATE's metal 2 column.
gate_bar $quad top {1 2}
set x_vref 85.0
via 1 3 [fin $quad 1] [pad_y $quad top]
hwire m3 [fin $quad 1] $x_vref [pad_y $quad top] 0.3
vwire m3 $x_vref [pad_y $quad top] $top_edge 0.3
set x_fbin 72.6
foreach i {0 3} {via 1 2 [fin $quad $i] [pad_y $quad bottom]}
hwire m2 $x_fbin [fin $quad 3] [pad_y $quad bottom]
vwire m2 $x_fbin [pad_y $quad bottom] $top_edge

# VREG
# Pass drains, down a corridor left of the hold pairs to the bus, and up to the pin
set x_vreg 41.0
foreach i {1 3} {
    via 1 2 [col $pass $i] [mid $pass]
    vwire m2 [col $pass $i] [mid $pass] $y_vreg
}
vwire m2 [col $pass 1] [mid $pass] $top_edge
hwire m2 $x_vreg [col $pass 3] $y_vreg
vwire m2 $x_vreg $vreg_bus_y $y_vreg 1.0
foreach {x y} [list [col $voff 1] [mid $voff] 130.5 [expr {$npn_y + 0.795}] \
                   [unit_x $divider 24] [level $divider bottom 0] [unit_x $divider 50] [level $divider bottom 0]] {
    via 1 2 $x $y
    vwire m2 $x $vreg_bus_y $y
}

# VIN
# From the rail's left end down a metal 3 strap to xcompv's bottom plate, with a branch
# to xhold2
set x_vin 38.0
foreach y {199.5 200.5} {via 1 3 $x_vin $y}
vwire m3 $x_vin [expr {$mim_top - 0.5}] 200.5 1.0
via 1 3 [col $hold_v 0] [mid $hold_v]
hwire m3 $x_vin [col $hold_v 0] [mid $hold_v]

# HOLD PAIRS
# Gates, shared source and ring on HOLDV and HOLDG. COMPM and COMPR leave on metal 4
# for the MIM plates below.
foreach dev [list $hold_v $hold_g] {
    gate_bar $dev top {0 1}
    leg $dev top
    set x [col $dev 1]
    lassign [box_of $dev ring] - - - ry2
    rect m1 [expr {$x - 0.115}] [expr {[diff_edge $dev top] - 0.1}] [expr {$x + 0.115}] [expr {$ry2 - 0.1}]
}
set y_hold [mid $hold_v]
foreach x [list [col $hold_v 2] [col $hold_g 0] [col $hold_g 2]] {via 1 4 $x $y_hold}
via 1 4 [unit_x $null 11] [level $null bottom 1]
hwire m4 [col $hold_v 2] [col $hold_g 0] $y_hold 0.5
vwire m4 [lindex $col_x 1] [expr {[lindex $row_y 1] + $py2 - 0.5}] $y_hold 1.0
hwire m4 [col $hold_g 2] 72.0 $y_hold 0.5
vwire m4 72.0 [expr {[lindex $row_y 1] + $py2 - 0.5}] $y_hold 0.5

# LATCH, ENABLE AND BIAS
# Horizontal tracks on metal 3. Every riser ends in a via stack on its own track, and the
# track order keeps each riser clear of the stacks that it passes.
proc riser {layer x y1 y2} {
    if {$layer == 1} {vwire m1 $x $y1 $y2 0.23} else {vwire m2 $x $y1 $y2}
    via $layer 3 $x $y2
}
foreach {dev i net} [list $ton 1 ibias $weak 1 on $latn1 1 on $latn2 1 off $clrn 1 clr \
                         $latp1 0 on $latp2 1 off $clrp 0 clr] {
    via 1 2 [col $dev $i] [mid $dev]
    riser 2 [col $dev $i] [mid $dev] [set y_$net]
}
foreach {dev net} [list $toff off $ton on $weak ibias $latn1 clr $latn2 en $voff off] {
    riser 1 [fin $dev 0] [pad_y $dev top] [set y_$net]
}
foreach {dev net} [list $latp1 off $latp2 on $clrp en] {
    riser 1 [fin $dev 0] [pad_y $dev bottom] [set y_$net]
}
riser 1 [fin $tail 4] $y_tailg $y_ibias
vwire m1 [fin $clrn 0] [pad_y $clrn top] $y_en 0.23
hwire m1 124.9 [fin $clrn 0] $y_en 0.23
via 1 3 124.9 $y_en
hwire m3 [fin $toff 0] [fin $voff 0] $y_off 0.5
hwire m3 [fin $tail 4] [fin $weak 0] $y_ibias 0.5
hwire m3 [col $latp1 0] [col $latn1 1] $y_on 0.5
hwire m3 [fin $clrp 0] 124.9 $y_en 0.5
hwire m3 [fin $latn1 0] [col $clrn 1] $y_clr 0.5
foreach {x net} {95.0 ibias 121.6 en 123.1 clr} {
    via 2 3 $x [set y_$net]
    vwire m2 $x [set y_$net] $top_edge
}

# ON to the gate pull-up, on metal 4 along the ON track
set x_on 62.75
set y_stack [expr {[pad_y $gup bottom] - 0.6}]
rect m1 62.4 [expr {$y_stack - 0.16}] 62.74 [expr {[pad_y $gup bottom] + 0.115}]
via 1 4 $x_on $y_stack
vwire m4 $x_on $y_stack $y_on 0.5
hwire m4 $x_on [col $latp1 0] $y_on 0.5
via 3 4 [col $latp1 0] $y_on

# SLOPE
# NPN emitter to Rb's last unit and Rc's first
set ex [expr {$npn_x + 4.31}]
set ey [expr {$npn_y + 4.31}]
via 1 2 $ex $ey
hwire m2 $ex 140.6 $ey
vwire m2 140.6 $ey [level $divider bottom 3]
hwire m2 140.6 [unit_x $divider 22] [level $divider bottom 3]
via 1 2 [unit_x $divider 22] [level $divider bottom 3]

# FB
# Down to the MIM across Ra, and up and over on metal 4 to its pin beside FBIN
set x_fb 139.6
set y_fbtrack [level $divider top 2]
hwire m2 $x_fb [unit_x $divider 1] $y_fbtrack
via 2 3 $x_fb $y_fbtrack
vwire m3 $x_fb 153.0 200.3 0.3
via 3 4 $x_fb 153.0
vwire m4 $x_fb [expr {$ff_plate_top - 0.5}] 153.0 0.5
via 3 4 $x_fb 200.3
hwire m4 70.8 $x_fb 200.3 0.5

# PINS
pin VSS m1 -1.8 [lindex $vss_rail 0] -0.8 [lindex $vss_rail 1]
pin VIN m1 37.5 [lindex $vin_rail 0] 38.5 [lindex $vin_rail 1]
pin VDDL m1 118.5 199.2 120.2 $top_edge
pin VREG m2 [expr {[col $pass 1] - 0.16}] 200.2 [expr {[col $pass 1] + 0.16}] $top_edge
pin FB m4 70.3 200.0 71.3 $top_edge
pin FBIN m2 [expr {$x_fbin - 0.16}] 200.2 [expr {$x_fbin + 0.16}] $top_edge
pin VREF m3 [expr {$x_vref - 0.15}] 200.2 [expr {$x_vref + 0.15}] $top_edge
pin IBIAS m2 94.84 200.2 95.16 $top_edge
pin EN m2 121.44 200.2 121.76 $top_edge
pin CLR m2 122.94 200.2 123.26 $top_edge

# OUTPUT
file mkdir $out
gds write $out/$cell.gds
quit -noprompt
