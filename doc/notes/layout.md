# Drawn array (rom_array)

rom_array is the 16 by 16 cell array with its precharge row, drawn in Magic by rom/rom_array.tcl. The script is written by rom/serom_gen.py from the same content file as rom/rom_array.spice, so the drawn cells and the schematic always come from the same words. You build the layout with

    make layout

which runs Magic in batch on the committed script with the kit's magicrc and writes build/layout/rom_array.mag and build/layout/rom_array.gds. `make layout_png` redraws doc/plots/rom_array_layout.png from the GDS.

![rom_array layout](../plots/rom_array_layout.png)

## The drawing

Wordlines run across in poly and bitlines run up in Metal2, with column c at 1.34 um + 0.82 um c from the left edge, and a grounded Metal2 shield halfway between every two bitlines. Each pair of rows is mirrored about a horizontal N+ ground diffusion, which has a contact at every column under its VSS strap in Metal1. A cell is a 0.30 um wide diffusion from that ground diffusion across its wordline to a drain contact, and the transistor forms where the wordline crosses it. Rows 2k-1 and 2k share their drain contacts, and a drain contact with its Metal1 pad and Via1 is drawn only where at least one of its two cells exists. An empty cell has no diffusion under its gate.

| Pitch or size | Value | Set by |
|---|---|---|
| column pitch | 0.82 um | bitline, shield and two 0.21 um Metal2 spaces (M2.b); the precharge actives alone would allow 0.71 um |
| row pitch | 0.57 um (1.14 um a pair) | contact 0.16 um, 0.14 um to the gate, gate 0.13 um, 0.14 um to the next contact |
| cell | W 0.30 um, L 0.13 um | the schematic |
| precharge PMOS | W 0.50 um, L 0.13 um | the schematic |
| bitline and shield | Metal2, 0.20 um wide, 0.21 um space | Via1 and M2.a |
| ground and tie straps | Metal1, 0.26 um | contact enclosure on all sides |
| drain pad | Metal1, 0.31 um square | 0.09 um2 minimum Metal1 area (M1.d) |

The contact sits 0.14 um from the next gate rather than at the 0.11 um minimum (Cnt.f). Wherever a cell is left out, the diffusion of a drain contact or of the ground diffusion then ends 0.07 um short of the wordline, which is the GatPoly to Activ space (Gat.d). Note that Magic's via1 area must be drawn 0.20 um wide, because its GDS output places a 0.19 um cut 5 nm inside the drawn area and writes no cut into a smaller one. A 0.19 um via1 box was tried once, and its GDS held Metal1 and Metal2 but no Via1.

The precharge row sits above the array in an N-well. Its 16 PMOS share a VDD diffusion, their drains go up to the bitlines through the same pad and via as the cells, and their gates are one PCLK poly line contacted at the left edge. An N+ well tie runs above the VDD diffusion, and one Metal1 strap covers both.

| Element | Purpose |
|---|---|
| grounded Metal2 line outside BL0 and outside BL15 | the edge bitlines see a neighbour at the same spacing as the inner ones, and its Via1 at every ground strap also joins the VSS straps |
| grounded Metal2 shield between every two bitlines, with a Via1 on every VSS strap | a bitline that holds its level is not pulled down by falling neighbours |
| dummy gate lines below row 0 and above row 15, tied to VSS | WL0 and WL15 see a poly neighbour at the same spacing as the inner wordlines |
| ground diffusion, contacts and straps carried out to the dummy columns | the edge cells see the same diffusion on both sides |
| P+ substrate tie below the array and between the array and the N-well | ties the substrate, and with it the body of every cell, to VSS within 5.0 um of every N+ diffusion (LU.b allows 20 um) |
| N+ well tie above the precharge sources | biases the N-well at VDD |

VSS is the only net that taps the substrate. Every bitline has the same Metal2 line from the bottom edge to its precharge drain, with neighbours at the same spacing, so the four bitlines of an output bit differ only in their own cells.

| Port | Layer | Where |
|---|---|---|
| WL0 to WL15 | Metal1 | pads at the left edge, on the wordline contacts |
| BL0 to BL15 | Metal2 | bottom end of each bitline |
| PCLK | Metal1 | pad at the left edge, on the precharge gate contact |
| VDD | Metal1 | strap over the precharge sources and well tie |
| VSS | Metal1 | strap over the lower substrate tie |

The ports are made in the order of the schematic's subcircuit, and the extraction keeps the schematic's net names, so the core benches can simulate the extraction in place of rom/rom_array.spice.

## Sign-off results

These figures come from `signoff run signoff/serom_array.toml` on commit d160088 with the default content, the planted fault included.

| Check or figure | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | 159 devices (143 cells, 16 precharge) and 35 ports match |
| rom_array.area_um2 | 191.93 um2 (15.03 by 12.77 um) |
| rom_array.wiring_fF | 122.52 fF, capacitance only |
| droop_array (array.droop_mv), fast, 1.32 V, 125 C | 4.68 mV, limit 100 mV |
| array.overshoot_mv | 20.3 mV |
| array.dip_mv | 17.7 mV |

The array bench drives PCLK through 200 ohm and every wordline through 1 kohm, with 100 ps edges, and loads every bitline with its rom_keeper. WL10 rises 0.15 ns after PCLK, so BL9 (no cell in row 10) holds against the leakage of its fifteen off cells while BL8 and BL10 fall. Droop is the fall of BL9 from its level 0.1 ns before the 50% point of PCLK to its level 10 ns after it. The bench prints 1000 mV instead when BL9 was not precharged to 90% of VDD or when either neighbour is still above VDD/2 at the end.

## Bitline capacitance

The extracted wiring capacitance of a bitline is 6.11 to 6.64 fF (extraction of `signoff run signoff/serom.toml` on commit d160088, read by the model), and only 0.10 to 0.33 fF of it couples to other bitlines. The rest goes to the shields and the ground straps. The drain junctions of the cells and contacts come on top of it, so the spread between bitlines follows each bitline's own cells.

| Bitline | Cells | Wiring | Coupling to other bitlines |
|---|---|---|---|
| BL0 | 8 | 6.25 fF | 0.13 fF |
| BL3 | 8 | 6.18 fF | 0.23 fF |
| BL7 | 16 | 6.64 fF | 0.33 fF |
| BL9 | 15 | 6.64 fF | 0.33 fF |
| BL15 | 8 | 6.11 fF | 0.10 fF |

## Bitline shields

The array was first drawn at a 0.71 um pitch with nothing between the bitlines. About 2.4 fF of a bitline's 3.0 to 3.6 fF of wiring was then coupling to its two neighbours, and BL9 dipped 348 mV (26% of VDD) below its precharged level while BL8 and BL10 fell. The keeper restored it within the 10 ns, but without the keeper the core's droop bench gave 320.2 mV at fast (`signoff run signoff/serom.toml` on commit a923cab), which missed the 100 mV stretch row.

A grounded Metal2 shield now runs between every two bitlines, which takes the pitch to 0.82 um and the area from 168.05 to 191.93 um2. On commit d160088 the droop without the keeper is 39.9 mV, the dip on the array alone 17.7 mV, and the droop with the keeper 4.71 mV. The shields double the wiring capacitance of a bitline, so the worst access at slow rose from 1.843 to 1.934 ns, still within the 2.0 ns stretch row. The margin read's healthy limit at slow, 125 C moved from between 1.60 and 1.65 ns to between 1.70 and 1.75 ns (short margin read of word 63), which leaves 0.15 ns below the 1.9 ns high time, and 10 fixed-seed mismatch samples of that read at 1.9 ns all passed.

## Planted layout fault

tests/faults/contact_gate_space.patch makes the layout writer space contacts from the next gate by the 0.11 um minimum instead of 0.14 um, which also shrinks the row pitch. A whole run of the configuration reports it through DRC (253 Gat.d violations on commit a923cab), where diffusion edges now lie 0.04 um from a gate line.

tests/faults/weak_cell.patch draws the cell of word 63, bit 1 beside the array with a 2.00 um channel. Its coordinates follow the shielded array, so the patch was written again for the 0.82 um pitch.

## Failures met and their fixes

### Weak-cell patch left on the old pitch

The fault stage of `signoff run signoff/serom.toml` on commit d160088 reported weak_cell_margin as an error: tests/faults/weak_cell.patch no longer applied to rom/rom_array.tcl. The patch removes the cell of row 15, column 7 by its coordinates and draws the long cell beside the array's right edge, and both had moved when the shields took the pitch from 0.71 to 0.82 um. The patch was written again for the new coordinates (column 7 at 7.08 um, the right edge at 14.61 um). In a copy with the new patch the short margin read at slow, 125 C had 3 wrong words, and the CI run on commit f220021 caught the fault at every corner.

### Upper dummy gate on WL15

The first version of the writer placed the upper dummy gate line two row pitches below the upper substrate tie, which is exactly on WL15. The two poly lines would have merged and tied WL15 to VSS. It was seen in the coordinates of the written script before Magic ran. The dummy gate now sits one gate offset below the upper tie.

### A bitline stuck low passed the droop row

A known-answer check of the bench's measure block, with a stand-in array whose BL9 sat at 0 V, gave a droop of 0 mV, which meets the row. The bench now prints 1000 mV when BL9 is below 90% of VDD just before evaluation. The same check gave exactly the planted 40 mV droop, 40 mV overshoot and 220 mV dip, and 1000 mV when the neighbours did not fall. The same cases are now among the bench tests in tests/test_benches.py.

### Layout target taken as up to date

The tree has a layout/ folder, so make would have treated a plain `layout` target as an existing, up-to-date file. The target is declared phony. This was seen before it caused a stale build.

### Stale cell loaded by Magic

Magic loads an existing rom_array.mag from its working folder when the script opens the cell, and it would then paint the new drawing over the old one. The Makefile removes the old .mag and GDS before Magic runs. A Tcl error in the script stops Magic with a non-zero exit, so make fails instead of saving a partial cell.
