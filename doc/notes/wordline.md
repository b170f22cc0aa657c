# Drawn wordline column (rom_wlcolumn)

rom_wlcolumn holds the sixteen wordline drivers. Each driver is a NAND3 of its two predecode lines and WLEN, followed by an inverter that drives the wordline, with the sizes of xschem/rom_wldrv.sch. The column sits left of the array, and each output WLr is a Metal1 port at the column's right edge on the array's WLr pad. layout/rom_wlcolumn.tcl draws it in flat Magic paint, and you build it with

    make build/layout/rom_wlcolumn.gds

or with `make layout`. Its schematic, spice/rom_wlcolumn.spice, instantiates rom_wldrv sixteen times, with row r = 4 A[5:4] + A[3:2] and WLr driven by PA(r mod 4), PB(r div 4) and WLEN. serom_datapath instantiates the column beside the control block, which makes the predecode lines and WLEN, and the column's extraction holds the drawn predecode lines.

![rom_wlcolumn layout](../plots/rom_wlcolumn_layout.png)

The picture shows every layer that the column uses, up to the Metal3 WLB tracks, PB straps and WLEN strap.

## Frame

The column shares the array's frame. You place it at the array's origin, with no offset, and its right edge then lies on the array's left edge at x = -0.11. WLr is centred at y = 1.005 + 0.57 r in both cells, and the column's WLr port spans y = 0.855 + 0.57 r to 1.155 + 0.57 r, exactly as the array's pad does. The boundary (Magic's FIXED_BBOX) runs from x = -23.00 to -0.11 and from y = -0.70 to 11.11, 22.89 by 11.81 um. Only the sixteen wordline stubs touch the right edge. Other Metal1 and poly keep at least 0.21 um from it, because the array's poly pads, dummy-gate straps and PCLK pad touch that edge, Metal2 and Metal3 keep 0.11 um, and the N-well keeps 1.41 um from it (the array's own N-well comes to 0.17 um of the edge).

## The drawing

Every transistor has its gate running across and its diffusion running up, so the device widths lie along x and the contacted gate pitch along y. A NAND3 is then 1.83 um tall and an inverter 0.81 um, and neither needs a folded device. The NAND3s stand in four columns, one for each value of A[3:2]: column a holds the four rows 4b + a and taps PA(a), one NAND3 in each band b of four rows (2.28 um). The inverters stand in two columns at the array edge, even rows in column A and odd rows in column B, so each column repeats at 1.14 um. WLB of row r runs in Metal3 on the row's own centre line from its NAND3 to its inverter.

| Item | Value | Set by |
|---|---|---|
| row pitch | 0.57 um | the array |
| NAND3 band | 2.28 um, four rows | one NAND3 of 1.83 um in each column, with 0.45 um to the next |
| NAND3 column pitch | 3.70 um | three gate taps, the N strip, the gap, the P strip and 0.18 um of poly to the next column's taps |
| NAND3 strips | N 0.90 um, P 0.60 um | the schematic (MN0 to MN2, MP0 to MP2) |
| inverter strips | N 0.60 um, P 1.20 um | the schematic (MNW, MPW) |
| inverter pitch | 1.14 um in each of columns A and B | two columns share the 0.57 um rows |
| gap between N and P strips | 0.62 um | 0.31 um from N+ to the well (NW.d) and 0.31 um of well round P+ (NW.c) |
| contact to gate | 0.11 um | Cnt.f |
| gate tap | poly contact 0.22 um from the N strip, 0.30 um pad | Cnt.e (0.14 um) and Gat.d (0.07 um) |
| Metal2 line pitch | 0.41 um | 0.20 um line and 0.21 um space |
| via pads in Metal2 | 0.38 um square | 0.144 um2 minimum Metal2 area |

A NAND3 reads from the bottom: WLB contacts on both strips, the WLEN gate, a VDD contact on the P strip, the P1 gate, a WLB contact on the P strip, the P0 gate, and the VDD and VSS contacts. The series NMOS need no contact between their gates, and WLEN sits next to the output as in the schematic. WLB is joined by a Metal1 line in the gap between the strips, which also carries the stacked vias up to the row's Metal3 track. An inverter has its WL contacts on the row's centre line, its gate 0.255 um below and its supply contacts below the gate, and its gate tap sits 0.255 um below the WLB track, joined by a Metal2 pad.

| Layer | Use |
|---|---|
| poly | gates, each running left from its NAND3 to the tap under its line |
| Metal1 | devices, inverter outputs of column B, the wordline stubs at the edge, the VSS rail at the bottom and the VDD rail at the top |
| Metal2 | vertical lines (PA, PB, WLEN, VDD, VSS), a P1 jumper in each NAND3, via pads |
| Metal3 | WLB of each row on its centre line, WL of column A from its inverter to the edge, a PB strap on row 4b + 3 of each band, the WLEN strap at y = 0.50 |

Each NAND3 column has its own PA line, WLEN line, VSS line over the N strip and VDD line over the P strip. The four WLEN lines are joined by a Metal3 strap below the drivers. The PB lines run at the column's left edge, and PB(b) reaches the P1 taps of its band through a Metal3 strap on row 4b + 3, which is free of WLB up to column 3's tap. The wordlines of inverter column A come down from Metal3 to their Metal1 stubs 0.30 um inside the edge, between the stubs of column B.

The P+ substrate tie runs under a VSS rail along the bottom (y = -0.505 to -0.205), 0.24 um below the lowest N-well. The N-wells of the four NAND3 columns and of the two inverter columns join a bar at the top that holds the N+ well tie under the VDD rail (y = 10.255 to 10.555). `$PYTHON_EXE layout/rules.py build/layout/rom_wlcolumn.gds rom_wlcolumn` passes: the farthest N+ lies 9.91 um from the substrate tie (LU.b allows 20 um), and no Metal1 line wider than 0.3 um has a neighbour within 0.44 um.

| Port | Layer | Where |
|---|---|---|
| PA0 to PA3 | Metal2 | vertical line of NAND3 column 0 to 3 (x = -21.06, -17.36, -13.66, -9.96), the whole height |
| PB0 to PB3 | Metal2 | vertical lines at the left edge (x = -22.70, -22.29, -21.88, -21.47), the whole height |
| WLEN | Metal2 | vertical line of NAND3 column 0 (x = -20.65), joined to the other three |
| WL0 to WL15 | Metal1 | stubs at the right edge, y = 0.855 + 0.57 r to 1.155 + 0.57 r |
| VDD | Metal2 | vertical line over NAND3 column 0's P strip (x = -18.20), joined to the others by the top rail |
| VSS | Metal2 | vertical line over NAND3 column 0's N strip (x = -19.77), joined to the others by the bottom rail |

Every line is labelled near the bottom edge, where the predecoders and WLEN arrive from the control block, except VDD, which is labelled near the top.

## Sign-off configuration

signoff/serom_wordline.toml is of kind analog with limits of the project's own, because the specification names no row for this block alone. It holds the five corners of the read path, rom_wlcolumn with its layout and its schematic (spice/rom_wlcolumn.spice with build/xschem/rom_wldrv.spice, so that LVS finds the driver leaf), rom_array with its layout as the load, DRC, LVS and one row:

| Row | Figure | Limit |
|---|---|---|
| wordline_rise | wordline.rise_ns, the slowest wordline's rise from 10% to 90% of VDD | at most 0.30 ns at every corner |

A straight edge reaches 50% at 0.625 of its 10% to 90% rise time after it starts, so the 0.19 ns from WLEN to the wordline at 50% that the access budget allows at slow (ss, 1.08 V, -40 C) leaves at most 0.19 / 0.625 = 0.30 ns of rise even with no gate delay in front of it. The other corners are faster, so the same limit holds at all five.

## Wordline bench

benches/wordline.sp drives PA0 to PA3, PB0 to PB3 and WLEN from ideal sources through 1 kohm with 100 ps edges, and PCLK through 200 ohm, into the extracted column and the extracted array. Row r fires in its own 4 ns window from 1 ns + 4 ns r: the address changes at the window's start, PCLK rises (precharge off) 1.0 ns into it, WLEN rises at 1.2 ns and falls at 2.8 ns, and PCLK falls at 3.0 ns. For every row the bench measures the wordline's 10%, 50% and 90% points after its window starts and WLEN's 50% point, and it checks that the wordline stays below 10% of VDD until WLEN rises in its window, reaches 90% before WLEN falls, and is below 10% again from 0.8 ns after WLEN falls to the end of the run.

| Figure | Meaning |
|---|---|
| rise_ns | slowest 10% to 90% rise over the sixteen rows |
| delay_ns | slowest WLEN (50%) to wordline (50%) |
| slowest_row | the row with the slowest rise |
| errors | checks that failed |

Every measure starts from a preset that fails its check, and any failed check sets rise_ns and delay_ns to 1000 ns, so a wordline that is missing, fires in another window, rises before WLEN, never rises or never falls fails the row.

tests/test_wordline_bench.py runs the bench's netlist and control block on the stand-ins in tests/cases/bench_standins/wordline.sp, where each wordline copies a PWL stimulus node and the array puts no load on it. A 0.20 ns rise planted on row 9, 0.15 ns after WLEN, reads back as rise_ns 0.200 and delay_ns 0.150 (within 2 ps), and a 0.24 ns rise on row 15 as 0.240. Seven wrong edges on row 5 (inverted, in row 6's window, fired twice, before WLEN, never falling, reaching 90% after WLEN falls, stopping at half swing), a wordline that never rises and a wordline node that does not exist each give 1000 ns. The twelve tests run in about 1.3 s.

## Sign-off results

These figures come from `signoff run signoff/serom_wordline.toml`, which ended SIGNOFF PASS.

| Check or figure | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation on rom_wlcolumn or rom_array |
| LVS, Magic and netgen | rom_wlcolumn 128 devices and 27 ports match, rom_array 159 devices and 35 ports |
| rom_wlcolumn.area_um2 | 270.33 um2 (22.89 by 11.81 um) |
| rom_wlcolumn.wiring_fF | 104.68 fF, capacitance only |

| Corner | rise_ns | delay_ns |
|---|---|---|
| tt | 0.071 | 0.126 |
| slow | 0.091 | 0.203 |
| fast | 0.061 | 0.092 |
| sf | 0.081 | 0.158 |
| fs | 0.087 | 0.160 |

Row 15, the row of all ones, is the slowest at every corner. Note that delay_ns at slow (0.203 ns) is 13 ps above the 0.19 ns of the access budget. The bench feeds WLEN through 1 kohm into 24.6 fF of extracted WLEN wiring and 32 gates, which slows its edge at the column's pin, so the figure is the bench's and is not the path's delay with the real WLEN driver. The extracted wiring on the predecode lines is 5.2 to 6.8 fF on each PA line and 8.5 to 10.8 fF on each PB line, against the 5 fF that each carried as an estimate before.

The column, the array and the sixteen keepers were also placed at their origins in a Magic cell of their own, written to GDS by Magic and run through the kit's KLayout deck (`run_drc.py`, density off). The assembly is clean, and each wordline stub merges with the array's pad into one Metal1 shape.

## Failures met

The column passed DRC and LVS on its first sign-off run, so no rule or connection had to be mended. One known-answer test was wrong when first written: it planted a 0.24 ns rise on row 15 that started 0.05 ns before WLEN reached 50%, and the bench counted the early movement as an error and printed 1000 ns. The test now starts that rise after WLEN, as a driver must.
