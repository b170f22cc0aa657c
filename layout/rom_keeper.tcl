# rom_keeper: bitline keeper cell

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

drc off
load rom_keeper

# Sixteen cells abut at the array's 0.82 um column pitch. The top edge meets the
# array's substrate tie and the bottom edge a bit slice, so every shape but the
# bitline keeps at least half its layer's space from both.
box values 0um 0um 0.82um 4.42um
property FIXED_BBOX [box values]

# N-well, 0.31 um inside the top and bottom edges. It reaches 0.10 um past the left
# edge to enclose the contact heads by 0.31 um, and merges with the neighbour there.
rect nwell -0.10 0.31 0.82 4.11

# PMOS w 0.15 l 2.00, the channel vertical at x = 0.36. The diffusion widens to
# 0.30 um for each contact 0.07 um clear of the gate, which puts the contacts
# 0.14 um from it.
rect pdiff 0.21 0.62 0.51 0.92
rect pdiff 0.285 0.92 0.435 3.06
rect pdiff 0.21 3.06 0.51 3.36
rect pdc 0.28 0.69 0.44 0.85
rect pdc 0.28 3.13 0.44 3.29

# Gate poly across the whole width, so it joins the neighbours' gates on VSS
# and leaves room for its contact beside the channel
rect poly 0.00 0.99 0.82 2.99
rect pc 0.575 1.91 0.735 2.07

# N-well tie above the source, 0.44 um wide for the 0.122 um2 Activ minimum area
rect nsd 0.14 3.57 0.58 3.87
rect nsc 0.28 3.64 0.44 3.80

# VSS rail on the gate contact
rect metal1 0.00 1.86 0.82 2.12

# VDD rail over the source and the well tie
rect metal1 0.00 3.13 0.82 3.80

# drain pad and via up to the bitline
rect metal1 0.23 0.615 0.56 0.925
rect via1 0.31 0.67 0.51 0.87

# bitline, top edge to bottom edge on the array's column centre
rect metal2 0.31 0.00 0.51 4.42

# ports, in the order of the schematic
pin BL metal2 0.31 0.00 0.51 4.42
pin VDD metal1 0.00 3.13 0.82 3.80
pin VSS metal1 0.00 1.86 0.82 2.12
