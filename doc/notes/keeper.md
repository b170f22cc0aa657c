# Drawn keeper (rom_keeper)

rom_keeper is the weak PMOS that holds one bitline at VDD: w 0.15 um, l 2.00 um, source on VDD, gate on VSS and drain on BL. It stays a leaf of its own because the droop bench's second core runs without keepers. Sixteen of them abut in a row under the array, one on each bitline, and the four bit slices abut under that row. layout/rom_keeper.tcl draws it in flat Magic paint in the same way as the array, and you build it with

    make build/layout/rom_keeper.gds

or with `make layout`, which draws every script in layout/. Magic writes build/layout/rom_keeper.mag and build/layout/rom_keeper.gds.

![rom_keeper layout](../plots/rom_keeper_layout.png)

## The drawing

The cell's boundary is exactly 0.82 um wide (x 0 to 0.82) and 4.42 um tall, set as Magic's FIXED_BBOX, so sixteen cells abut on the array's column pitch. Keeper c sits at x = 0.93 + 0.82 c and y = -4.42 in the array's frame, and its bitline at x = 0.41 then meets the array's bitline at x = 1.34 + 0.82 c. The channel runs vertically, and the diffusion widens to 0.30 um only where it holds a contact.

| Item | Value | Set by |
|---|---|---|
| cell | 0.82 by 4.42 um | array column pitch; the 2.00 um channel, two contacts, the well tie and the edge insets |
| channel | x 0.285 to 0.435, y 0.99 to 2.99 | the schematic (w 0.15, l 2.00) |
| drain and source heads | 0.30 by 0.30 um at y 0.62 and y 3.06 | contact 0.16 um with 0.07 um of Activ round it |
| contact to gate | 0.14 um | the heads step back to the channel width 0.07 um clear of the gate (Gat.d) |
| gate poly | x 0 to 0.82, contact at x 0.655, y 1.99 | the contact needs 0.14 um from the channel, and the full width joins the neighbours' gates, all on VSS |
| N-well tie | 0.44 by 0.30 um at y 3.57 | 0.122 um2 minimum Activ area (Act.d) and 0.24 um well enclosure |
| N-well | x -0.10 to 0.82, y 0.31 to 4.11 | 0.31 um enclosure of the contact heads, 0.31 um inside the top and bottom edges |
| VSS rail | Metal1, y 1.86 to 2.12, full width | over the gate contact |
| VDD rail | Metal1, y 3.13 to 3.80, full width | over the source contact and the well tie |
| bitline | Metal2, x 0.31 to 0.51, full height | the array's bitline width and centre |

A P+ contact head needs 0.31 um of well on each side, which takes 0.92 um, so the N-well reaches 0.10 um past the left edge and merges with the neighbour's well there. The drawn extent is therefore 0.92 by 4.42 um, and the sign-off reports that as the area (4.07 um2) while the boundary stays 0.82 um wide. The architecture estimated about 3 um of height, and the 2.00 um channel with its two contacts, the tie, the well enclosures and the insets at both edges set 4.42 um.

Along the top edge, which meets the array's P+ tie strip and its Metal1 VSS strap 0.02 um above the edge, every shape keeps clear: the N-well by 0.31 um, Activ by 0.55 um and Metal1 by 0.62 um. Along the bottom edge the N-well keeps 0.31 um, pSD 0.44 um, Activ 0.62 um and Metal1 0.615 um. The only Metal2 is the bitline, 0.21 um from the array's grounded shields, which end at x = 0 and 0.82 of the cell's frame.

| Port | Layer | Where |
|---|---|---|
| BL | Metal2 | the whole bitline, x 0.31 to 0.51 |
| VDD | Metal1 | rail over the source and the well tie |
| VSS | Metal1 | rail over the gate contact |

## Sign-off results

signoff/serom_array.toml lists rom_keeper with its layout and schematic beside rom_array, so DRC and LVS run on both and the array bench (benches/array.sp, sixteen keepers on the array) simulates both extractions. These figures come from `signoff run signoff/serom_array.toml`, which ended SIGNOFF PASS with the planted contact fault caught.

| Check or figure | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation on rom_keeper or rom_array |
| LVS, Magic and netgen | rom_keeper 1 device and 3 ports match, rom_array 159 devices and 35 ports |
| rom_keeper.area_um2 | 4.07 um2 (drawn extent 0.92 by 4.42 um) |
| rom_keeper.wiring_fF | 0.98 fF, capacitance only |
| droop_array (array.droop_mv), fast, 1.32 V, 125 C, keeper schematic | 4.682 mV |
| droop_array, the same, keeper extracted | 4.69 mV, limit 100 mV |
| array.overshoot_mv and array.dip_mv, keeper extracted | 19.69 mV and 16.81 mV |

The first droop figure comes from `signoff sim signoff/serom_array.toml array --corner fast` before the keeper was listed, when the bench took the keeper from its schematic. The extracted keeper adds 0.33 fF from the bitline to the substrate and 0.11 fF to the rails, and its drain junction is 0.1005 um2.

`$PYTHON_EXE layout/rules.py build/layout/rom_keeper.gds rom_keeper` passes: the cell has no N+ outside a well, so LU.b has nothing to measure, and no Metal1 line wider than 0.3 um has a neighbour within 0.44 um.

## Abutment

The row was checked outside sign-off by placing rom_array at its origin and sixteen keepers under it in a Magic cell of its own, writing the GDS from Magic and running the kit's KLayout deck on it (`run_drc.py`, density off). The assembly is clean. Each keeper's pSD reaches 0.375 um either side of its channel, so neighbours' pSD lie 0.07 um apart, and Magic's GDS output adds 45 pSD shapes in the parent cell that close those gaps. The same GDS with those shapes removed gave 105 pSD.b violations, so the keeper row must be written by Magic, or given the same fill, when the macro is assembled.

## Failures met and their fixes

### Well tie below the minimum Activ area

The first drawing had a 0.34 by 0.30 um N-well tie, and DRC reported one Act.d violation (0.102 um2 against the 0.122 um2 minimum). The tie was widened to 0.44 um and moved left, where the well's overhang keeps 0.24 um of enclosure, so the cell's height did not change.

### Assembly placed by its bounding box

The first assembly check reported 16 M2.a and 17 M2.b violations where the bitlines meet. The check's script had placed rom_array by its lower-left corner, which is the wordline pads at x = -0.11, so the array sat 0.11 um right of its origin. Placing both cells by their origins (`getcell ... child 0 0`) gave a clean run.
