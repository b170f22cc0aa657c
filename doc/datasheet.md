# serom datasheet

serom is a 64-word by 4-bit clocked dynamic NOR mask ROM read path for IHP SG13G2, built from sg13_lv devices. It runs from 1.08 to 1.32 V and from -40 to 125 C. You apply an address while CLK is low, and the word appears on DOUT during the high phase. DOUT holds from the falling edge until the next rising edge.

Unless a table says otherwise, the figures come from `signoff run signoff/serom.toml` and `signoff run signoff/serom_array.toml` on commit a923cab. The cell array is simulated from its Magic extraction (capacitance only), and the leaf cells above it from their schematics with estimated wire loads outside the array. No figure here comes from a model.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, read on the high phase, precharge on the low phase |
| A[5:0] | input | word address, row A[5:2], word in row A[1:0] |
| EN | input | read enable, sampled at the rising edge |
| TM_MARGIN | input | margin-read test mode, quasi-static, high lowers the sense trip point |
| BIST_START | input | self-test start, high runs one self-test, low clears it |
| DOUT[3:0] | output | read data, a stored 1 reads as 1 |
| BIST_SIG[15:0] | output | MISR signature after a self-test |
| BIST_PASS | output | signature equals the expected value |
| BIST_DONE | output | self-test finished |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

While CLK is low the address and enable latches are transparent, the bitlines and sense nodes are precharged and every wordline is low. At the rising edge the latches close and, if EN or a running self-test enables the cycle, one wordline rises and the selected word is sensed. DOUT follows the sense output while CLK is high and holds from the falling edge. Note that DOUT can show 0 briefly after the rising edge before a 1 arrives, because the output latch is transparent while the sense node is still precharged. DOUT is valid from the access time until the next rising edge.

A cycle with EN low at the rising edge leaves the array idle, and DOUT keeps the last word read. After power-up DOUT is unknown until the first enabled read.

## Timing

| Parameter | Value | Condition |
|---|---|---|
| clock frequency | 125 MHz | tested |
| access time, CLK rise to DOUT (50%), mission mode | 1.843 ns max | slow, 1.08 V, -40 C |
| access time under fixed-seed mismatch | 1.929 ns max | slow, 1.08 V, -40 C, worst of 10 samples (1.871 ns at 125 C) |
| address setup to CLK rise, A[5:2] and A[1:0] | 0.5 ns | tested at every corner and both temperatures, and under mismatch at slow |
| EN setup to CLK rise | 0.5 ns | tested, in both directions |
| address and EN hold after CLK rise | 0.1 ns | tested at every corner and both temperatures, and under mismatch at slow |
| DOUT valid | from the access time until 0.2 ns before the next rise, at least | tested |
| CLK to WLEN | 0.791 ns | slow, 125 C |

Access time at each corner:

<!-- results access: written by doc/results.py from build/signoff/serom/spec/values.csv -->
| Corner | -40 C | 125 C |
|---|---|---|
| tt | 1.106 ns | 1.155 ns |
| slow | 1.843 ns | 1.811 ns |
| fast | 0.738 ns | 0.811 ns |
| sf | 1.480 ns | 1.445 ns |
| fs | 1.417 ns | 1.408 ns |

From `signoff run signoff/serom.toml` on commit a923cab, leaf cells from their schematics and the array from its extraction.
<!-- end results access -->

![Access time at each corner and temperature](plots/access_corners.png)

The access bench reads 15 words per run. It applies one address exactly at the setup time, moves A[1:0] at the setup time, changes every other address 0.1 ns after the rise, drops EN at the setup time before one rise and raises it 0.1 ns after it, and checks that DOUT holds through two idle cycles. It checks DOUT at every falling edge and 0.2 ns before the next rise. No run had a wrong sample, at any corner, temperature end or mismatch sample.

## Power

| Parameter | Value | Condition |
|---|---|---|
| supply power, reading the default content at 125 MHz | 0.113 mW | tt, 1.2 V, 27 C |
| same | 0.148 mW | fast, 1.32 V, 125 C |
| same | 0.089 mW | slow, 1.08 V, -40 C |

The read bench reads all 64 words in the order 0, 63, 1, 62, and so on, with 20 fF on each DOUT.

## Sense trip points

The sense inverter's trip point is the sense-node voltage at which its output equals its input, swept downward as in a read (trip bench, schematic of the sense inverter with its latch as load).

| Corner | Mission trip | Mission trip / VDD | Margin trip | Gap |
|---|---|---|---|---|
| tt | 667.8 mV | 0.557 | 438.8 mV | 229.0 mV |
| slow | 573.6 mV | 0.531 | 412.1 mV | 161.6 mV |
| fast | 768.5 mV | 0.582 | 434.0 mV | 334.5 mV |
| sf | 650.2 mV | 0.602 | 425.9 mV | 224.3 mV |
| fs | 557.1 mV | 0.516 | 375.4 mV | 181.7 mV |

![Sense output against the sense node at tt in both modes](plots/trip_tt.png)

The mission trip point has a sigma of 5.64 mV over 50 fixed-seed mismatch samples at tt, untrimmed. Under the same mismatch the gap between the two modes is at least 145.8 mV at slow and 166.5 mV at fs (50 samples each).

## Bitline droop

A precharged bitline that reads a 0 beside fifteen off cells falls by 5.18 mV in 10 ns of evaluation at fast, 1.32 V, 125 C with its keeper (limit 100 mV), and the drawn array alone gives 4.82 mV. The precharge clock couples the bitline 27.3 mV above VDD at the rise, and droop is measured from the precharged level before the rise.

Note that the keeper also restores a bitline that its neighbours pull down by coupling. About 2.4 fF of a bitline's 7 fF is coupling to the two bitlines beside it, so a bitline that reads 0 between two falling neighbours dips by about 0.35 V at 1.32 V and recovers through its keeper within the 10 ns. Without the keeper the dip stays, 320.2 mV at fast, which misses the 100 mV of the stretch row.

## Margin read

With TM_MARGIN high the sense trip point moves down by 160 mV or more, so a cell must pull its bitline further before DOUT shows its 1. A weak cell then fails a short read that a healthy part passes.

To screen weak cells:
1. Run the tester at 1.08 V and 125 C.
2. Set TM_MARGIN high while CLK is low.
3. Read every word with a CLK high time of 1.9 ns and a period of 8 ns.
4. Strobe the held DOUT between 1.0 ns after the CLK fall and 0.2 ns before the next rise, and compare it with the expected content.
5. Set TM_MARGIN low. Reject the part if any word reads wrong.

The 1.9 ns high time is the shortest at which the healthy array at slow, 1.08 V, 125 C still holds every word (1.6 ns, while 1.5 ns fails) plus a 0.3 ns guard band. The result does not depend on the order in which you read the words, because the sense inverter's margin state is reset in every precharge phase.

| Check | Result |
|---|---|
| healthy array, each of the 64 words read after a 1 and after a 0 on every bit (166 reads) | no wrong word at any corner |
| healthy array, word 63 after word 0, after word 62 and after word 0 again | no wrong word at any corner |
| same short read under fixed-seed mismatch, 10 samples, slow | no wrong word in any sample (`signoff sim`, outside CI) |
| cell of word 63, bit 1 with a 2.00 um channel, mission access at slow, 125 C | 3.635 ns, misses 3.0 ns (`signoff sim`, outside CI) |
| same cell, short margin read | all three reads of word 63 wrong at every corner |
| cell of word 63, bit 1 with a 1.30 um channel, mission access at slow, 125 C | 2.881 ns, meets 3.0 ns (`signoff sim`, outside CI) |
| same cell, short margin read | all three reads of word 63 wrong at tt, slow, sf and fs, right at fast (`signoff sim`, outside CI) |

Margin reads are slower than mission reads, most of all at low temperature (margin-mode access 2.817 ns at slow, -40 C against 2.093 ns at 125 C), so do not run the margin screen cold.

## Self-test

Raise BIST_START while CLK is high. The self-test then takes over the address pins and the enable, reads the 64 words in address order on the following cycles and compacts them in a 16-bit MISR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xFFFF, DOUT[b] added into bit 4b). BIST_DONE rises 65 falling edges after the start, with BIST_PASS high when BIST_SIG equals the value that the content generator computed (0xCA15 for the default content). Both hold until BIST_START falls. The EN pin may stay low during the run. Change BIST_START only while CLK is high, because the address multiplexer must not switch while the input latches are open.

| Corner | signature_ok | BIST_SIG |
|---|---|---|
| tt, slow, fast, sf, fs | 1 | 0xCA15 |

## Area

The cell array with its precharge row covers 168.05 um2 (13.16 by 12.77 um, rom_array.area_um2 of `signoff run signoff/serom_array.toml`). Columns sit on a 0.71 um pitch and rows on 0.57 um. The decoder, column trees, sense inverters and latches are not drawn yet, so no area is given for them.

![rom_array layout](plots/rom_array_layout.png)

## Plots

The plots are written by `make plots` (doc/plots/make_plots.py, which needs matplotlib) and `make layout_png`. The access plot reads the values of the last `signoff run`.
