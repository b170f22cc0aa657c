# rom_wlcolumn: wordline driver column

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
    port make
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic's via areas are drawn 0.20 um wide and become one 0.19 um cut in the GDS
proc via1 {x y} {square via1 $x $y 0.10}
proc via2 {x y} {square via2 $x $y 0.10}

# contact to diffusion, with no metal of its own
proc contact {type x y} {square $type $x $y 0.08}

# poly contact with its pad and a via up to Metal2
proc gate_tap {x y} {
    square poly $x $y 0.15
    contact pc $x $y
    square metal1 $x $y 0.155
    via1 $x $y
}

# Metal2 pad of 0.38 um for the 0.144 um2 minimum area, with vias to Metal1 and Metal3
proc via_stack {x y} {
    via1 $x $y
    square metal2 $x $y 0.19
    via2 $x $y
}

# row r of the array
proc row_y {r} {expr {1.005 + 0.57 * $r}}

drc off
load rom_wlcolumn

# The column shares the array's frame. It is placed at the array's origin, its right
# edge lies on the array's left edge at x = -0.11, and WLr is centred at y = 1.005 + 0.57 r.
set edge -0.11
set bottom -0.70
set top 11.11

# Inverters at the array edge, even rows in column A and odd rows in column B. Column B
# leaves 1.10 um at the edge for column A's landing vias, each tap sits 0.22 um from
# its strip (Cnt.e), and column A's output pad clears column B's tap pad by 0.21 um.
set inv_b_n [expr {$edge - 1.10}]
set inv_b_p [expr {$inv_b_n - 1.82}]
set inv_b_tap [expr {$inv_b_p - 0.22}]
set inv_a_p [expr {$inv_b_tap - 1.55}]
set inv_a_n [expr {$inv_a_p - 1.22}]
set inv_a_tap [expr {$inv_a_n - 0.22}]
set landing [expr {$edge - 0.30}]

# NAND3 columns 3.70 um apart, column a holding rows 4b + a, which all take PA(a).
# Column 3's gate ends stay 0.23 um from column A's gate taps, and the taps of a column
# sit on Metal2 lines 0.41 um apart.
set nand_pitch 3.70
for {set a 0} {$a < 4} {incr a} {
    set nand_n($a) [expr {$inv_a_n - 2.90 - $nand_pitch * (3 - $a)}]
    set tap_b($a) [expr {$nand_n($a) - 0.22}]
    set tap_w($a) [expr {$tap_b($a) - 0.41}]
    set tap_a($a) [expr {$tap_w($a) - 0.41}]
}
for {set b 0} {$b < 4} {incr b} {
    set line_pb($b) [expr {$tap_a(0) - 0.41 * (4 - $b)}]
}
set left [expr {$line_pb(0) - 0.30}]

box values [format %.3f $left]um ${bottom}um ${edge}um ${top}um
property FIXED_BBOX [box values]

# NAND3 of row 4b + a. The gates run across the N strip on the left and the P strip on
# the right. From the bottom come the WLB contacts, WLEN, a VDD contact, P1, a WLB
# contact, P0, and the VDD and VSS contacts. The series NMOS need no contact between
# their gates.
proc nand3 {a b} {
    global nand_n tap_a tap_w tap_b
    set x $nand_n($a)
    set p [expr {$x + 1.52}]
    set y0 [expr {[row_y [expr {4 * $b}]] - 0.06}]
    set r [expr {4 * $b + $a}]
    set out [row_y $r]
    set strap [row_y [expr {4 * $b + 3}]]

    # N strip 0.90 um and P strip 0.60 um, the schematic's widths
    rect ndiff $x $y0 [expr {$x + 0.90}] [expr {$y0 + 1.83}]
    rect pdiff $p $y0 [expr {$p + 0.60}] [expr {$y0 + 1.83}]

    # gates, each running left to its tap
    foreach {offset tap} [list 0.405 $tap_w($a) 0.915 $tap_b($a) 1.425 $tap_a($a)] {
        set g [expr {$y0 + $offset}]
        rect poly [expr {$tap - 0.065}] [expr {$g - 0.065}] [expr {$p + 0.78}] [expr {$g + 0.065}]
        gate_tap $tap $g
    }

    # contacts
    foreach cx [list [expr {$x + 0.25}] [expr {$x + 0.65}]] {
        contact ndc $cx [expr {$y0 + 0.15}]
        contact ndc $cx [expr {$y0 + 1.68}]
    }
    foreach offset {0.15 0.66 1.17 1.68} {
        contact pdc [expr {$p + 0.30}] [expr {$y0 + $offset}]
    }

    # WLB contacts joined in the gap, with stacked vias up to the row's Metal3 track
    rect metal1 [expr {$x + 0.12}] [expr {$y0 + 0.07}] [expr {$p + 0.43}] [expr {$y0 + 0.23}]
    rect metal1 [expr {$x + 1.08}] [expr {$y0 + 1.09}] [expr {$p + 0.43}] [expr {$y0 + 1.25}]
    set low [expr {min($y0 + 0.07, $out - 0.145)}]
    set high [expr {max($y0 + 1.25, $out + 0.145)}]
    rect metal1 [expr {$x + 1.08}] $low [expr {$x + 1.34}] $high
    via_stack [expr {$x + 1.21}] $out

    # VDD contacts up to the VDD line, VSS contacts up to the VSS line
    foreach offset {0.66 1.68} {
        square metal1 [expr {$p + 0.30}] [expr {$y0 + $offset}] 0.155
        via1 [expr {$p + 0.30}] [expr {$y0 + $offset}]
    }
    rect metal1 [expr {$x + 0.10}] [expr {$y0 + 1.535}] [expr {$x + 0.78}] [expr {$y0 + 1.825}]
    via1 [expr {$x + 0.25}] [expr {$y0 + 1.68}]

    # P1 tap up to the PB strap of the band
    rect metal2 [expr {$tap_b($a) - 0.10}] [expr {$y0 + 0.77}] [expr {$tap_b($a) + 0.10}] [expr {$strap + 0.145}]
    via2 $tap_b($a) $strap
}

# Inverter of row r with its gate tap at x = tap. Gate across, the two strips side
# by side, WL contacts on the row's centre line and supply contacts below the gate.
# The P strip's three contacts stay 0.165 um inside its edge to clear the tap's pad.
proc inverter {r tap n_left p_left} {
    set y [row_y $r]
    set g [expr {$y - 0.255}]
    set s [expr {$y - 0.51}]

    # N strip 0.60 um and P strip 1.20 um, the schematic's widths
    rect ndiff $n_left [expr {$y - 0.66}] [expr {$n_left + 0.60}] [expr {$y + 0.15}]
    rect pdiff $p_left [expr {$y - 0.66}] [expr {$p_left + 1.20}] [expr {$y + 0.15}]

    set right [expr {max($n_left + 0.60, $p_left + 1.20) + 0.18}]
    rect poly [expr {$tap - 0.065}] [expr {$g - 0.065}] $right [expr {$g + 0.065}]
    gate_tap $tap $g
    rect metal2 [expr {$tap - 0.14}] [expr {$y - 0.40}] [expr {$tap + 0.14}] [expr {$y + 0.145}]
    via2 $tap $y

    set nx [expr {$n_left + 0.30}]
    contact ndc $nx $y
    contact ndc $nx $s
    square metal1 $nx $s 0.155
    via1 $nx $s
    foreach offset {0.245 0.625 1.005} {
        contact pdc [expr {$p_left + $offset}] $y
        contact pdc [expr {$p_left + $offset}] $s
    }
    rect metal1 [expr {$p_left + 0.115}] [expr {$s - 0.145}] [expr {$p_left + 1.135}] [expr {$s + 0.145}]
}

# drivers
for {set b 0} {$b < 4} {incr b} {
    for {set a 0} {$a < 4} {incr a} {
        nand3 $a $b
    }
}
for {set r 0} {$r < 16} {incr r 2} {
    set y [row_y $r]
    inverter $r $inv_a_tap $inv_a_n $inv_a_p
    rect metal1 [expr {$inv_a_n + 0.17}] [expr {$y - 0.15}] [expr {$inv_a_p + 1.135}] [expr {$y + 0.15}]
    via1 [expr {$inv_a_p + 0.245}] [expr {$y - 0.51}]
    via1 [expr {$inv_a_p + 1.005}] $y
    square metal2 [expr {$inv_a_p + 1.005}] $y 0.19
    via2 [expr {$inv_a_p + 1.005}] $y
}
for {set r 1} {$r < 16} {incr r 2} {
    set y [row_y $r]
    inverter $r $inv_b_tap $inv_b_n $inv_b_p
    rect metal1 [expr {$inv_b_p + 0.115}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    via1 [expr {$inv_b_p + 0.625}] [expr {$y - 0.51}]
}

# wordlines from column A come down to Metal1 beside the array edge
for {set r 0} {$r < 16} {incr r 2} {
    set y [row_y $r]
    rect metal1 [expr {$landing - 0.145}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    via_stack $landing $y
    rect metal3 [expr {$inv_a_p + 1.005 - 0.145}] [expr {$y - 0.10}] [expr {$landing + 0.145}] [expr {$y + 0.10}]
}

# WLB of each row in Metal3 on the row's own centre line, from its NAND3 to its inverter
for {set r 0} {$r < 16} {incr r} {
    set y [row_y $r]
    set start [expr {$nand_n([expr {$r % 4}]) + 1.21 - 0.145}]
    set tap [expr {$r % 2 ? $inv_b_tap : $inv_a_tap}]
    rect metal3 $start [expr {$y - 0.10}] [expr {$tap + 0.145}] [expr {$y + 0.10}]
}

# N-wells of the four NAND3 columns and of both inverter columns, joined by a bar at
# the top that holds the well tie
set well_bottom 10.015
set well_top 10.795
for {set a 0} {$a < 4} {incr a} {
    rect nwell [expr {$nand_n($a) + 1.21}] [expr {[row_y 0] - 0.06 - 0.31}] [expr {$nand_n($a) + 2.43}] $well_bottom
}
rect nwell [expr {$inv_a_p - 0.31}] [expr {[row_y 0] - 0.66 - 0.31}] [expr {$inv_b_p + 1.51}] $well_bottom
rect nwell [expr {$nand_n(0) + 1.21}] $well_bottom [expr {$inv_b_p + 1.51}] $well_top

# well tie and VDD rail, 0.24 um inside the well
set tie_left [expr {$nand_n(0) + 1.45}]
set tie_right [expr {$inv_b_p + 1.27}]
rect nsd $tie_left 10.255 $tie_right 10.555
for {set x [expr {$tie_left + 0.15}]} {$x < $tie_right - 0.15} {set x [expr {$x + 0.50}]} {
    contact nsc $x 10.405
}
rect metal1 $tie_left 10.255 $tie_right 10.555

# substrate tie and VSS rail at the bottom, 0.24 um below the lowest well
set sub_left [expr {$left + 0.20}]
set sub_right [expr {$edge - 0.30}]
rect psd $sub_left -0.505 $sub_right -0.205
for {set x [expr {$sub_left + 0.15}]} {$x < $sub_right - 0.15} {set x [expr {$x + 0.50}]} {
    contact psc $x -0.355
}
rect metal1 $sub_left -0.505 $sub_right -0.205

# vertical Metal2 lines for the predecode signals, WLEN and the supplies
set line_low [expr {$bottom + 0.105}]
set line_high [expr {$top - 0.105}]
proc vline {x} {
    global line_low line_high
    rect metal2 [expr {$x - 0.10}] $line_low [expr {$x + 0.10}] $line_high
}
set vss_lines {}
set vdd_lines {}
for {set a 0} {$a < 4} {incr a} {
    vline $tap_a($a)
    vline $tap_w($a)
    lappend vss_lines [expr {$nand_n($a) + 0.25}]
    lappend vdd_lines [expr {$nand_n($a) + 1.82}]
}
lappend vss_lines [expr {$inv_a_n + 0.30}] [expr {$inv_b_n + 0.30}]
lappend vdd_lines [expr {$inv_a_p + 0.245}] [expr {$inv_b_p + 0.625}]
foreach x $vss_lines {
    vline $x
    via1 $x -0.355
}
foreach x $vdd_lines {
    vline $x
    via1 $x 10.405
}
for {set b 0} {$b < 4} {incr b} {
    vline $line_pb($b)
}

# PB straps in Metal3, one a band on its top row's centre line, free of WLB there
# up to column 3's P1 tap
for {set b 0} {$b < 4} {incr b} {
    set y [row_y [expr {4 * $b + 3}]]
    via2 $line_pb($b) $y
    rect metal3 [expr {$line_pb($b) - 0.145}] [expr {$y - 0.10}] [expr {$tap_b(3) + 0.145}] [expr {$y + 0.10}]
}

# WLEN lines of the four columns joined below the drivers
rect metal3 [expr {$tap_w(0) - 0.145}] 0.40 [expr {$tap_w(3) + 0.145}] 0.60
for {set a 0} {$a < 4} {incr a} {
    via2 $tap_w($a) 0.50
}

# ports, in the order of the schematic
for {set a 0} {$a < 4} {incr a} {
    pin PA$a metal2 [expr {$tap_a($a) - 0.10}] $line_low [expr {$tap_a($a) + 0.10}] [expr {$line_low + 0.30}]
}
for {set b 0} {$b < 4} {incr b} {
    pin PB$b metal2 [expr {$line_pb($b) - 0.10}] $line_low [expr {$line_pb($b) + 0.10}] [expr {$line_low + 0.30}]
}
pin WLEN metal2 [expr {$tap_w(0) - 0.10}] $line_low [expr {$tap_w(0) + 0.10}] [expr {$line_low + 0.30}]
for {set r 0} {$r < 16} {incr r} {
    set y [row_y $r]
    pin WL$r metal1 [expr {$edge - 0.30}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}
set x [lindex $vdd_lines 0]
pin VDD metal2 [expr {$x - 0.10}] [expr {$line_high - 0.30}] [expr {$x + 0.10}] $line_high
set x [lindex $vss_lines 0]
pin VSS metal2 [expr {$x - 0.10}] $line_low [expr {$x + 0.10}] [expr {$line_low + 0.30}]
