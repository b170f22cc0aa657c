# Drawn bit slice (rom_slice)

rom_slice is one output bit of the read path drawn as a single flat block: the column tree of four bitlines, the sense inverter with its margin devices, and the output latch. Four slices sit side by side under the keeper row, each 3.28 um wide, so the four bitlines of a bit enter at the top edge exactly below their columns. The schematic is spice/rom_slice.spice, which holds one rom_coltree, one rom_sense and one rom_latch from the xschem leaves and names the nets between them SN and SO. It carries no wire estimates, because the extraction of the drawing replaces them.

The layout is drawn by the Magic script layout/rom_slice.tcl in raw paint, transistors where poly crosses diffusion, with every wire a rectangle of the script. You build it with

    make build/layout/rom_slice.gds

which writes build/layout/rom_slice.mag and the GDS beside it. `make layout` and `make rules` pick it up with the other drawn blocks.

![rom_slice layout](../plots/rom_slice_layout.png)

## The drawing

The slice is a stack of rows between horizontal rails. Most devices are drawn in rows of shared diffusion with upright gates, so a device's width runs along the height. Two long channels stand upright as well: the margin follower MD at the bottom and the feedback limiter ML on the right of the sense devices.

| Rows from the bottom edge | Devices | Height |
|---|---|---|
| VDD rail at 0.27 um | drain and gate of MD | |
| margin follower | MD, 2.0/10 um as one device | 0.12 to 10.80 um |
| VSS rail and substrate tie at 11.16 um | | |
| output row | MON (1.5 um) under MOP and MS (3.0 um), MON and MOP on one gate | 11.64 to 16.76 um |
| VDD rail and N-well tie at 17.48 um | | |
| transmission gate and keeper | MTP, MKP, MFP under MTN, MKN, MFN | 17.96 to 20.23 um |
| latch inverters | MCN and MIN under MCP and MIP | 21.54 to 23.66 um |
| VDD rail and N-well tie at 24.14 um | bottom of ML | |
| sense PMOS | MPC and MR of rom_sense, MPC of rom_coltree and MF, ML on the right | 24.62 to 27.73 um |
| VDD rail and N-well tie at 28.21 um | | |
| sense inverter | MP with MBP beside it, then MN1 and MN2 with MBN | 28.69 to 31.52 um |
| VSS rail and substrate tie at 32.00 um | | |
| column tree | MB0 and MB1, then MA0 to MA3 | 32.98 to 34.58 um |
| tree selects | S1 and S1B under the tree, S0B and S0 over it | to 35.42 um |

| Pitch or size | Value | Set by |
|---|---|---|
| slice | 3.28 by 35.42 um | four columns of the array; the height is the sum of the rows |
| contact to gate along a row | 0.11 um, or 0.14 um beside a narrower gate | Cnt.f, and Gat.d from a wider contact diffusion to the gate's end cap |
| contact to contact over one gate | 0.51 or 0.57 um | the two spaces above and a 0.13 um gate |
| PMOS row | at most 2.04 um long, three gates | N-well 0.31 um inside both sides (NW.c) |
| N-well tie to a PMOS channel | at least 0.33 um | the 0.30 um of pSD around a PFET gate (pSD.i) must stop before the tie |
| substrate tie to an NMOS channel | at least 0.33 um | the tie's pSD keeps 0.30 um from an NFET gate (pSD.j) |
| Metal2 and Metal3 tracks | 0.20 um lines at 0.26, 0.77, 1.28, 1.79 (1.85), 2.30 (2.385) and 2.81 um | contact columns of the rows, 0.21 um spaces |
| bitlines | Metal2, 0.20 um at 0.41, 1.23, 2.05 and 2.87 um | the array's columns |

Note that a 3.28 um column leaves room for three gates in a PMOS row, so drains are joined from row to row in Metal2 on the contact columns, and Metal1 between two rows carries only gate contacts and the shared lines. Metal3 carries VDD up to the upper rails, XB down to the output gates, and SN from the tree to the sense devices. The latch's transmission gate and keeper have crossed clocks (MTP on LCLKB under MTN on LCLK), so LCLKB crosses between the two rows in poly and LCLK in Metal1. The poly of MTN continues through the gap above N3 into the latch clock inverter, which therefore needs no contact of its own.

### Matching and long channels

MN1 and MN2 are drawn beside each other in one diffusion, MP directly under MN1 on the same gate, all three with upright gates of one orientation. The six tree passes all have upright gates as well, four in two level-1 strips and two in the level-2 strip. MD is one 2.0 um wide device whose 10 um channel stands along the height, and ML one 0.15 um wide device with its 3 um channel along the height, because a long channel cannot be split into series devices without changing it in LVS. Every device has the width and length of the schematic, and LVS matches 30 devices.

### Ties and latch-up

Only VSS taps the substrate, through the ties at 11.16 and 32.00 um. `$PYTHON_EXE layout/rules.py build/layout/rom_slice.gds rom_slice` measures a largest distance of 10.89 um from N+ outside a well to a substrate tie (LU.b allows 20 um) and finds no wide-line spacing violation. Each of the two N-wells has its own N+ tie under a VDD rail, and the kit's deck, which also runs LU.a, finds no violation.

### Edges

Every rail, select, clock and test line runs from x = 0 to 3.28 um at the heights in the table below, so slices abutting left to right join them. Along the sides every other shape keeps at least half its layer's space inside the edge (N-wells 0.31 um, diffusion at least 0.14 um, poly 0.09 um). Along the top edge only the four bitlines reach the edge. Magic's bounding box is the 3.28 by 35.42 um box, which the script also sets as the cell's FIXED_BBOX.

| Port | Layer | Where |
|---|---|---|
| BL0 to BL3 | Metal2 | top edge at x = 0.41, 1.23, 2.05 and 2.87 um |
| S0, S0B | Metal1 | lines at 35.18 and 34.84 um |
| S1, S1B | Metal1 | lines at 32.40 and 32.74 um |
| PCLK | Metal1 | line at 26.00 um |
| TM_MARGIN | Metal1 | line at 13.45 um |
| LCLK | Metal1 | line at 18.70 um at both edges, stepping up to 19.49 um in the middle |
| DOUT | Metal2 | bottom edge at x = 0.77 um |
| VDD | Metal1 | rails at 0.27, 17.48, 24.14 and 28.21 um, labelled on the bottom one |
| VSS | Metal1 | rails at 11.16 and 32.00 um, labelled on the lower one |

The ports are made in the order of the subcircuit, and SN and SO are labelled on their wires, so the extraction keeps both names for the bench's probes.

## Sign-off results

These figures come from `signoff run signoff/serom_slice.toml` (SIGNOFF PASS) on the working tree based on commit efb8605, and the trip figures from `signoff sim signoff/serom_slice.toml slice` on the same tree after the slice bench was changed to drive the sense node directly (see below).

| Check or figure | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | 30 devices and 14 ports match |
| rom_slice.area_um2 | 116.18 um2 (3.28 by 35.42 um) |
| rom_slice.wiring_fF | 32.92 fF, capacitance only (32.83 fF since the level-1 contacts moved apart, below) |
| trip_slice (slice.trip_ratio), every corner | 0.516 to 0.602 VDD, limit 0.45 to 0.65 |

| Corner | Mission trip | Margin trip | Gap | Trip bench (schematic), mission and gap |
|---|---|---|---|---|
| tt (1.20 V, 27 C) | 668.1 mV, 0.557 | 439.8 mV | 228.4 mV | 667.8 mV, 229.0 mV |
| slow (ss, 1.08 V, -40 C) | 573.7 mV, 0.531 | 412.4 mV | 161.3 mV | 573.6 mV, 161.6 mV |
| fast (ff, 1.32 V, 125 C) | 769.2 mV, 0.583 | 435.5 mV | 333.7 mV | 768.5 mV, 334.5 mV |
| sf (1.08 V, 125 C) | 650.4 mV, 0.602 | 426.6 mV | 223.9 mV | 650.2 mV, 224.3 mV |
| fs (1.08 V, -40 C) | 557.2 mV, 0.516 | 376.0 mV | 181.2 mV | 557.1 mV, 181.7 mV |

The extracted slice trips within 1 mV of the schematic's trip bench, because a DC sweep does not see the wiring capacitance and the drawn devices have the schematic's sizes.

The slice is 35.42 um tall against the 25 um of the floorplan estimate. The follower takes 10.8 um with its contacts and tie, the output row 5.1 um because MOP and MS are 3 um wide, and ML's 3 um channel sets the height of the first sense well. The remaining rows are limited by the 3.28 um width, which allows three gates in a PMOS row and forces the Metal2 links and gate contact rows described above.

## Slice bench

benches/slice.sp holds two slices, one with TM_MARGIN low and one with it high, with PCLK and LCLK high through 200 ohm, every select low and every bitline at VDD through 1 kohm, and 20 fF on each DOUT. A source swept from VDD down to 0 in 0.5 mV steps drives each slice's sense node through 1 kohm, connected at the inner net (xmission.sn, xmargin.sn), so the tree, the feedback PMOS and the latch stay on the node as its loads. The trip point is the level of SN where SO crosses it, as in the trip bench. The measures are preset to values that fail the row, and a sweep in which the mission SN does not fall from VDD to 0 while SO rises prints the preset as well, so a missing or exchanged probe gives a negative trip_ratio.

| Figure | Meaning |
|---|---|
| trip_ratio | mission trip point over VDD |
| trip_mv, trip_margin_mv | trip points in mV |
| margin_gap_mv | mission minus margin trip |

### Bench tests

tests/test_slice_bench.py runs the bench on the stand-in tests/cases/bench_standins/slice.sp, in the way that the bench tests of the other decks run (see the note on the bench tests). The stand-in's SO is VDD/2 (1 - tanh(g (SN - Vt))) plus a planted shift, with Vt lowered by a planted amount in margin mode. The control block is left exactly as it is in the bench.

| Test | Planted | Expected |
|---|---|---|
| planted level | Vt of 0.55, 0.66 and 0.76 V, gain 1000 per volt | trip_mv at the crossing of SO and SN within 1 mV |
| margin trip and gap | margin Vt 0.2 V lower | trip_margin_mv at its crossing, the gap within 1.5 mV |
| margin above mission | margin Vt 0.1 V higher | a negative gap |
| soft gain | gain 5 per volt | the crossing, which lies away from Vt |
| no crossing | SO shifted by -1.3 V | trip_ratio below 0.45 |
| exchanged probes | SN and SO swapped in the stand-in | trip_ratio below 0.45 |
| missing probe | SN renamed | trip_ratio below 0.45 |
| undriven margin node | the margin drive left off the node | gap below 60 mV |

You run them with `python3 -m pytest -v tests/test_slice_bench.py`.

## Failures met and their fixes

### pSD pinched beside the N-well tie

The first KLayout run found two pSD.a violations at (2.215, 23.885) um. The pSD of P4's MIP and that of ML's bottom contact joined beside the N+ tie of the 24.14 um rail through a neck under 0.31 um wide, because the pSD is cut back around the tie. The tie now ends at 1.70 um instead of 2.10 um, so the two pSD areas merge over a wide region.

### PCLK shorted to VSS

The first LVS reported that the ports PCLK and VSS were shorted. The gate contact of ML, which ties its gate to the VSS strap, had been placed at 25.86 um, and its via pad touched the PCLK line at 26.00 um. The contact now sits at 25.20 um.

### XB merged into VDD

The second LVS matched every net but XB, which had joined VDD. A Metal1 link from P2's VDD column up to the N-well rail, left from an earlier plan, crossed the Metal1 that brings XB onto the output gates above MOP. The link was removed, and P2's VDD reaches the rail through the VDD strap in Metal2.

### Misses in Magic's DRC while drawing

These were found and mended before the kit's deck ran.

| Miss | Cause | Fix |
|---|---|---|
| Metal1 minimum area at via landings | a 0.21 by 0.29 um pad on a short contact column stays under 0.09 um2 | via landings of 0.26 by 0.35 um |
| Metal2 and Metal3 end enclosure | lines ending at the via | lines carried 0.05 um past the cut |
| poly notch under MCP | the LCLK poly ended 0.02 um short of MCP's end cap | poly carried onto the end cap |
| poly spacing and Gat.d at MF | its gate contact was placed from a hand count of the row that missed the 0.11 um gaps | positions taken from the row as drawn |
| Metal1 spacing at the XB via above MOP | the pad came 0.17 um from the PU column and the N-well rail | contact moved to 17.04 um, its pad enclosing the cut by 0.01 um across and 0.05 um along |
| Metal1 spacing under MN1 | a via for SO in the gap between MP and MN1 came 0.13 um from N1's SO column | SO reached by carrying N1's SO column down to the contact row |

### Trip read inside a snap

The first slice bench swept BL0 through the tree with S0B and S1B high and read the trip point on SN. While SO is low the feedback PMOS holds SN above the bitline, and the passes, whose sources sit near 0.6 V, conduct its current only weakly, so once SO starts to rise SN dropped across the trip point within one 0.5 mV step of the bitline (621.4 to 400.0 mV at slow). The reported level was an interpolation inside that step, 4 to 57 mV below the inverter's own crossing (0.478 VDD at slow against 0.531 in the trip bench), and in margin mode the sweep could settle on the middle branch of the hysteresis. The bench now drives the sense node itself through 1 kohm with the tree left on it, as the trip bench drives the schematic, and prints both modes.


### Cold margin read too slow on the extraction

With the slice simulated from its extraction in the core benches, `signoff run signoff/serom.toml` (working tree on efb8605) missed access_checks_mismatch: samples 5 and 7 of the ten at slow, -40 C read the margin word of the access bench too late for the held DOUT, with 4.106 ns from the CLK rise to DOUT in sample 5 against 3.9 ns of high time. The nominal margin read at slow, -40 C had grown from 2.98 ns on the schematic slice to 3.36 ns. In margin mode SO rises from PU, and the read finishes only once SOB falls and MR ties PU to VDD. SOB carries 2.3 fF of drawn wire to MR's gate and was pulled down by a 0.3 um MBN. The run of sample 5 repeated with the extracted capacitors of one net removed gave 3.13 ns without SOB's wire, 3.04 ns without SO's wire and a worse read without PU's, and with MBN widened in the extracted netlist 3.27 ns at 0.55 um and 3.04 ns at 0.80 um, while the mission access moved by 4 and 9 ps. MBN is now 0.55 um in the schematic and the layout, as wide as MN1 and MN2 in the same diffusion, with its SOB contact widened to match (Act.c). The trip points did not move (margin gap 161.6 mV at slow on the trip bench). A waveform of sample 5 at slow, -40 C after the change, drawn from a rerun of its deck on commit 7240acf, shows SO resting near 0.65 V on PU, which sits at the follower's level, until SOB falls and MR returns PU to VDD. DOUT then rises 3.25 ns after the CLK rise, about 1.1 ns before LCLK falls, and every sample of access_checks_mismatch passes (`bash .ci/run` on commit 7240acf).

### Bitline coupling at the facing level-1 contacts

The bare-bitline droop of the droop bench (droop_nokeeper_mv, fast, 1.32 V, 125 C) rose from 39.9 mV with the slice's schematic to 69.4 mV with its extraction. The extraction couples every pair of neighbouring bitlines by about 0.087 fF along the 1.24 um where the four Metal2 bitlines enter at the top edge, 0.62 um apart, and BL1 and BL2 by another 0.049 fF where their level-1 contacts faced each other 0.35 um apart in Metal1, with Metal2 jogs to the vias 0.515 um apart. The left level-1 strip now sits 0.14 um from the side, like the right one. BL1 and BL2 each get one short contact cut (Magic already wrote only one 0.16 um cut there), the vias sit straight under the bitlines, and the Metal1 pads take their area from the outer sides. The facing Metal1 is then 0.53 um apart and the facing diffusion 0.36 um.

| Pair | Before | After |
|---|---|---|
| BL0 to BL1 | 0.086 fF | 0.087 fF |
| BL1 to BL2 | 0.135 fF | 0.108 fF |
| BL2 to BL3 | 0.086 fF | 0.087 fF |
| BL1 (column 9 of the macro) in all | 0.222 fF | 0.194 fF |
| droop_nokeeper_mv, fast | 68.86 mV | 65.83 mV |

Coupling is read from the slice's extraction (`signoff run signoff/serom_slice.toml --only drc,lvs,pex`), and droop from `signoff sim signoff/serom.toml droop --corner fast`, both on the working tree before and after the change. The rest of the rise comes from the parallel entry, which only a shield between the bitlines would remove. Grounded Metal2 shields halfway between them, drawn on a copy, cut the coupling to 0.007 to 0.038 fF but added about 0.55 fF to ground on BL1 and BL2, which slows the margin read, so they were not drawn. The slice configuration still ends SIGNOFF PASS with the trip points unchanged. In `bash .ci/run` on commit 834dd31, where the control block is simulated from its extraction too, droop_nokeeper_mv is 66.09 mV and droop_mv 4.88 mV at fast.
