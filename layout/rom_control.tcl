# rom_control layout

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]]um [format %.3f [expr {min($y1, $y2)}]]um [format %.3f [expr {max($x1, $x2)}]]um [format %.3f [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y side} {
    rect $layer [expr {$x - $side / 2.0}] [expr {$y - $side / 2.0}] [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}]
}

# Magic writes a 0.19 um cut 5 nm inside a 0.20 um via, and none into a smaller one.
# The Metal1 patch gives the cut its 0.01 um and 0.05 um enclosures.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    square via1 $x $y 0.20
}

proc via2 {x y} {
    square via2 $x $y 0.20
}

# draw a via-to-via line of the minimum area
proc line {layer along fixed from to} {
    set low [expr {min($from, $to) - 0.145}]
    set high [expr {max($from, $to) + 0.145}]
    if {$high - $low < 0.73} {
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {$middle - 0.365}]
        set high [expr {$middle + 0.365}]
    }
    if {$along eq "x"} {
        rect $layer $low [expr {$fixed - 0.10}] $high [expr {$fixed + 0.10}]
    } else {
        rect $layer [expr {$fixed - 0.10}] $low [expr {$fixed + 0.10}] $high
    }
}

# run Metal2 from y to ty
proc stub {x y ty} {
    set dir [expr {$ty >= $y ? 1 : -1}]
    set far [expr {$ty + $dir * 0.145}]
    set near [expr {$y - $dir * 0.145}]
    if {abs($far - $near) < 0.73} { set far [expr {$near + $dir * 0.73}] }
    rect metal2 [expr {$x - 0.10}] $near [expr {$x + 0.10}] $far
}

# drop from a Metal3 track to Metal1
proc drop {x y ty} {
    via1 $x $y
    stub $x $y $ty
    via2 $x $ty
}

# keep a pin for the port list
proc pin {name layer x1 y1 x2 y2} {
    global pins
    set pins($name) [list $layer $x1 $y1 $x2 $y2]
}

# Each row has its VSS rail at v = 0 and its VDD rail at v = height, with the NMOS
# under a 1.06 um gap and the PMOS over it. The v axis runs up or down the block.
proc row {r top wn wp rail {extra_n 0} {extra_p 0}} {
    global row
    set nt [expr {max(0.48 + $wn, 0.76) + $extra_n}]
    set pb [expr {$nt + 1.06}]
    set height [expr {$pb + max($wp + 0.33, 0.61) + 0.15 + $extra_p}]
    set row($r,nt) $nt
    set row($r,pb) $pb
    set row($r,h) $height
    if {$rail eq "VSS"} {
        set row($r,vss) $top
        set row($r,dir) -1
    } else {
        set row($r,vss) [expr {$top - $height}]
        set row($r,dir) 1
    }
    return [expr {$top - $height}]
}

proc row_y {r v} {
    global row
    expr {$row($r,vss) + $row($r,dir) * $v}
}

proc row_rect {r layer x1 v1 x2 v2} {
    rect $layer $x1 [row_y $r $v1] $x2 [row_y $r $v2]
}

# Magic's GDS reader grows via cuts by 0.11 um to rebuild via arrays, so two cuts of
# different nets within 0.41 um both ways are read as one via. Tracks are therefore
# 0.42 um apart, and a Via1 beside another column's pad sits at a level or on a contact.
proc track {r i} {
    row_y $r [expr {0.21 + 0.42 * $i}]
}

# find a pad level in the gap
proc level {r side} {
    global row
    if {$side eq "n"} {
        return [row_y $r [expr {$row($r,nt) + 0.255}]]
    }
    return [row_y $r [expr {$row($r,pb) - 0.255}]]
}

# put a Via1 on a diffusion contact
proc contact_via {r side x} {
    global row
    if {$side eq "n"} {
        set edge [expr {$row($r,nt) - 0.02}]
        set far [expr {$edge - 0.43}]
        set at [expr {$edge - 0.145}]
    } else {
        set edge [expr {$row($r,pb) + 0.02}]
        set far [expr {$edge + 0.43}]
        set at [expr {$edge + 0.145}]
    }
    row_rect $r metal1 [expr {$x - 0.105}] $edge [expr {$x + 0.105}] $far
    via1 $x [row_y $r $at]
    return [row_y $r $at]
}

proc supply {net} {
    expr {$net in {VSS VDD x}}
}

# Draw one diffusion strip from x and return its column centres. A column is {c N P ?m?}
# for a contact, {g N P wn wp pads} for a gate or {b} for a break, where N and P name
# the nets on each side ("-" for no contact), and flag m leaves out the Metal1 strap.
# Supply contacts sit 0.29 um from a gate with their cuts held back from the gap, so a
# pad beside them keeps its Metal1 space. Other columns are 0.41 um apart, which gives
# each one its own Metal2 track.
proc strip {r x items} {
    global row
    set nt $row($r,nt)
    set pb $row($r,pb)
    set xs {}
    set last {}
    foreach item $items {
        set kind [lindex $item 0]
        if {$last ne ""} {
            set prev [lindex $last 0]
            if {$kind eq "b" || $prev eq "b"} {
                set x [expr {$x + 0.255}]
            } elseif {$kind eq "g" && $prev eq "g"} {
                set x [expr {$x + 0.41}]
            } else {
                set contact [expr {$kind eq "c" ? $item : $last}]
                if {[supply [lindex $contact 1]] && [supply [lindex $contact 2]]} {
                    set x [expr {$x + 0.29}]
                } else {
                    set x [expr {$x + 0.41}]
                }
            }
        }
        lappend xs $x
        set last $item
    }

    # draw the gate diffusion
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "g"} continue
        lassign $item kind nnet pnet wn wp
        set left [lindex $xs [expr {$i - 1}]]
        set right [lindex $xs [expr {$i + 1}]]
        if {$wn > 0} { row_rect $r ndiff $left [expr {$nt - $wn}] $right $nt }
        if {$wp > 0} { row_rect $r pdiff $left $pb $right [expr {$pb + $wp}] }
    }

    # draw the contacts
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "c"} continue
        set x [lindex $xs $i]
        foreach side {n p} net [lrange $item 1 2] {
            if {$net in {- x}} continue
            set h 0.30
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                set next [lindex $items $j]
                if {[lindex $next 0] eq "g"} {
                    set h [expr {max($h, [lindex $next [expr {$side eq "n" ? 3 : 4}]])}]
                }
            }
            if {[supply $net]} { set h [expr {max($h, 0.40)}] }
            set keep [expr {[supply $net] ? 0.16 : 0.07}]
            if {$side eq "n"} {
                row_rect $r ndiff [expr {$x - 0.15}] [expr {$nt - $h}] [expr {$x + 0.15}] $nt
                set low [expr {$nt - $h + 0.07}]
                if {"k" in [lrange $item 3 end]} { set low [expr {max($low, $nt - 0.97)}] }
                row_rect $r ndc [expr {$x - 0.08}] $low [expr {$x + 0.08}] [expr {$nt - $keep}]
                row_rect $r metal1 [expr {$x - 0.08}] [expr {$low - 0.05}] [expr {$x + 0.08}] [expr {$nt - $keep + 0.05}]
                if {$net eq "VSS"} {
                    row_rect $r metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] $low
                }
            } else {
                row_rect $r pdiff [expr {$x - 0.15}] $pb [expr {$x + 0.15}] [expr {$pb + $h}]
                set high [expr {$pb + $h - 0.07}]
                row_rect $r pdc [expr {$x - 0.08}] [expr {$pb + $keep}] [expr {$x + 0.08}] $high
                row_rect $r metal1 [expr {$x - 0.08}] [expr {$pb + $keep - 0.05}] [expr {$x + 0.08}] [expr {$high + 0.05}]
                if {$net eq "VDD"} {
                    row_rect $r metal1 [expr {$x - 0.08}] $high [expr {$x + 0.08}] $row($r,h)
                }
            }
        }
        lassign $item kind nnet pnet flag
        if {$nnet eq $pnet && ![supply $nnet] && $nnet ne "-" && $flag ne "m"} {
            row_rect $r metal1 [expr {$x - 0.08}] [expr {$nt - 0.02}] [expr {$x + 0.08}] [expr {$pb + 0.02}]
        }
    }

    # draw the gates and pads
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "g"} continue
        lassign $item kind nnet pnet wn wp pads
        set x [lindex $xs $i]
        set low [expr {$wn > 0 ? $nt - $wn - 0.18 : $nt + 0.255}]
        set high [expr {$wp > 0 ? $pb + $wp + 0.18 : $pb - 0.255}]
        if {$nnet eq $pnet} {
            row_rect $r poly [expr {$x - 0.065}] $low [expr {$x + 0.065}] $high
        } else {
            row_rect $r poly [expr {$x - 0.065}] $low [expr {$x + 0.065}] [expr {$nt + 0.255}]
            row_rect $r poly [expr {$x - 0.065}] [expr {$pb - 0.255}] [expr {$x + 0.065}] $high
        }
        foreach side [split $pads ""] {
            if {$side eq "-"} continue
            set y [level $r $side]
            square poly $x $y 0.30
            square pc $x $y 0.16
            rect metal1 [expr {$x - 0.125}] [expr {$y - 0.185}] [expr {$x + 0.125}] [expr {$y + 0.185}]
        }
    }
    return $xs
}

# link along a pad level
proc link {r side x1 x2} {
    set y [level $r $side]
    rect metal1 [expr {min($x1, $x2) - 0.08}] [expr {$y - 0.08}] [expr {max($x1, $x2) + 0.08}] [expr {$y + 0.08}]
}

# join two gates in poly
proc poly_join {r side x1 x2} {
    set y [level $r $side]
    rect poly [expr {min($x1, $x2) - 0.065}] [expr {$y - 0.065}] [expr {max($x1, $x2) + 0.065}] [expr {$y + 0.065}]
}

# strap two contacts through a pad level
proc bent_strap {r side xa sa xb sb} {
    global row
    set y [level $r $side]
    foreach x [list $xa $xb] end [list $sa $sb] {
        set edge [row_y $r [expr {$end eq "n" ? $row($r,nt) - 0.02 : $row($r,pb) + 0.02}]]
        rect metal1 [expr {$x - 0.08}] $edge [expr {$x + 0.08}] $y
    }
    link $r $side $xa $xb
}

# route a net on one track
proc net {ty points} {
    set xs {}
    foreach point $points {
        lassign $point x y
        if {$y eq ""} {
            via2 $x $ty
        } else {
            drop $x $y $ty
        }
        lappend xs $x
    }
    line metal3 x $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# climb from a via, along a track and on to a via
proc climb {x from ty x2 to {also {}}} {
    via1 $x $from
    line metal2 y $x $from $ty
    if {$x2 ne $x} {
        via2 $x $ty
        line metal3 x $ty $x $x2
        via2 $x2 $ty
    }
    via1 $x2 $to
    line metal2 y $x2 $ty $to
    foreach y $also { via2 $x2 $y }
}

# draw a rail over its tie
proc rail {net y x1 x2 tie1 tie2} {
    rect metal1 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    if {$net eq "VSS"} {
        rect psd $tie1 [expr {$y - 0.15}] $tie2 [expr {$y + 0.15}]
        rect psc [expr {$tie1 + 0.07}] [expr {$y - 0.08}] [expr {$tie2 - 0.07}] [expr {$y + 0.08}]
    } else {
        rect nsd $tie1 [expr {$y - 0.15}] $tie2 [expr {$y + 0.15}]
        rect nsc [expr {$tie1 + 0.07}] [expr {$y - 0.08}] [expr {$tie2 - 0.07}] [expr {$y + 0.08}]
    }
}

# place gates, keeping columns in at()
proc inv {name r x a y {pad n}} {
    global at
    lassign [strip $r $x [list {c VSS VDD} [list g $a $a 0.3 0.6 $pad] [list c $y $y]]] s g o
    set at($name.a) $g
    set at($name.y) $o
    return $o
}

proc inv4 {name r x a y {pad n}} {
    global at
    lassign [strip $r $x [list {c VSS VDD} [list g $a $a 0.6 1.2 $pad] [list c $y $y] [list g $a $a 0.6 1.2 -] {c VSS VDD}]] s g o g2 s2
    poly_join $r $pad $g $g2
    set at($name.a) $g
    set at($name.y) $o
    return $s2
}

proc nor2 {name r x a b y {pad p}} {
    global at
    lassign [strip $r $x [list {c VSS VDD} [list g $a $a 0.3 1.2 $pad] [list c $y -] [list g $b $b 0.3 1.2 n] [list c VSS $y]]] s ga o gb o2
    bent_strap $r p $o n $o2 p
    set at($name.a) $ga
    set at($name.b) $gb
    set at($name.y) $o2
    set at($name.yn) $o
    return $o2
}

# Place three NOR2 on one strip, the first two mirrored about a shared output contact.
# The A gates of the last two and the B gates of the first two are joined in poly.
proc nor2x3 {name r x a b y} {
    global at
    set xs [strip $r $x [list {c VSS VDD} [list g $a $a 0.3 1.2 p] [list c $y -] [list g $b $b 0.3 1.2 n] [list c VSS $y] \
        [list g $b $b 0.3 1.2 -] [list c $y -] [list g $a $a 0.3 1.2 p] {c VSS VDD} [list g $a $a 0.3 1.2 -] [list c $y -] \
        [list g $b $b 0.3 1.2 n] [list c VSS $y]]]
    lassign $xs s a1 o1 b1 y1 b2 o2 a2 s2 a3 o3 b3 y3
    bent_strap $r p $o1 n $y1 p
    bent_strap $r p $o2 n $y1 p
    bent_strap $r p $o3 n $y3 p
    poly_join $r n $b1 $b2
    poly_join $r p $a2 $a3
    foreach key {a1 o1 b1 y1 a2 o3 b3 y3} { set at($name.$key) [set $key] }
    return $y3
}

# The B gates of a NAND2x4 are joined in poly with one pad, on b1 or b2, and the two
# series middles meet in Metal1 under the NMOS.
proc nand2x4 {name r x a b y {apad n} {bgate 1}} {
    global at row
    set bpads [expr {$bgate == 1 ? {p -} : {- p}}]
    set xs [strip $r $x [list {c VSS VDD} [list g $a $a 1.2 1.2 $apad] [list c m $y] [list g $b $b 1.2 1.2 [lindex $bpads 0]] [list c $y VDD k] \
        [list g $b $b 1.2 1.2 [lindex $bpads 1]] [list c m $y] [list g $a $a 1.2 1.2 $apad] {c VSS VDD}]]
    lassign $xs s a1 m1 b1 o b2 m2 a2 s2
    poly_join $r p $b1 $b2
    bent_strap $r n $m1 p $o n
    bent_strap $r n $m2 p $o n
    set low [expr {$row($r,nt) - 1.36}]
    row_rect $r metal1 [expr {$m1 - 0.08}] $low [expr {$m2 + 0.08}] [expr {$low + 0.16}]
    foreach m [list $m1 $m2] {
        row_rect $r metal1 [expr {$m - 0.08}] $low [expr {$m + 0.08}] [expr {$low + 0.23}]
    }
    foreach key {a1 m1 b1 o b2 m2 a2 s2} { set at($name.$key) [set $key] }
    return $s2
}

# place the mux pass gates
proc mux_pass {name r x i0 i1 s sb m} {
    global at
    lassign [strip $r $x [list [list c $i0 $i0 m] [list g $sb $s 0.3 0.3 np] [list c $m $m] [list g $s $sb 0.3 0.3 np] [list c $i1 $i1 m]]] x0 g1 xm g2 x1
    set at($name.i0) $x0
    set at($name.g1) $g1
    set at($name.m) $xm
    set at($name.g2) $g2
    set at($name.i1) $x1
    return $x1
}

# place a latch
proc latch {name r x d c cb q qb} {
    global at
    set xs [strip $r $x [list [list c $d $d m] [list g $c $cb 0.3 0.3 np] {c X X} [list g $cb $c 0.15 0.15 np] {c F F} \
        [list g $qb $qb 0.15 0.15 p] {c VSS VDD} {g X X 0.3 0.6 n} [list c $qb $qb] {b} {c VSS VDD} [list g $qb $qb 0.5 1.0 p] [list c $q $q]]]
    lassign $xs xd g1 xx g2 xf gf s gx xqb - s2 go xq
    link $r p $gf $go
    foreach key {xd g1 xx g2 xf gf gx xqb go xq} {
        set at($name.$key) [set $key]
    }
    return $xq
}

# place two inverters
proc inv_pair {name r x a1 y1 a2 y2 {pad1 n} {pad2 p}} {
    global at
    lassign [strip $r $x [list [list c $y1 $y1] [list g $a1 $a1 0.3 0.6 $pad1] {c VSS VDD} [list g $a2 $a2 0.3 0.6 $pad2] [list c $y2 $y2]]] o1 g1 s g2 o2
    set at($name.y1) $o1
    set at($name.a1) $g1
    set at($name.a2) $g2
    set at($name.y2) $o2
    return $o2
}

# Place two inverters whose outputs leave east in Metal1 on the two pad levels. The
# second output's contacts are joined in Metal2 so that the first can pass over them.
proc select_pair {name r x a1 y1 a2 y2 end1 end2} {
    global at row
    lassign [strip $r $x [list [list c $y1 $y1] [list g $a1 $a1 0.3 0.6 p] {c VSS VDD} [list g $a2 $a2 0.3 0.6 p] [list c $y2 $y2 m]]] o1 g1 s g2 o2
    set top [contact_via $r p $o2]
    set bottom [contact_via $r n $o2]
    line metal2 y $o2 $bottom $top
    row_rect $r metal1 [expr {$o2 - 0.08}] [expr {$row($r,pb) + 0.02}] [expr {$o2 + 0.08}] [expr {$row($r,pb) - 0.255}]
    link $r n $o1 $end1
    link $r p $o2 $end2
    foreach key {o1 g1 g2 o2} { set at($name.$key) [set $key] }
    return $o2
}

# Place two NAND2 on one supply contact, the first mirrored, with both A gates on one
# net and linked on the n level.
proc nand_pair {name r x a b1 y1 b2 y2} {
    global at
    set xs [strip $r $x [list [list c $y1 VDD] [list g $b1 $b1 0.6 0.6 p] [list c - $y1] [list g $a $a 0.6 0.6 n] {c VSS VDD} \
        [list g $a $a 0.6 0.6 n] [list c - $y2] [list g $b2 $b2 0.6 0.6 p] [list c $y2 VDD]]]
    lassign $xs o1 b1x p1 a1 s a2 p2 b2x o2
    bent_strap $r n $p1 p $o1 n
    bent_strap $r n $p2 p $o2 n
    link $r n $a1 $a2
    foreach key {o1 b1x p1 a1 a2 p2 b2x o2} { set at($name.$key) [set $key] }
    return $o2
}

# route the latch clocks and X links
proc latch_clocks {r names c cb x c_p cb_p} {
    global at
    foreach i [list $c $cb $c_p $cb_p] { set points($i) {} }
    foreach name $names {
        lappend points($c) [list $at($name.g1) [level $r n]]
        lappend points($cb) [list $at($name.g2) [level $r n]]
        lappend points($cb_p) [list $at($name.g1) [level $r p]]
        lappend points($c_p) [list $at($name.g2) [level $r p]]
        net [track $r $x] [list [list $at($name.xx) [contact_via $r n $at($name.xx)]] [list $at($name.gx) [level $r n]]]
    }
    foreach i [list $c $cb $c_p $cb_p] { net [track $r $i] $points($i) }
}

# bring an input up from the bottom edge
proc climb_from_edge {name x1 ty x2 y} {
    global bottom
    line metal2 y $x1 [expr {$bottom + 0.145}] $ty
    via2 $x1 $ty
    line metal3 x $ty $x1 $x2
    via2 $x2 $ty
    line metal2 y $x2 $ty $y
    via2 $x2 $y
    pin $name metal2 [expr {$x1 - 0.10}] $bottom [expr {$x1 + 0.10}] [expr {$bottom + 0.30}]
}

# Take an output to a Metal1 pin on the right edge. The via patch lies flat so that
# the pin beside it keeps its Metal1 space.
proc edge_pin {name x from y low high} {
    global right
    line metal2 y $x $from $y
    square via1 $x $y 0.20
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal1 [expr {$x - 0.08}] $low $right $high
    pin $name metal1 [expr {$right - 0.30}] $low $right $high
}

drc off
load rom_control
puts "rom_control: placing gates"

set left -23.00
set right 0.93
set top -0.70
set break_gap 0.51

# Stack the rows from the top edge down. Row 8 is taller to hold seven tracks for the
# top pins, which also keeps the rail under it clear of the S0B pin. Row 3 gets one
# more track, and rows 1 and 2 just fit seven.
set y -0.90
set y [row 8 $y 1.2 1.2 VSS 0.41 0]
set y [row 7 $y 0.6 0.6 VDD]
set y [row 6 $y 1.2 1.2 VSS]
set y [row 5 $y 0.6 1.2 VDD]
set y [row 4 $y 0.5 1.0 VSS]
set y [row 3 $y 0.5 1.0 VDD 0 0.41]
set y [row 2 $y 0.3 0.6 VSS 0 0.02]
set y [row 1 $y 0.3 0.6 VDD 0 0.02]
set bottom [expr {$y - 0.34}]

# place the wordline enable NANDs
set x [nand2x4 we0 8 -22.50 GN GD WLEN p 1]
set x [nand2x4 we1 8 $x GN GD WLEN p 1]
set x [nand2x4 we2 8 $x GN GD WLEN p 1]
poly_join 8 p $at(we0.a2) $at(we1.a1)
poly_join 8 p $at(we1.a2) $at(we2.a1)
link 8 n $at(we0.o) $at(we2.o)
foreach {name a y} {pai2 PA2N PA2 pai1 PA1N PA1 pai3 PA3N PA3 pai0 PA0N PA0 pbi1 PB1N PB1 pbi3 PB3N PB3 pbi2 PB2N PB2 pbi0 PB0N PB0} {
    set x [inv4 $name 8 $x $a $y p]
}

# place the predecoder NANDs
set x [inv_pair wd 7 -22.50 WLEN WD1 WD1 WLEND n p]
link 7 p $at(wd.y1) $at(wd.a2)
foreach {name x a b1 y1 b2 y2} {
    pa13 -19.38 AT2 AB3 PA1N AT3 PA3N
    pa20 -15.42 AB2 AT3 PA2N AB3 PA0N
    pb13 -10.88 AT4 AB5 PB1N AT5 PB3N
    pb20 -6.31 AB4 AT5 PB2N AB5 PB0N
} {
    nand_pair $name 7 $x $a $b1 $y1 $b2 $y2
}

# place the clock gate
set x [latch enl 6 -22.50 ENE CKN CK ENL ENLN]
set x [nand2x4 g0a 6 [expr {$x + $break_gap}] ENL CK GN p 1]
link 6 p $at(enl.xq) $at(g0a.a1)
set x [nand2x4 g0b 6 $x ENL CK GN p 2]
link 6 p $at(g0a.a2) $at(g0b.a1)
link 6 n $at(g0a.m2) $at(g0b.m1)
set x [nand2x4 pc 6 $x GN WDB PCLK n 1]
link 6 n $at(g0b.m2) $at(pc.a1)
set x [inv4 g1 6 $x GN LCLK n]
link 6 n $at(pc.a2) $at(g1.a)
set x [inv dl1 6 $x LCLK G1 n]
link 6 n $at(g1.y) $at(dl1.a)
set x [inv dl2 6 [expr {$x + $break_gap}] G1 G2 n]
link 6 n $at(dl1.y) $at(dl2.a)
set x [inv4 dl3 6 [expr {$x + $break_gap}] G2 GD n]
link 6 n $at(dl2.y) $at(dl3.a)

# Place the last precharge delay stage at the end of row 6. Row 7 has no room for a
# four-times inverter between the NAND columns.
inv4 wd3 6 $x WLEND WDB p

# place the clock buffer
set x [inv4 ck0 5 -22.50 CLK CKN n]
inv4 ck1 5 $x CKN CK n
link 5 n $at(ck0.y) $at(ck1.a)

# place the latch clock drivers
set x [nor2x3 lc0 5 -18.13 CLK WLEND LATN]
set x [inv4 lc1a 5 [expr {$x + $break_gap}] LATN LAT p]
link 5 p $at(lc0.y3) $at(lc1a.a)
set x [inv4 lc1b 5 $x LATN LAT -]
set x [inv4 lc1c 5 $x LATN LAT -]
poly_join 5 p $at(lc1a.a) [expr {$x - 0.29}]
link 5 n $at(lc1a.y) $at(lc1c.y)

# Place the enable chain. Its NOR starts 0.03 um past the usual gap so that the EN drop
# clears the output column of latch 4.
set x [nor2 en0 5 [expr {$x + 0.54}] EN BIST_SEL ENN p]
set x [inv en1 5 [expr {$x + $break_gap}] ENN EH1 p]
link 5 p $at(en0.y) $at(en1.a)
set x [inv en2 5 [expr {$x + $break_gap}] EH1 EH2 p]
link 5 p $at(en1.y) $at(en2.a)
inv en3 5 [expr {$x + $break_gap}] EH2 ENE p
link 5 p $at(en2.y) $at(en3.a)

# Place address latches 2 to 5. Their outputs run straight up through rows 5 and 6,
# whose gates leave those columns free.
foreach k {2 3 4 5} x {-22.50 -17.45 -12.69 -7.93} {
    latch lat$k 4 $x D$k LATN LAT AB$k AT$k
}

# place latches 0 and 1
set x [latch lat1 3 -21.29 D1 LATN LAT AB1 AT1]
set x [inv_pair s1 3 [expr {$x + $break_gap}] AB1 S1 AT1 S1B p p]
set x [latch lat0 3 [expr {$x + $break_gap}] D0 LATN LAT AB0 AT0]
select_pair s0 3 [expr {$x + $break_gap}] AB0 S0 AT0 S0B -0.72 -1.13

# Place the hold delay. Each chain's first gate sits right over its mux output, and
# the source select fills the wider gap between bits 2 and 3.
set chains {-22.09 -18.97 -15.85 -11.79 -8.67 -5.55}
foreach k {0 1 2 3 4 5} c $chains {
    set x [inv_pair hd${k}a 2 $c MX$k M$k M$k H$k n p]
    link 2 p $at(hd${k}a.y1) $at(hd${k}a.a2)
    inv hd${k}b 2 [expr {$x + $break_gap}] H$k D$k n
    link 2 n $at(hd${k}a.y2) $at(hd${k}b.a)
}

# place the input muxes
foreach k {0 1 2 3 4 5} c $chains {
    mux_pass mux$k 1 [expr {$c - 0.41}] A$k BIST_A$k SELP SELN MX$k
}
inv_pair sel 1 -14.11 BIST_SEL SELN SELN SELP n p
link 1 p $at(sel.y1) $at(sel.a2)

puts "rom_control: supplies"

# draw the rails and straps
set vdd_strap -0.26
set vss_strap 0.15
set rails {}
for {set r 8} {$r >= 1} {incr r -1} {
    lappend rails [row_y $r 0] VSS [row_y $r $row($r,h)] VDD
}
set rails [lsort -stride 2 -unique -real -index 0 $rails]
foreach {y net} $rails {
    set strap [expr {$net eq "VSS" ? $vss_strap : $vdd_strap}]
    set tie [expr {$net eq "VSS" ? -22.90 : -22.70}]
    rail $net $y $left [expr {$strap + 0.145}] $tie -0.40
    via1 $strap $y
    via2 $strap $y
}
foreach net {VSS VDD} strap [list $vss_strap $vdd_strap] {
    set ys {}
    foreach {y name} $rails { if {$name eq $net} { lappend ys $y } }
    line metal2 y $strap [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    line metal3 y $strap [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# draw the N-wells
for {set r 8} {$r >= 2} {incr r -2} {
    set lower [expr {$r - 1}]
    rect nwell -22.96 [row_y $r [expr {$row($r,pb) - 0.31}]] -0.16 [row_y $lower [expr {$row($lower,pb) - 0.31}]]
}

puts "rom_control: wiring"

# route the address inputs
foreach k {0 1 2 3 4 5} {
    foreach side {i0 i1} name [list A$k BIST_A$k] {
        set x $at(mux$k.$side)
        contact_via 1 n $x
        line metal2 y $x [expr {$bottom + 0.145}] [contact_via 1 p $x]
        pin $name metal2 [expr {$x - 0.10}] $bottom [expr {$x + 0.10}] [expr {$bottom + 0.30}]
    }
}

# route the source selects
foreach k {0 1 2 3 4 5} {
    lappend seln_n [list $at(mux$k.g1) [level 1 n]]
    lappend selp_n [list $at(mux$k.g2) [level 1 n]]
    lappend selp_p [list $at(mux$k.g1) [level 1 p]]
    lappend seln_p [list $at(mux$k.g2) [level 1 p]]
}
set seln_via [contact_via 1 p $at(sel.y1)]
set selp_via [contact_via 1 p $at(sel.y2)]
net [track 1 0] [concat $seln_n [list [list $at(sel.y1) $seln_via]]]
net [track 1 1] [concat $selp_n [list [list $at(sel.y2) $selp_via]]]
net [track 1 4] [concat $seln_p [list [list $at(sel.y1) $seln_via]]]
net [track 1 5] [concat $selp_p [list [list $at(sel.y2) $selp_via]]]

# route the mux outputs
foreach k {0 1 2 3 4 5} {
    set x $at(mux$k.m)
    via1 $x [level 2 n]
    line metal2 y $x [contact_via 1 p $x] [level 2 n]
}

# route the latch data
foreach k {1 5 2 4 0 3} i {0 0 1 6 2 3} {
    set x $at(hd${k}b.y)
    set target $at(lat$k.xd)
    set ty [track 2 $i]
    set from [level 2 [expr {$i > 4 ? "p" : "n"}]]
    via1 $x $from
    line metal2 y $x $from $ty
    via2 $x $ty
    line metal3 x $ty $x $target
    via2 $target $ty
    set r [expr {$k < 2 ? 3 : 4}]
    set low [contact_via $r n $target]
    set high [contact_via $r p $target]
    line metal2 y $target $ty [expr {max($low, $high)}]
}

# route the latch clocks
latch_clocks 4 {lat2 lat3 lat4 lat5} 0 1 3 6 5
latch_clocks 3 {lat0 lat1} 0 1 3 6 5

# bring LATN down to rows 4 and 3
set x $at(lc0.o1)
line metal2 y $x [contact_via 5 n $x] [track 5 0]
via2 $x [track 5 0]
drop $at(lc1a.a) [level 5 p] [track 5 0]
line metal3 x [track 5 0] $x $at(lc1a.a)
set x $at(lat3.xf)
via2 $x [track 5 0]
line metal2 y $x [track 5 0] [track 4 6]
foreach i {0 6} { via2 $x [track 4 $i]; line metal3 x [track 4 $i] $x $at(lat2.g2) }
line metal3 x [track 4 6] $x $at(lat5.xf)
set x $at(lat5.xf)
via2 $x [track 4 6]
line metal2 y $x [track 4 6] [track 3 0]
foreach i {6 0} { via2 $x [track 3 $i]; line metal3 x [track 3 $i] $x $at(lat1.g1) }

# Bring LAT down to rows 4 and 3. It comes over on a track and falls through the gap
# of latch 3, the only free column in row 4.
set x $at(lat3.gf)
drop $at(lc1a.y) [level 5 n] [track 5 2]
line metal3 x [track 5 2] $at(lc1a.y) $x
via2 $x [track 5 2]
line metal2 y $x [track 5 2] [track 4 5]
foreach i {1 5} { via2 $x [track 4 $i]; line metal3 x [track 4 $i] $x $at(lat2.g1) }
set x $at(lat5.g1)
line metal2 y $x [level 4 p] [track 3 1]
foreach i {5 1} { via2 $x [track 3 $i]; line metal3 x [track 3 $i] $x $at(lat1.g1) }

# bring CLK, EN and BIST_SEL up
climb_from_edge CLK -9.82 [track 2 4] -4.30 [track 5 1]
climb_from_edge EN -6.70 [track 2 2] -5.71 [track 5 2]
via1 $at(sel.a1) [level 1 n]
climb_from_edge BIST_SEL $at(sel.a1) [track 2 5] -10.90 [track 5 3]
line metal3 x [track 5 1] -4.30 $at(ck0.a)
drop $at(ck0.a) [level 5 n] [track 5 1]
drop $at(lc0.a1) [level 5 p] [track 5 1]

# Feed the second and third NOR from a track over the PMOS. Their A gates lie over the
# LAT column, which fills the lower tracks.
line metal2 y $at(lc0.a1) [track 5 1] [track 5 5]
via2 $at(lc0.a1) [track 5 5]
drop $at(lc0.a2) [level 5 p] [track 5 5]
line metal3 x [track 5 5] $at(lc0.a1) $at(lc0.a2)
line metal3 x [track 5 2] -5.71 $at(en0.a)
drop $at(en0.a) [level 5 p] [track 5 2]
line metal3 x [track 5 3] -10.90 $at(en0.b)
drop $at(en0.b) [level 5 n] [track 5 3]

# Route the latched address to the predecoder NANDs. Some bits shift along row 6 to
# land on a gate of their own net.
set ab_track [track 7 1]
set at_track [track 7 0]
climb $at(lat2.xqb) [contact_via 4 n $at(lat2.xqb)] [track 6 3] $at(pa13.a2) [level 7 n]
climb $at(lat2.xq) [contact_via 4 n $at(lat2.xq)] [track 6 2] $at(pa20.a2) [level 7 n]
climb $at(lat3.xqb) [contact_via 4 n $at(lat3.xqb)] [track 6 1] $at(pa20.b1x) [level 7 p] $at_track
drop $at(lat3.xq) [contact_via 4 n $at(lat3.xq)] $ab_track
climb $at(lat4.xqb) [contact_via 4 n $at(lat4.xqb)] [level 7 n] $at(lat4.xqb) [level 7 n]
climb $at(lat4.xq) [contact_via 4 n $at(lat4.xq)] [track 6 1] $at(pb20.a1) [level 7 n]
climb $at(lat5.xqb) [contact_via 4 n $at(lat5.xqb)] [track 6 3] $at(pb20.b1x) [level 7 p] $at_track
climb $at(lat5.xq) [contact_via 4 n $at(lat5.xq)] [level 7 p] $at(lat5.xq) [level 7 p] $ab_track
net $ab_track [list [list $at(pa13.b1x) [level 7 p]] [list $at(pa20.b2x) [level 7 p]] [list $at(lat3.xq) {}]]
net $at_track [list [list $at(pa13.b2x) [level 7 p]] [list $at(pa20.b1x) {}]]
net $ab_track [list [list $at(pb13.b1x) [level 7 p]] [list $at(lat5.xq) {}]]
net $at_track [list [list $at(pb13.b2x) [level 7 p]] [list $at(pb20.b1x) {}]]

# route the predecoder NAND outputs
set low_track [track 7 5]
set high_track [track 7 6]
foreach {from from_y to ty} [list \
        $at(pa13.p1) [contact_via 7 p $at(pa13.p1)] $at(pai1.a) $low_track \
        $at(pb13.o1) [level 7 n] $at(pbi1.a) $low_track \
        $at(pb20.p1) [contact_via 7 p $at(pb20.p1)] $at(pbi2.a) $low_track \
        $at(pa20.p1) [contact_via 7 p $at(pa20.p1)] $at(pai2.a) $high_track \
        $at(pb13.p2) [contact_via 7 p $at(pb13.p2)] $at(pbi3.a) $high_track \
        $at(pb20.p2) [contact_via 7 p $at(pb20.p2)] $at(pbi0.a) $high_track \
        $at(pa20.o2) [level 7 n] $at(pai0.a) [track 8 9] \
        $at(pa13.p2) [contact_via 7 p $at(pa13.p2)] $at(pai3.a) [track 8 10]] {
    climb $from $from_y $ty $to [level 8 p]
}

# route the enable latch clocks
set ckn_column -19.05
set ck_column $at(ck1.y)
line metal2 y $at(ck0.y) [contact_via 5 p $at(ck0.y)] [track 5 4]
via2 $at(ck0.y) [track 5 4]
line metal3 x [track 5 4] $at(ck0.y) $ckn_column
via2 $ckn_column [track 5 4]
line metal2 y $ckn_column [track 5 4] [track 6 1]
via1 $ck_column [level 5 n]
line metal2 y $ck_column [level 5 n] [track 6 2]
foreach i {1 7} { via2 $ckn_column [track 6 $i] }
foreach i {2 6} { via2 $ck_column [track 6 $i] }
net [track 6 1] [list [list $at(enl.g1) [level 6 n]]]
line metal3 x [track 6 1] $at(enl.g1) $ckn_column
net [track 6 2] [list [list $at(enl.g2) [level 6 n]]]
line metal3 x [track 6 2] $at(enl.g2) $ck_column
net [track 6 6] [list [list $at(enl.g1) [level 6 p]] [list $at(g0a.b1) [level 6 p]] [list $at(g0b.b2) [level 6 p]]]
line metal3 x [track 6 6] $at(enl.g1) $ck_column
net [track 6 7] [list [list $at(enl.g2) [level 6 p]]]
line metal3 x [track 6 7] $at(enl.g2) $ckn_column
net [track 6 5] [list [list $at(enl.xx) [contact_via 6 n $at(enl.xx)]] [list $at(enl.gx) [level 6 n]]]

# Route ENE. Its via sits 0.10 um west of the output contact, because the LCLK
# column leaves no Metal2 room over the contact itself.
set x [expr {$at(en3.y) - 0.10}]
via1 $x [level 5 n]
line metal2 y $x [level 5 n] [track 5 6]
via2 $x [track 5 6]
line metal3 x [track 5 6] $x $at(enl.xd)
via2 $at(enl.xd) [track 5 6]
contact_via 6 p $at(enl.xd)
line metal2 y $at(enl.xd) [track 5 6] [contact_via 6 n $at(enl.xd)]

# route ENL
net [track 6 8] [list [list $at(g0a.a1) [level 6 p]] [list $at(g0a.a2) [level 6 p]] [list $at(g0b.a2) [level 6 p]]]

# route GN
set gn_column $at(g0a.o)
via1 $gn_column [level 6 n]
line metal2 y $gn_column [level 6 n] [track 8 7]
via2 $gn_column [track 6 3]
via2 $gn_column [track 8 7]
net [track 6 3] [list [list $at(pc.a2) [level 6 n]]]
line metal3 x [track 6 3] $gn_column $at(pc.a2)
net [track 8 7] [list [list $at(we0.a1) [level 8 p]] [list $at(we0.a2) [level 8 p]] [list $at(we1.a2) [level 8 p]] [list $at(we2.a2) [level 8 p]]]
line metal3 x [track 8 7] $gn_column $at(we0.a1)

# route GD
set gd_column -15.81
via1 $at(dl3.y) [level 6 n]
line metal2 y $at(dl3.y) [level 6 n] [track 6 4]
via2 $at(dl3.y) [track 6 4]
line metal3 x [track 6 4] $at(dl3.y) $gd_column
via2 $gd_column [track 6 4]
line metal2 y $gd_column [track 6 4] [track 8 8]
via2 $gd_column [track 8 8]
net [track 8 8] [list [list $at(we0.b1) [level 8 p]] [list $at(we1.b1) [level 8 p]] [list $at(we2.b1) [level 8 p]]]
line metal3 x [track 8 8] $gd_column $at(we0.b1)

# Route WLEN to its pin and the precharge delay. Its column is 0.08 um east of the pin
# so that the via fits between the NAND straps.
set wlen_column -20.57
via1 $wlen_column [level 8 n]
line metal2 y $wlen_column [expr {$top - 0.145}] [track 7 6]
via2 $wlen_column [track 7 6]
line metal3 x [track 7 6] $wlen_column $at(wd.a1)
drop $at(wd.a1) [level 7 n] [track 7 6]
pin WLEN metal2 -20.75 [expr {$top - 0.30}] -20.55 $top

# route WLEND
set x -20.86
set bend_y [row_y 7 0.40]
via1 $at(wd.y2) [level 7 n]
rect metal2 [expr {$at(wd.y2) - 0.10}] [expr {$bend_y - 0.10}] [expr {$at(wd.y2) + 0.10}] [expr {[level 7 n] + 0.145}]
rect metal2 [expr {$at(wd.y2) - 0.10}] [expr {$bend_y - 0.10}] [expr {$x + 0.10}] [expr {$bend_y + 0.10}]
rect metal2 [expr {$x - 0.10}] [expr {[track 5 3] - 0.145}] [expr {$x + 0.10}] [expr {$bend_y + 0.10}]
via2 $x [track 5 3]
line metal3 x [track 5 3] $x $at(lc0.b3)
drop $at(lc0.b1) [level 5 n] [track 5 3]
drop $at(lc0.b3) [level 5 n] [track 5 3]

# take WLEND east to the last delay stage
via2 $at(wd.y2) [track 7 2]
line metal3 x [track 7 2] $at(wd.y2) $at(wd3.a)
via2 $at(wd3.a) [track 7 2]
via1 $at(wd3.a) [level 6 p]
line metal2 y $at(wd3.a) [track 7 2] [level 6 p]

# route WDB
via1 $at(wd3.y) [level 6 n]
line metal2 y $at(wd3.y) [level 6 n] [track 6 0]
via2 $at(wd3.y) [track 6 0]
net [track 6 0] [list [list $at(pc.b1) [level 6 p]]]
line metal3 x [track 6 0] $at(wd3.y) $at(pc.b1)

# route the predecoder outputs
foreach {name pin col i} [list PB0 -22.70 $at(pbi0.y) 0 PB1 -22.29 $at(pbi1.y) 1 PB2 -21.88 $at(pbi2.y) 2 \
        PB3 -21.47 $at(pbi3.y) 3 PA0 -21.06 $at(pai0.y) 4 PA2 -13.66 $at(pai2.y) 5 PA1 -17.36 $at(pai1.y) 6] {
    set ty [track 8 $i]
    stub $pin [expr {$top - 0.145}] $ty
    via2 $pin $ty
    drop $col [level 8 n] $ty
    line metal3 x $ty $pin $col
    pin $name metal2 [expr {$pin - 0.10}] [expr {$top - 0.30}] [expr {$pin + 0.10}] $top
}
via1 $at(pai3.y) [level 8 n]
line metal2 y $at(pai3.y) [expr {$top - 0.145}] [level 8 n]
pin PA3 metal2 -10.06 [expr {$top - 0.30}] -9.86 $top

# route address bits 0 and 1
foreach {from to i} [list $at(lat1.xq) $at(s1.a1) 7 $at(lat1.xqb) $at(s1.a2) 8 \
        $at(lat0.xq) $at(s0.g1) 7 $at(lat0.xqb) $at(s0.g2) 8] {
    net [track 3 $i] [list [list $from [level 3 p]] [list $to [level 3 p]]]
}

# Route the tree selects. Each pin's via sits off the pin on the side away from its
# neighbour pin.
drop $at(s1.y1) [contact_via 3 n $at(s1.y1)] [track 3 2]
line metal3 x [track 3 2] $at(s1.y1) -1.95
via2 -1.95 [track 3 2]
edge_pin S1 -1.95 [track 3 2] -7.48 -7.52 -7.36
drop $at(s1.y2) [contact_via 3 n $at(s1.y2)] [track 3 4]
line metal3 x [track 3 4] $at(s1.y2) -1.54
via2 -1.54 [track 3 4]
edge_pin S1B -1.54 [track 3 4] -7.06 -7.18 -7.02
via1 -0.72 [level 3 n]
edge_pin S0 -0.72 [level 3 n] -4.56 -4.74 -4.58
via1 -1.13 [level 3 p]
edge_pin S0B -1.13 [level 3 p] -5.00 -5.08 -4.92

# route PCLK and LCLK
drop $at(pc.m1) [contact_via 6 p $at(pc.m1)] [track 6 9]
line metal3 x [track 6 9] $at(pc.m1) -2.36
via2 -2.36 [track 6 9]
edge_pin PCLK -2.36 [track 6 9] -13.84 -13.92 -13.76
drop $at(g1.y) [level 6 p] [track 6 8]
line metal3 x [track 6 8] $at(g1.y) -2.77
via2 -2.77 [track 6 8]
edge_pin LCLK -2.77 [track 6 8] -21.14 -21.22 -21.06

# pin the supplies on the straps
pin VDD metal3 [expr {$vdd_strap - 0.10}] -20.00 [expr {$vdd_strap + 0.10}] -14.00
pin VSS metal3 [expr {$vss_strap - 0.10}] -20.00 [expr {$vss_strap + 0.10}] -14.00

# make the ports, in the order of the schematic
foreach name {CLK A0 A1 A2 A3 A4 A5 EN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
        PCLK WLEN LCLK PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 S0 S0B S1 S1B VDD VSS} {
    lassign $pins($name) layer x1 y1 x2 y2
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
    label $name c $layer
    port make
}

# set the abutment box
box values ${left}um [format %.3f $bottom]um ${right}um ${top}um
property FIXED_BBOX [box values]
puts "rom_control: done"
