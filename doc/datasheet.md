# serom datasheet

serom is a 64-word by 4-bit clocked dynamic NOR mask ROM read path for IHP SG13G2, built from sg13_lv devices. It runs from 1.08 to 1.32 V and from -40 to 125 C. You apply an address while CLK is low, and the word appears on DOUT during the high phase. DOUT holds from the falling edge until the next rising edge. The figures below come from simulations of the schematic with estimated wire capacitance on the array, because the array is not drawn yet. Each table names the run that made it.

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
| access time, CLK rise to DOUT (50%), mission mode | 1.974 ns max | slow, 1.08 V, -40 C |
| access time, mission mode | 1.178 ns | tt, 1.2 V, -40 C |
| address and EN setup to CLK rise | 0.5 ns | tested at every corner and both temperatures |
| address and EN hold after CLK rise | 0.1 ns | tested at every corner and both temperatures |
| DOUT valid | from the access time until 0.2 ns before the next rise, at least | tested |
| CLK to WLEN, slow, 125 C | 0.800 ns | |

Access time at each corner, from `signoff run signoff/serom.toml` inside `bash .ci/run` on a clean clone of commit 8c7768e (schematic):

| Corner | Process, supply | -40 C | 125 C |
|---|---|---|---|
| tt | tt, 1.2 V | 1.178 ns | 1.233 ns |
| slow | ss, 1.08 V | 1.974 ns | 1.944 ns |
| fast | ff, 1.32 V | 0.782 ns | 0.862 ns |
| sf | sf, 1.08 V | 1.579 ns | 1.547 ns |
| fs | fs, 1.08 V | 1.506 ns | 1.501 ns |

![Access time at each corner and temperature](plots/access_corners.png)

## Power

| Parameter | Value | Condition |
|---|---|---|
| supply power, reading the default content at 125 MHz | 0.119 mW | tt, 1.2 V, 27 C |
| same | 0.152 mW | fast, 1.32 V, 125 C |
| same | 0.095 mW | slow, 1.08 V, -40 C |

The read bench reads all 64 words in the order 0, 63, 1, 62, and so on, with 20 fF on each DOUT (same run).

## Sense trip points

The sense inverter's trip point is the sense-node voltage at which its output equals its input, swept downward as in a read (trip bench, same run).

| Corner | Mission trip | Mission trip / VDD | Margin trip | Gap |
|---|---|---|---|---|
| tt | 667.8 mV | 0.557 | 438.8 mV | 229.0 mV |
| slow | 573.6 mV | 0.531 | 412.1 mV | 161.6 mV |
| fast | 768.5 mV | 0.582 | 434.0 mV | 334.5 mV |
| sf | 650.2 mV | 0.602 | 425.8 mV | 224.3 mV |
| fs | 557.1 mV | 0.516 | 375.4 mV | 181.7 mV |

![Sense output against the sense node at tt in both modes](plots/trip_tt.png)

The mission trip point has a sigma of 5.64 mV over 50 fixed-seed mismatch samples at tt, untrimmed.

## Margin read

With TM_MARGIN high the sense trip point moves down by 160 mV or more, so a cell must pull its bitline further in the same time. Margin reads are slower than mission reads, most of all at low temperature:

| Corner | Margin-mode access (healthy array) |
|---|---|
| tt, -40 C | 1.390 ns |
| slow, -40 C | 2.742 ns |
| slow, 125 C | 2.198 ns |
| fast, 125 C | 0.930 ns |

To screen weak cells, run the tester at 1.08 V and 125 C. Set TM_MARGIN high while CLK is low, read every word with a CLK high time of 2.5 ns (period 8 ns) and compare it with the expected content, then set TM_MARGIN low. The 2.5 ns high time is the healthy margin access at 1.08 V and 125 C (2.20 ns at slow) plus a 0.3 ns guard band. A cell that misses the 3.0 ns access time in mission mode needs about 3.5 ns in margin mode, so it reads wrong and the part is rejected. At the normal 4 ns high phase the same cell would pass.

| Check | Result | Run |
|---|---|---|
| healthy array, all 64 words, margin read at 2.5 ns high time | 0 wrong words at every corner | `signoff run signoff/serom.toml` in `bash .ci/run`, commit 8c7768e (1.08 V, 125 C) |
| word 63, bit 1 cell with a 1.3 um channel, mission access | 3.18 ns | standalone access run, slow, 125 C |
| same cell, margin access | 3.76 ns | same run |
| same cell, margin read at 2.5 ns high time | 1 wrong word at tt, slow, sf and fs, none at fast | weak-cell fault in the same CI run |
| same cell, access in the signoff fault run | 3.180 ns | weak-cell fault in the same CI run, slow, 125 C |

## Self-test

Raise BIST_START while CLK is high. The self-test then takes over the address pins and the enable, reads the 64 words in address order on the following cycles and compacts them in a 16-bit MISR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xFFFF, DOUT[b] added into bit 4b). BIST_DONE rises 65 falling edges after the start, with BIST_PASS high when BIST_SIG equals the value that the content generator computed (0xCA15 for the default content). Both hold until BIST_START falls. The EN pin may stay low during the run. Change BIST_START only while CLK is high, because the address multiplexer must not switch while the input latches are open.

| Corner | signature_ok | BIST_SIG |
|---|---|---|
| tt, slow, fast, sf, fs | 1 | 0xCA15 |

## Plots

The plots are written by `make plots` (doc/plots/make_plots.py, which needs matplotlib). The access plot reads the values of the last `signoff run`.

## Area

The array is not drawn yet, so no area is reported.
