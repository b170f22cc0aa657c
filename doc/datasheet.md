# serom datasheet

serom is a 64-word by 4-bit clocked dynamic NOR mask ROM read path for IHP SG13G2, built from sg13_lv devices. It runs from 1.08 to 1.32 V and from -40 to 125 C. You apply an address while CLK is low, and the word appears on DOUT during the high phase. DOUT holds from the falling edge until the next rising edge.

Unless a table says otherwise, the figures come from `bash .ci/run` on commit 834dd31, which ran `signoff run` on signoff/serom.toml, serom_array.toml, serom_control.toml, serom_slice.toml and serom_wordline.toml. Transistor figures simulate every block of the read path, the cell array, the keeper row, the four bit slices, the wordline driver column and the control block, from their Magic extractions (capacitance only). The blocks are not yet assembled into one macro, so the wires between them are not extracted, and the one estimate left is 3 fF on the PCLK route from the control block to the array. The trip points come from the schematic of the sense inverter, and the slice's own trip row from its extraction. Figures from the read-path model are marked as such.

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
| access time, CLK rise to DOUT (50%), mission mode | 1.401 ns max | slow, 1.08 V, -40 C |
| access time under fixed-seed mismatch | 1.486 ns max | slow, 1.08 V, -40 C, worst of 10 samples (1.448 ns at 125 C) |
| address setup to CLK rise, A[5:2] and A[1:0] | 0.6 ns | tested with the CLK edge of the hold row at every corner and both temperatures, and under mismatch at slow; the sweep reads every word from 0.35 ns, and from 0.6 ns the access no longer depends on it |
| EN setup to CLK rise | 0.6 ns | tested with the CLK edge of the hold row, in both directions (the sweep below passes from 0.4 ns) |
| address and EN hold after CLK rise | 0.1 ns | tested with CLK from a 100 ps source edge through 200 ohm, at every corner and both temperatures, and under mismatch at slow. A slower CLK rise closes the input latches later, and with it a 0.1 ns hold reads wrong words, so drive CLK with a sharp edge or hold A and EN longer |
| DOUT valid | from the access time until 0.2 ns before the next rise, at least | tested |
| CLK to WLEN | 0.341 ns max | slow, 1.08 V, -40 C, drawn control block (limit 0.35 ns, the project's own) |
| WLEN to the wordline at 50%, slowest row into the drawn array | 0.188 ns max | slow, 1.08 V, -40 C, WLEN from the control block's driver, extracted column and array (limit 0.19 ns, the project's own) |
| CLK low time | 1.8 ns min | tested before one rise at every corner and both temperatures, and under mismatch at slow; the sweep reads every word from 1.6 ns at slow |
| clock period, 50% duty | 4 ns min (250 MHz) | slow, 1.08 V, -40 C, every word read (read_4ns row); `make max_clock` on commit 4d7e696 read every word down to 3.5 ns at slow, -40 C and fast, 125 C, but 3.5 ns at 50% duty gives a low phase below 1.8 ns |

Access time at each corner:

<!-- results access: written by doc/results.py from build/signoff/serom/spec/values.csv -->
| Corner | -40 C | 125 C |
|---|---|---|
| tt | 0.844 ns | 0.884 ns |
| slow | 1.401 ns | 1.383 ns |
| fast | 0.563 ns | 0.620 ns |
| sf | 1.129 ns | 1.108 ns |
| fs | 1.082 ns | 1.077 ns |

From `bash .ci/run` on commit 834dd31, which ran `signoff run signoff/serom.toml` with every block of the read path from its extraction.
<!-- end results access -->

![Access time at each corner and temperature](plots/access_corners.png)

The wordline row is the project's own, because the specification names no row for the wordline column alone. Its 0.19 ns is the access budget's line from WLEN to the wordline at 50% at slow. The wordline bench drives WLEN through the control block's own driver, three NAND2x4 gates in parallel, and fires each of the sixteen rows of the drawn column into the drawn array once: WLEN to the wordline at 50% takes 0.073 ns (fast, -40 C) to 0.188 ns (slow, -40 C), and the 10% to 90% rise of the slowest row 0.049 ns (fast, -40 C) to 0.102 ns (slow, 125 C) (`signoff run signoff/serom_wordline.toml` in `bash .ci/run` on commit 834dd31). The control row CLK to WLEN is measured on benches/control.sp, which reads words 0, 63, 0 and 63 through the whole core and takes the slowest of three rises: 0.153 ns (fast, -40 C) to 0.341 ns (slow, -40 C) (signoff/serom_control.toml, same run).

The access bench reads 15 words per run. It applies one address exactly at the setup time, moves A[1:0] at the setup time, changes every other address 0.1 ns after the rise, drops EN at the setup time before one rise and raises it 0.1 ns after it, checks that DOUT holds through two idle cycles, and holds CLK high after rise 2 so that the low phase before rise 3 lasts exactly the minimum low time. It checks DOUT at every falling edge and 0.2 ns before the next rise. No run had a wrong sample, at any corner, temperature end or mismatch sample.

`make setup_sweep`, `make en_setup_sweep` and `make low_sweep` run the same bench with the address setup, the EN setup and the low time before rise 3 stepped, at slow, 1.08 V, both temperature ends (outside CI, on commit 4d7e696). Every address setup from 0.35 ns reads every word, but below 0.6 ns the word applied at the setup time is the slowest read (1.436 ns at 0.5 ns, -40 C), because WLEN fires from the clock edge and the new row's predecode lines are still moving. From 0.6 ns access does not depend on the setup. Every EN setup from 0.4 ns holds DOUT through the idle cycle, and at 0.3 ns the enable latch still takes an EN that fell. Every low time from 1.6 ns reads rise 3's word, and at 1.5 ns precharge and the new address both have about 0.25 ns before the rise at -40 C and the old word is read. The 0.6, 0.6 and 1.8 ns in the table keep 0.25, 0.2 and 0.2 ns of margin at slow (doc/notes/setup_sweep.md).

## Power

| Parameter | Value | Condition |
|---|---|---|
| supply power, reading the default content at 125 MHz | 0.182 mW | tt, 1.2 V, 27 C |
| same | 0.238 mW | fast, 1.32 V, 125 C |
| same | 0.144 mW | slow, 1.08 V, -40 C |

The read bench reads all 64 words in the order 0, 63, 1, 62, and so on, with 20 fF on each DOUT. Every corner read every word right. The power rose from 0.127 mW at tt (commit 7240acf) when the control block was drawn: its clock buffer, WLEN, LATN and LAT drivers are four-times gates or three gates in parallel, and its extraction adds 264 fF of wiring on the clock and address nets, about 28 fF of it on each of LATN and LAT. The share of each block is not measured yet.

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

The mission trip point has a sigma of 5.64 mV over 50 fixed-seed mismatch samples at tt, untrimmed. The model's 20 seeded runs of the sense inverter give 5.50 to 6.08 mV for the mission trip and 5.63 to 6.78 mV for the margin trip over the five corners (see the read-path model below). Under the same mismatch the gap between the two modes is at least 145.8 mV at slow and 166.5 mV at fs (50 samples each).

## Read-path model

The read-path model in model/ builds the access time of the worst-case read (word 63 after word 0) from small block simulations at one corner: the clock path and decoder, bitlines of 1, 8 and 16 cells, the column tree with its select lines, the sense inverter and latch, seeded trip runs and a .noise run. The `model` bench of signoff/serom.toml runs it at every corner and reads the same word on the whole core's transistors, and the model_agreement row holds the two within 10%. doc/notes/model.md gives its equations and blocks.

| Corner | Model access | Transistor access | Error | Model access, margin mode |
|---|---|---|---|---|
| tt | 0.858 ns | 0.854 ns | 0.40% | 1.029 ns |
| slow | 1.399 ns | 1.400 ns | 0.07% | 2.269 ns |
| fast | 0.630 ns | 0.621 ns | 1.52% | 0.692 ns |
| sf | 1.126 ns | 1.109 ns | 1.51% | 1.301 ns |
| fs | 1.079 ns | 1.083 ns | 0.34% | 1.457 ns |

The budget of the worst bit (bit 1, column 7 with 16 cells) at slow, from the model:

| Stage | Time |
|---|---|
| CLK pin to WLEN | 0.342 ns |
| WLEN to the wordline at 50% | 0.166 ns |
| wordline to the sense node at the trip point, of which the column tree takes 0.312 ns | 0.473 ns |
| sense inverter | 0.145 ns |
| latch and DOUT driver into 20 fF | 0.273 ns |
| total | 1.399 ns |

At slow a cell sinks 60.4 uA, and a bitline carries 8.68 fF plus 0.287 fF for each cell on it, so it slews at 6.73, 5.50 and 4.54 V/ns with 1, 8 and 16 cells.

| Corner | Trip sigma, mission | Trip sigma, margin | Noise, mission (estimate) | Noise, margin (estimate) |
|---|---|---|---|---|
| tt | 5.57 mV | 5.97 mV | 0.93 mV | 1.88 mV |
| slow | 6.08 mV | 5.79 mV | 1.23 mV | 1.84 mV |
| fast | 5.94 mV | 6.98 mV | 0.89 mV | 2.11 mV |
| sf | 5.67 mV | 6.32 mV | 0.98 mV | 2.17 mV |
| fs | 5.50 mV | 5.63 mV | 0.93 mV | 1.82 mV |

The trip sigma comes from 20 fixed-seed mismatch runs of the sense inverter in the model bench, untrimmed. The noise figures are estimates: ngspice has no periodic noise analysis and its devices are silent in a transient, so the model integrates the input-referred noise of the sense inverter, held at its trip point, from 1 kHz up to the inverse of twice its delay.

The model turns the trip mismatch and the noise into a spread of the time at which the sense node crosses its trip point, and from it predicts how often a stored 1 reaches the output latch after the latch has closed, or a stored 0 read after a 1 finds its bitline still below the trip point.

| Corner | Shortest period for 10^-9 failures per read, mission | Same, margin mode | Shortest CLK high time at 8 ns, mission | Same, margin mode |
|---|---|---|---|---|
| tt | 1.20 ns | 1.50 ns | 0.58 ns | 0.75 ns |
| slow | 1.97 ns | 3.67 ns | 0.97 ns | 1.84 ns |
| fast | 0.87 ns | 0.99 ns | 0.43 ns | 0.49 ns |
| sf | 1.60 ns | 1.94 ns | 0.80 ns | 0.97 ns |
| fs | 1.49 ns | 2.21 ns | 0.73 ns | 1.10 ns |

![Read failure rate against the clock period, model](plots/failure_rate.png)

The 8 ns period of 125 MHz lies far beyond every one of these limits. Note that the spread of these curves holds only the trip mismatch and the noise. The margin screen below adds the threshold mismatch of the cell and its two passes, while mismatch of the decoder is not in the model, and the access bench's fixed-seed mismatch run at slow spreads the access from 1.374 to 1.486 ns. The model's shortest periods also leave out the low phase, which must hold the precharge and the opening of the input latches (1.8 ns minimum at slow): the read bench at slow, -40 C read every word at 3.5 ns, the shortest step run, but not with a 1.5 ns low phase in the access bench. Keep the datasheet's timing, not these limits, as the operating condition.

## Bitline droop

A precharged bitline that reads a 0 beside fifteen off cells falls by 4.88 mV in 10 ns of evaluation at fast, 1.32 V, 125 C with its keeper (limit 100 mV), and the drawn array with sixteen drawn keepers alone gives 4.69 mV. Without the keeper it falls by 66.1 mV, which meets the 100 mV of the stretch row. The precharge clock couples the bitline 19.4 mV above VDD at the rise, and droop is measured from the precharged level before the rise.

The droop bench reads the lone 0 of column 9 while columns 8 and 10 fall. A grounded Metal2 shield runs between every two bitlines in the array, so a falling neighbour couples only 0.1 to 0.3 fF into a held bitline there, and its dip on the drawn array is 16.8 mV. In the bit slice the four bitlines enter side by side at 0.62 um spacing with no shield between them. The slice's extraction couples neighbouring bitlines by 0.087 fF along that entry and BL1 to BL2 by 0.108 fF in all, with the level-1 contacts that face each other, so column 9 sees 0.194 fF. The droop without the keeper rose from 39.9 mV with the slice's schematic to 66.1 mV with its extraction. The keeper holds the bitline against it.

## Margin read

With TM_MARGIN high the sense trip point moves down by 160 mV or more, so a cell must pull its bitline further before DOUT shows its 1. A weak cell then fails a short read that a healthy part passes.

To screen weak cells:
1. Run the tester at 1.08 V and 125 C.
2. Set TM_MARGIN high while CLK is low.
3. Read every word with a CLK high time of 1.9 ns and a period of 8 ns.
4. Strobe the held DOUT between 1.0 ns after the CLK fall and 0.2 ns before the next rise, and compare it with the expected content.
5. Set TM_MARGIN low. Reject the part if any word reads wrong.

The high time comes from the read-path model at the tester's condition, 1.08 V and 125 C, on the drawn slices (`make model_screen_corners` on commit 7240acf). The model spreads a healthy read with the sense trip's mismatch and noise and with the threshold mismatch of the cell (19.7 mV sigma) and of its two tree passes (15.3 mV each), which gives a timing sigma of 31.9 ps at slow. It takes as weak the cell whose threshold is just high enough to miss the 3.0 ns access limit in mission mode at its worst temperature, which is -40 C at every process. A healthy cell fails a margin read at most once in 10^9 from the lower bound of the window below, and the weak cell still fails at least 1 - 10^-9 of its margin reads up to the upper bound.

| Process at 1.08 V, 125 C | Healthy limit | Weak cell | Weak limit |
|---|---|---|---|
| slow | 1.876 ns | 257 mV high | 2.311 ns |
| sf | 1.497 ns | 307 mV high | 2.064 ns |
| fs | 1.337 ns | 382 mV high | 2.014 ns |

1.9 ns lies inside every window of the model, 24 ps above the healthy limit at slow and 114 ps below the weak limit at fs, and the model gives a healthy cell a 7e-12 chance of failing it at slow. The transistors put the healthy limit a little higher. A fixed-seed mismatch run of the short margin read at slow, 1.08 V, 125 C (100 samples, `make margin_mismatch` on commit 7240acf) read every word right at 1.9 ns, and failed in 32 samples at 1.75 ns and in 97 at 1.70 ns. A normal fit to those shares gives the slowest read (word 63, bit 1, after word 0) a 50% point of 1.727 ns and a sigma of 31.6 ps, so a healthy limit of 1.916 ns, and a healthy cell fails its first read at 1.9 ns with a chance of about 2e-8. That misses the aim of 10^-9 and is listed as open. A high time of 1.95 ns would sit inside both limits at every process (above 1.916 ns and below the 2.014 ns weak limit at fs), but the margin decks and the rows have not been run at it. The result does not depend on the order in which you read the words, because the sense inverter's margin state is reset in every precharge phase.

The windows above and the mismatch fit were computed on commit 7240acf, with WLEN ten gates after CLK. With the wordline fired from the clock edge every read, margin reads too, is about 0.45 ns faster. The model at slow, 1.08 V, 125 C puts the window at 1.398 to 2.050 ns (`make model_screen` on commit 834dd31), so 1.9 ns still lies inside it there, 0.50 ns above the healthy limit and 0.15 ns below the weak limit, but it is no longer centred: a margin follower drawn 2 um long in place of 10 um moves the window to 1.704 to 2.433 ns and is no longer rejected at 1.9 ns (the fault margin_follower_length, a listed miss in `bash .ci/run` on commit 834dd31). The margin decks still read every healthy word at 1.9 ns at every corner. The high time is to be set again from the new windows at slow, sf and fs and from a new mismatch fit, and stands open in signoff/pending.

| Check | Result |
|---|---|
| healthy array, each of the 64 words read after a 1 and after a 0 on every bit (166 reads) | no wrong word at any corner |
| healthy array, word 63 after word 0, after word 62 and after word 0 again | no wrong word at any corner |
| same short read under fixed-seed mismatch, 10 samples, slow | no wrong word in any sample (`signoff sim`, outside CI) |
| cell of word 63, bit 1 with a 2.00 um channel, mission access at slow, 125 C | DOUT never rises within the high phase, so the read misses 3.0 ns (`signoff sim`, outside CI) |
| same cell, short margin read | all three reads of word 63 wrong at every corner |
| cell of word 63, bit 1 with a 1.30 um channel, mission access at slow, 125 C | 3.224 ns, misses 3.0 ns (`signoff sim`, outside CI) |
| same cell, short margin read | all three reads of word 63 wrong at every corner (`signoff sim`, outside CI) |

The weak-cell runs and the high-time bracket ran on copies of commit d160088 with the weak cell drawn in or the margin deck written with another high time.

Margin reads are slower than mission reads, most of all at low temperature (margin-mode access 2.551 ns at slow, -40 C against 1.712 ns at 125 C in the access bench), so do not run the margin screen cold.

## Self-test

Raise BIST_START while CLK is high. The self-test then takes over the address pins and the enable, reads the 64 words in address order on the following cycles and compacts them in a 16-bit MISR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xFFFF, DOUT[b] added into bit 4b). BIST_DONE rises 65 falling edges after the start, with BIST_PASS high when BIST_SIG equals the value that the content generator computed (0xCA15 for the default content). Both hold until BIST_START falls. The EN pin may stay low during the run. Change BIST_START only while CLK is high, because the address multiplexer must not switch while the input latches are open.

| Corner | signature_ok | BIST_SIG |
|---|---|---|
| tt, slow, fast, sf, fs | 1 | 0xCA15 |

After power-up, hold BIST_START low for one falling edge of CLK to clear the self-test. The reset test in Icarus starts every flop unknown and finds no unknown output after that edge.

| Check | Result |
|---|---|
| whole circuit, logic in ngspice's d_cosim, one self-test with EN held low | signature_ok 1 and BIST_SIG 0xCA15 at every corner |
| whole circuit, BIST_START dropped 1.0 ns after a rise in mid-run, then four mission reads of F after 0 from the A pins | no wrong DOUT sample and every self-test output low after the abort, at every corner and in 5 fixed-seed mismatch samples at each temperature end at slow |
| logic bench around the behavioural macro model, default content and an own content with a row of 5, A, 5, A | 0 failed checks (healthy run, each of the 256 stored bits inverted, the dead 5, A, 5, A row, a run dropped after 20 words and restarted, the effective enable at every rise with BIST_SEL high, results held and cleared) |
| reset test | 0 outputs unknown |
| serom_bist through the stock OpenROAD flow, slow and fast corners with a 5% derate, routed | setup slack 0.109 ns, hold slack 0.189 ns, 0 routing violations |

The flow times BIST_START against a change between 0.5 and 3.0 ns after the CLK rise, and DOUT as valid 3.0 ns after the rise. The worst setup path runs from DOUT through the signature compare into BIST_PASS, so keep the CLK high time at 4 ns during a self-test.

## Behavioural model for integrators

rtl/serom_macro.sv models the whole macro with the pins above, with serom_bist inside it unchanged. It latches the address and the effective enable (EN OR BIST_SEL) at the CLK rise, shows DOUT unknown from an enabled rise until the access time and then the stored word, and holds DOUT through idle cycles. Its parameters are the content file (CONTENT_FILE, default content/serom.hex, or the plusarg +serom_content=FILE) and the access time (ACCESS_NS, default 1.934 ns, the worst extracted access before the wordline was fired from the clock edge, which the 1.401 ns now measured leaves on the safe side). TM_MARGIN does not change its logic values. The logic bench reads all 64 words through the A pins in both states of TM_MARGIN and compares them with the content file.

## Stability and start-up

serom contains no linear feedback amplifier and no self-biased block. The sense inverter's feedback PMOS and the latches are digital regenerative loops that settle to a rail in every cycle, and every bias comes from VDD, VSS or a clock, so no stability or start-up analysis applies. After power-up DOUT is unknown until the first enabled read.


## Area

Every block of the read path is drawn, each by a short Magic script, and each is DRC clean in the kit's KLayout deck and matches its schematic in LVS. The figures come from `signoff run` of signoff/serom_array.toml, serom_control.toml, serom_slice.toml and serom_wordline.toml in `bash .ci/run` on commit 834dd31.

| Block | Drawn size | Area | Devices in LVS |
|---|---|---|---|
| rom_array, cells and precharge row | 15.03 by 12.77 um | 191.93 um2 | 159 |
| rom_keeper, one a bitline | 0.82 by 4.42 um (sixteen abut to 13.12 by 4.42 um) | 58.0 um2 for the row | 1 each |
| rom_slice, one output bit | 3.28 by 35.42 um | 116.18 um2, 464.7 um2 for four | 30 each |
| rom_wlcolumn, sixteen wordline drivers | 22.89 by 11.81 um | 270.33 um2 | 128 |
| rom_control, clock, latches, predecoders, tree selects | 23.93 by 30.16 um | 721.73 um2 | 260 |
| sum of the blocks | | 1706 um2 | |

The keeper's N-well reaches 0.10 um past its left edge and merges with its neighbour's, so the sign-off reports the drawn extent of one keeper (4.07 um2) while the cells abut on the 0.82 um column pitch. Columns sit on a 0.82 um pitch, which holds a bitline, a grounded shield and two 0.21 um spaces, and rows on 0.57 um. A slice holds the four bitlines of one output bit, so four slices abut under the keeper row with every bitline at its column's x. The slice is taller than its 25 um estimate, because the 2 by 10 um margin follower stands upright, the output driver and the margin switch are 3 um wide, and a 3.28 um row holds only three gates. The control block holds 260 devices in eight rows of gates on a common height, with 264 fF of extracted wiring, and is the largest block (doc/notes/control.md). The blocks are not assembled yet, so the sum of their areas is given in place of a macro area.

![rom_array layout](plots/rom_array_layout.png)

![rom_wlcolumn layout](plots/rom_wlcolumn_layout.png)

![rom_keeper layout](plots/rom_keeper_layout.png) ![rom_slice layout](plots/rom_slice_layout.png)

![rom_control layout](plots/rom_control_layout.png)

## Plots

The plots are written by `make plots` (doc/plots/make_plots.py, which needs matplotlib) and `make layout_png`. The access plot reads the values of the last `signoff run`, and the failure-rate plot reads the model runs at tt, slow and fast, here from the model bench of `bash .ci/run` on commit 834dd31, as is the access plot. The trip plot runs its own DC sweep of the schematic at tt.
