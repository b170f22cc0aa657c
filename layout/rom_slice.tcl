# rom_slice layout, one output bit

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
    port make
}

proc hline {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y side} {
    rect $layer [expr {$x - $side / 2.0}] [expr {$y - $side / 2.0}] [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}]
}

# paint in a strip's own axes, u along the strip and v across it
proc orect {along layer u1 v1 u2 v2} {
    if {$along eq "x"} {
        rect $layer $u1 $v1 $u2 $v2
    } else {
        rect $layer $v1 $u1 $v2 $u2
    }
}

# Devices that share one diffusion, drawn from start along x (gates upright) or along y
# (gates lying). Parts are {c NAME H GAP CUT} for a contact, {g NAME W L GAP} for a gate
# and {s} for the bare 0.18 um diffusion between two gates in series, GAP being an
# optional wider space from the contact cut to the gate and CUT an optional shorter cut
# across the strip. The centre of each part along the strip is kept in at(NAME).
proc strip {along diff cont start centre parts} {
    global at
    set u $start
    set last {}
    foreach part $parts {
        lassign $part kind name size length wide
        if {$kind eq "c"} {
            set cut [expr {$wide eq "" ? $size - 0.14 : $wide}]
            set wide $length
            # A contact taller than the gate beside it keeps 0.14 um from the gate, so its
            # wider diffusion stays 0.07 um from the gate's end cap.
            if {[lindex $last 0] eq "g"} {
                set gap [expr {$size > [lindex $last 1] ? 0.14 : 0.11}]
                if {$wide ne ""} { set gap $wide }
                orect $along $diff $u [expr {$centre - [lindex $last 1] / 2.0}] [expr {$u + $gap - 0.07}] [expr {$centre + [lindex $last 1] / 2.0}]
                set u [expr {$u + $gap - 0.07}]
            }
            set half [expr {$size / 2.0}]
            orect $along $diff $u [expr {$centre - $half}] [expr {$u + 0.30}] [expr {$centre + $half}]
            orect $along $cont [expr {$u + 0.07}] [expr {$centre - $cut / 2.0}] [expr {$u + 0.23}] [expr {$centre + $cut / 2.0}]
            orect $along metal1 [expr {$u + 0.07}] [expr {$centre - $cut / 2.0 - 0.05}] [expr {$u + 0.23}] [expr {$centre + $cut / 2.0 + 0.05}]
            set at($name) [expr {$u + 0.15}]
            set u [expr {$u + 0.30}]
            set last [list c $size]
        } elseif {$kind eq "g"} {
            if {$length eq ""} { set length 0.13 }
            if {[lindex $last 0] eq "c"} {
                set gap [expr {[lindex $last 1] > $size ? 0.14 : 0.11}]
                if {$wide ne ""} { set gap $wide }
                orect $along $diff $u [expr {$centre - $size / 2.0}] [expr {$u + $gap - 0.07}] [expr {$centre + $size / 2.0}]
                set u [expr {$u + $gap - 0.07}]
            }
            set half [expr {$size / 2.0}]
            orect $along $diff $u [expr {$centre - $half}] [expr {$u + $length}] [expr {$centre + $half}]
            orect $along poly $u [expr {$centre - $half - 0.18}] [expr {$u + $length}] [expr {$centre + $half + 0.18}]
            set at($name) [expr {$u + $length / 2.0}]
            set u [expr {$u + $length}]
            set last [list g $size]
        } else {
            set width [lindex $last 1]
            orect $along $diff $u [expr {$centre - $width / 2.0}] [expr {$u + 0.18}] [expr {$centre + $width / 2.0}]
            set u [expr {$u + 0.18}]
        }
    }
    return $u
}

# draw a substrate or well tie, 0.30 um of diffusion with a row of contacts
proc tie {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

# contact a gate on a 0.30 um poly pad, its Metal1 0.05 um past the cut along x
proc gate_contact {x y} {
    square poly $x $y 0.30
    square pc $x $y 0.16
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Magic writes a 0.19 um cut 5 nm inside a 0.20 um via, and none into a smaller one.
proc via1 {x y} {
    square via1 $x $y 0.20
}

proc via2 {x y} {
    square via2 $x $y 0.20
}

# land a Via1 on Metal1 of the minimum area, longer along x or y
proc pad1 {x y along} {
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.175}] [expr {$y - 0.13}] [expr {$x + 0.175}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.175}] [expr {$x + 0.13}] [expr {$y + 0.175}]
    }
}

# stack Via1 and Via2 on a Metal2 square of the minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    square metal2 $x $y 0.38
}

drc off
load rom_slice

set width 3.28

# draw the margin follower MD, its 10 um channel upright
# Drain and gate sit on the bottom VDD rail and the source PU at the top. The poly
# reaches 0.37 um left of the channel to hold the gate contact.
hline metal1 0.27 0 $width 0.30
rect ndiff 0.46 0.12 2.46 0.46
rect ndc 0.53 0.19 2.39 0.35
rect ndiff 0.46 0.46 2.46 10.46
rect poly 0.09 0.46 2.64 10.46
rect ndiff 0.46 10.46 2.46 10.80
rect ndc 0.53 10.57 2.39 10.73
rect metal1 0.48 10.57 2.44 10.73
square pc 0.24 0.61 0.16
rect metal1 0.16 0.12 0.32 0.74

# tie the substrate above the follower
tie psd psc 0.19 3.09 11.16
hline metal1 11.16 0 $width 0.28

# draw the output inverter and the margin switch MS, MON under MOP on one gate
strip x ndiff ndc 0.62 12.39 {{c n2_dout 1.5} {g mon 1.5} {c n2_vss 1.5}}
strip x pdiff pdc 0.62 15.26 {{c p2_dout 3.0} {g mop 3.0} {c p2_vdd 3.0} {g ms 3.0} {c p2_pu 3.0}}
vline poly $at(mop) 13.14 13.76 0.13

# run DOUT to the bottom edge and VDD from the bottom rail to the N-well rail
vline metal2 0.77 0 14.35 0.20
via1 0.77 12.39
pad1 0.77 12.39 y
via1 0.77 14.20
pad1 0.77 14.20 y
hline metal2 0.27 1.18 3.00 0.20
via1 2.85 0.27
vline metal2 1.28 0.17 17.63 0.20
via1 1.28 15.26
pad1 1.28 15.26 y

# run PU from the follower to MS, then up on the right
via1 1.79 10.65
pad1 1.79 10.65 x
vline metal2 1.79 10.50 16.55 0.20
via1 1.79 15.26
pad1 1.79 15.26 y
hline metal2 16.45 1.69 2.40 0.20
vline metal2 2.30 16.35 25.90 0.20

# strap VSS from the lower tie up to the upper one
via1 2.81 11.16
vline metal2 2.81 11.01 32.15 0.20
rect metal1 1.20 11.16 1.36 12.39

# lay the test pin line under the gate of MS
hline metal1 13.45 0 $width 0.16
gate_contact $at(ms) 13.45
rect poly 1.47 13.30 1.60 13.76

# bring XB down onto the output gates in Metal3
gate_contact $at(mop) 17.04
rect poly 0.96 16.76 1.09 17.04
rect metal1 0.895 16.96 1.935 17.12
stack 1.79 17.04
rect metal1 1.645 16.935 1.935 17.145

# tie the N-well of the output row and the latch input row
# The tie keeps 0.33 um from the PMOS channels, so their 0.30 um of pSD stops short of it.
rect nwell 0.31 13.45 2.97 18.77
vline metal3 1.28 17.33 24.29 0.20
rect nsd 0.55 17.33 2.73 17.63
rect nsc 1.55 17.40 2.66 17.56
rect nsc 0.62 17.40 1.05 17.56
hline metal1 17.48 0 $width 0.28
via1 1.28 17.48
via2 1.28 17.48

# draw the transmission gate and the keeper, P under N with crossed clock gates
strip x pdiff pdc 0.62 18.21 {{c p3_so 0.5} {g mtp 0.5} {c p3_x 0.5} {g mkp 0.15} {c p3_f 0.30} {g mfp 0.15} {c p3_vdd 0.30}}
strip x ndiff ndc 0.62 19.98 {{c n3_so 0.5} {g mtn 0.5} {c n3_x 0.5} {g mkn 0.15} {c n3_f 0.30} {g mfn 0.15} {c n3_vss 0.30}}
rect metal1 2.34 17.62 2.50 18.21
rect metal1 2.34 19.85 2.91 20.11
via1 2.81 19.98
pad1 2.81 19.98 x

# join SO, X and F from P to N in Metal2
foreach {net x} {so 0.77 x 1.28 f 1.85} {
    via1 $x 18.21
    pad1 $x 18.21 y
    via1 $x 19.98
    pad1 $x 19.98 y
}
vline metal2 0.77 18.06 31.42 0.20
vline metal2 1.28 18.06 22.50 0.20
vline metal2 1.85 18.06 20.13 0.20

# run LCLKB in poly from MTP to MKN and LCLK on the clock line from MKP to MTN
rect poly 0.96 18.46 1.09 19.16
rect poly 0.96 19.03 1.63 19.16
rect poly 1.50 19.03 1.63 19.73
rect poly 1.50 18.46 1.63 18.70
gate_contact $at(mkp) 18.70
gate_contact $at(mtn) 19.49
rect poly 2.07 18.46 2.20 19.73
hline metal1 18.70 0 0.88 0.16
vline metal1 0.80 18.62 19.57 0.16
hline metal1 19.49 0.72 1.48 0.16
vline metal1 1.40 18.62 19.57 0.16
hline metal1 18.70 1.32 $width 0.16

# carry LCLK in poly on to the clock inverter, contact LCLKB and XB above N3
rect poly 0.96 20.23 1.09 21.54
rect poly 1.50 20.23 1.63 20.53
gate_contact $at(mkn) 20.53
rect poly 2.07 20.23 2.20 20.93
gate_contact $at(mfn) 20.93
vline metal3 1.79 16.89 21.98 0.20
stack 1.79 20.93
rect metal1 1.645 20.825 2.215 21.035

# draw the clock inverter and the X inverter of the latch
strip x ndiff ndc 0.62 21.79 {{c n4_lclkb 0.30} {g mcn 0.3} {c n4_vss 0.5} {g min 0.5} {c n4_xb 0.5}}
strip x pdiff pdc 0.62 23.16 {{c p4_lclkb 0.6} {g mcp 0.6} {c p4_vdd 1.0} {g mip 1.0} {c p4_xb 1.0}}
rect poly 0.96 22.04 1.09 22.70
gate_contact $at(min) 22.35
via1 1.42 22.35
rect metal1 1.275 22.24 1.695 22.46
rect metal2 1.18 22.20 1.52 22.50
rect metal1 0.69 20.45 0.85 23.44
rect metal1 0.69 20.45 1.645 20.61
rect metal1 1.875 21.56 2.035 23.64
rect metal1 1.23 21.22 1.39 21.92
rect metal1 1.23 21.22 2.91 21.38
via1 2.81 21.30
pad1 2.81 21.30 x
stack 1.79 21.79
pad1 1.79 21.79 x
rect nwell 0.31 22.35 2.97 30.40
rect metal1 1.23 23.64 1.39 24.00

# tie the N-well of the latch inverters
# The tie ends at 1.70 um, because a longer one narrows the pSD between P4 and ML below 0.31 um.
rect nsd 0.55 23.99 1.70 24.29
rect nsc 1.45 24.06 1.63 24.22
rect nsc 0.62 24.06 0.98 24.22
hline metal1 24.14 0 $width 0.28
stack 1.28 24.14

# draw ML on the right, its 3 um channel upright beside the sense devices
strip y pdiff pdc 23.99 2.51 {{c strip_vdd 0.30} {g ml 0.15 3.0} {c strip_fb 0.30}}
rect poly 2.765 25.05 2.88 25.35
gate_contact 2.88 25.20
via1 2.81 25.20
pad1 2.81 25.20 x

# draw the PU switches, precharge MPC and the margin reset MR
strip x pdiff pdc 0.62 25.12 {{c p7_vdd 0.30} {g mpcs 0.3} {c p7_pu 1.0} {g mr 1.0} {c p7_vdd2 1.0}}
rect metal1 0.69 24.28 0.85 25.27
rect metal1 1.74 24.28 1.90 24.64
via1 1.31 25.12
pad1 1.31 25.12 y
vline metal2 1.31 24.97 25.90 0.20
hline metal2 25.80 1.21 2.40 0.20
vline metal2 1.82 25.70 29.70 0.20

# lay the precharge clock line, the two precharge gates joined in poly
hline metal1 26.00 0 $width 0.16
rect poly 0.96 25.27 1.09 27.43
gate_contact $at(mpcs) 26.00
rect poly 1.50 25.62 1.63 26.45
gate_contact $at(mr) 26.45

# draw the tree precharge and the feedback PMOS MF, FB joined to ML
strip x pdiff pdc 0.62 27.58 {{c p6_vdd 0.30} {g mpct 0.3} {c p6_sn 0.30} {g mf 0.15} {c p6_fb 0.30}}
rect metal1 1.77 27.49 2.59 27.67
rect poly [expr {$at(mf) - 0.065}] 27.13 [expr {$at(mf) + 0.065}] 27.43
gate_contact $at(mf) 27.13
rect metal1 0.69 27.05 1.695 27.21
via1 0.77 27.13
pad1 0.77 27.13 x
stack $at(p6_sn) 27.58
pad1 $at(p6_sn) 27.58 y
vline metal3 $at(p6_sn) 27.43 33.38 0.20
rect metal1 0.69 27.71 0.85 28.07

# tie the N-well again under the sense inverter and strap the two VDD rails
rect nsd 0.55 28.06 2.10 28.36
rect nsc 0.62 28.13 2.03 28.29
hline metal1 28.21 0 $width 0.28
via1 0.26 28.21
via1 0.26 24.14
vline metal2 0.26 23.99 28.36 0.20

# draw the sense pull-up MP and the SOB inverter's pull-up beside it
strip x pdiff pdc 0.62 29.39 {{c p1_so 1.4} {g mp 1.4} {c p1_pu 1.4}}
strip x pdiff pdc 1.665 28.84 {{c p8_vdd 0.30} {g mbp 0.15} {c p8_sob 0.30}}
rect metal1 1.735 28.35 1.895 28.84
via1 0.77 29.39
pad1 0.77 29.39 y
via1 1.28 29.60
pad1 1.28 29.60 y
hline metal2 29.60 1.13 1.92 0.20
via1 2.385 28.84
pad1 2.385 28.84 y
vline metal2 2.385 26.30 31.42 0.20
via1 2.385 26.45
rect metal1 1.435 26.34 2.56 26.56

# draw the sense pull-downs MN1 and MN2 beside each other over MP, MBN over MBP
# MBN stands 0.365 um from its VSS contact so that it shares one gate with MBP.
strip x ndiff ndc 0.62 31.245 {{c n1_so 0.55} {g mn1 0.55} {s} {g mn2 0.55} {c n1_vss 0.55} {g mbn 0.55 0.13 0.365} {c n1_sob 0.55 0.14}}
rect poly 0.96 30.09 1.09 30.97
rect poly 0.96 31.59 1.40 31.72
rect poly 2.035 28.84 2.165 30.97
gate_contact $at(mn1) 30.36
via1 1.28 30.36
rect metal1 1.105 30.255 1.455 30.465
stack 1.28 30.36
gate_contact $at(mbn) 30.73
rect metal1 0.69 30.65 2.23 30.81
rect metal1 0.69 30.65 0.85 31.0
via1 0.77 31.245
pad1 0.77 31.245 y
via1 2.385 31.245
pad1 2.385 31.245 y
rect metal1 1.51 31.50 1.67 31.86

# tie the substrate under the column tree
tie psd psc 0.19 3.09 32.00
hline metal1 32.00 0 $width 0.28
via1 2.81 32.00

# draw the column tree, level-2 passes into SN under the level-1 passes
hline metal1 32.40 0 $width 0.16
hline metal1 32.74 0 $width 0.16
strip x ndiff ndc 0.62 33.23 {{c t2_m0 0.5} {g mb0 0.5} {c t2_sn 0.5} {g mb1 0.5} {c t2_m1 0.5}}
rect poly 0.96 32.74 1.09 33.0
gate_contact $at(mb0) 32.74
rect poly 1.47 32.40 1.60 33.0
gate_contact $at(mb1) 32.40
stack $at(t2_sn) 33.23
pad1 $at(t2_sn) 33.23 y

# draw the level-1 passes
# The contacts of BL1 and BL2 face each other across the gap between the two strips, so
# the strips keep only 0.14 um from the sides, and those two contacts are drawn with one
# short cut to keep their Metal1 short.
strip x ndiff ndc 0.14 34.33 {{c t1_bl0 0.5} {g ma0 0.5} {c t1_m0 0.5} {g ma1 0.5} {c t1_bl1 0.5 {} 0.16}}
strip x ndiff ndc 1.82 34.33 {{c t1_bl2 0.5 {} 0.16} {g ma2 0.5} {c t1_m1 0.5} {g ma3 0.5} {c t1_bl3 0.5}}

# join the level-1 passes to the level-2 passes
rect metal1 0.72 33.0 0.88 34.56
rect metal1 1.71 33.46 1.87 33.86
rect metal1 1.71 33.70 2.56 33.86
rect metal1 2.40 33.70 2.56 34.10

# lay the tree selects, S0B on MA0 and MA2, S0 on MA1 and MA3
hline metal1 34.84 0 $width 0.16
hline metal1 35.18 0 $width 0.16
foreach {gate y} {ma0 34.84 ma2 34.84 ma1 35.18 ma3 35.18} {
    vline poly $at($gate) 34.58 $y 0.13
    gate_contact $at($gate) $y
}

# bring the bitlines from the top edge onto the level-1 passes
set top 35.42
foreach x {0.41 1.23 2.05 2.87} {
    via1 $x 34.33
    vline metal2 $x 34.18 $top 0.20
}

# join the vias to the contacts
# The pads of BL1 and BL2 stop at the cut on the sides that face each other and take
# their Metal1 area from the outer sides, to keep the facing edges short.
rect metal1 0.21 34.155 0.515 34.505
rect metal1 1.06 34.185 1.39 34.475
rect metal1 1.89 34.185 2.22 34.475
rect metal1 2.765 34.155 3.07 34.505

# name the inner nets as in the schematic
box values 1.18um 31.0um 1.38um 31.2um
label SN c metal3
box values 0.67um 25.0um 0.87um 25.2um
label SO c metal2

# make the ports, in the order of the schematic
foreach {net x} {BL0 0.41 BL1 1.23 BL2 2.05 BL3 2.87} {
    pin $net metal2 [expr {$x - 0.10}] [expr {$top - 0.20}] [expr {$x + 0.10}] $top
}
pin S0 metal1 0 35.10 0.30 35.26
pin S0B metal1 0 34.76 0.30 34.92
pin S1 metal1 0 32.32 0.30 32.48
pin S1B metal1 0 32.66 0.30 32.82
pin PCLK metal1 0 25.92 0.30 26.08
pin TM_MARGIN metal1 0 13.37 0.30 13.53
pin LCLK metal1 0 18.62 0.30 18.78
pin DOUT metal2 0.67 0 0.87 0.20
pin VDD metal1 0 0.12 0.30 0.42
pin VSS metal1 0 11.02 0.30 11.30

# set the abutment box
box values 0 0 ${width}um ${top}um
property FIXED_BBOX [box values]
