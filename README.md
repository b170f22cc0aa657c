# serom

serom is a 64-word by 4-bit mask ROM read path on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). It is a clocked dynamic NOR ROM. While CLK is low the bitlines and the column-tree outputs are precharged and every wordline is held low. The rising edge closes the address latches and fires one wordline, and a cell transistor at a crossing (a stored 1) pulls its bitline down. A two-level NMOS pass tree carries the selected bitline to a regenerating sense inverter, and an output latch holds DOUT from the falling edge. A margin-read test mode (TM_MARGIN) lowers the sense trip point so that a tester can screen weak cells, and a SystemVerilog self-test reads every word into a 16-bit MISR and compares it with the signature that the content generator computed.

```
 CLK, A[5:0], EN ──┐
 BIST_A, BIST_SEL ─┤
                   ▼
            ┌──────────────────────┐ PA[3:0], PB[3:0], WLEN ┌──────────────────┐
            │ rom_control       [D]│───────────────────────►│ rom_wlcolumn  [D]│ WL[15:0]
            │ input latches, clock │                        │ 16 wordline      ├─────────┐
            │ gate, WLEN, PCLK,    │                        │ drivers          │         │
            │ LCLK, predecoders,   │                        └──────────────────┘         ▼
            │ tree selects         │                 ┌────────────────────────────────────┐
            └──┬──────────┬────────┘  PCLK ─────────►│ rom_array  16 x 16 cells,       [D]│
               │          │                          │ precharge PMOS                     │
               │          │                          ├────────────────────────────────────┤
               │          │                          │ rom_keeper row, one a bitline   [D]│
               │          │                          └─────────────────┬──────────────────┘
               │          │                                            │ BL[15:0]
               │          │ S0, S0B, S1, S1B         ┌─────────────────▼──────────────────┐
               │          └─────────────────────────►│ rom_slice x 4                   [D]│
               │ PCLK, LCLK                          │ column tree, sense inverter, latch ├──► DOUT[3:0]
               └────────────────────────────────────►│                                    │
                                       TM_MARGIN ───►└────────────────────────────────────┘
 [D] drawn in Magic, simulated from its extraction
 serom_bist (SystemVerilog): CLK, BIST_START, DOUT ──► BIST_A, BIST_SEL, BIST_SIG, BIST_PASS, BIST_DONE
```

Bit b of word w = A[1:0] on row r = A[5:2] sits on column 4b + w, so the four candidate bitlines of an output bit are neighbours.

## Quick start

You need the tools listed below, with the IHP kit under $PDK_ROOT and the OpenROAD flow scripts under $FLOW_HOME. To read the default content at the typical corner and print the result (errors and power):

    make read_tt

To build everything and pass the tests (pytest, then `signoff run` on each configuration in signoff/):

    make test

`.ci/run` installs what the tests use and calls `make test`.

## Results

The figures below come from `bash .ci/run` on commit 834dd31, which ran `signoff run` on every configuration in signoff/. Every block of the read path is drawn, the cell array, the keeper row, the four bit slices, the wordline driver column and the control block, and every core bench simulates their Magic extractions (capacitance only). The blocks are not yet assembled into one macro, so the wires between them are not extracted (3 fF is estimated on the PCLK route). The sign-off labels a row "on the schematic" when its bench holds a cell with no drawn layout: the trip rows (the sense inverter and latch from their schematics), the self-test rows (the kit's sg13g2_buf_1 between the d_cosim logic and the core) and the model row (whose blocks use the leaf schematics). The model_agreement row compares the read-path model with the transistors, and every other transistor row comes from the simulated circuit.

<!-- results rows: written by doc/results.py from build/signoff/serom/spec -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock rise to DOUT, mission mode, worst word and bit, on the extracted array, from transistors | at most 3 | 1.4009 | ns | slow temp=-40 | 0.56337 | 1.4009 | met |
| words of the content read wrong at 125 MHz in mission mode, typical corner alone, from transistors | at most 0 | 0 | words | tt | 0 | 0 | met |
| words of the content read wrong at 125 MHz in mission mode, every corner, from transistors | at most 0 | 0 | words | tt | 0 | 0 | met |
| droop of a precharged bitline after 10 ns of evaluation with the keeper, from transistors | at most 100 | 4.879 | mV | fast | 4.879 | 4.879 | met |
| sense inverter trip point in mission mode as a fraction of VDD, from the schematic | at least 0.45, at most 0.65 | 0.60201 | VDD | sf | 0.51581 | 0.60201 | met on the schematic |
| mission trip point minus margin trip point at the same corner, from the schematic | at least 60 | 161.58 | mV | slow | 161.58 | 333.87 | met on the schematic |
| sigma of the mission trip point, untrimmed, fixed-seed mismatch on the schematic | at most 10 | 5.6389 | mV | tt, sigma of 50 samples | 5.6389 | 5.6389 | met on the schematic |
| supply power reading the content pattern at 125 MHz, from transistors | at most 0.3 | 0.18249 | mW | tt | 0.18249 | 0.18249 | met |
| the self-test MISR signature equals the generator's expected value, from transistors with the logic | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| model access time against the transistors' at the same corner | at most 10 | 1.5217 | % | fast | 0.071616 | 1.5217 | met on the schematic |
| failed checks of the self-checking logic bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs still unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 0.1086 | ns | tt | 0.1086 | 0.1086 | met |
| worst hold slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 0.1887 | ns | tt | 0.1887 | 0.1887 | met |
| violations left after detailed routing of the logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| clock rise to DOUT on the extracted array at slow | at most 2 | 1.4009 | ns | slow temp=-40 | 1.3833 | 1.4009 | met (stretch) |
| the same droop with the keeper removed | at most 100 | 66.091 | mV | fast | 66.091 | 66.091 | met (stretch) |
| wrong DOUT samples in the access bench (setup case, address changed 0.1 ns after the rise, margin reads) | at most 0 | 0 | samples | tt temp=-40 | 0 | 0 | met |
| words read wrong in the held DOUT of a margin read with a 1.9 ns CLK high time, each word after a 1 and a 0 on every bit, at 1.08 V and 125 C | at most 0 | 0 | words | tt temp=125 vdd=1.08 | 0 | 0 | met |
| words read wrong in the held DOUT of a short margin read of word 63 after a 0 and after an F, 1.9 ns CLK high time, at 1.08 V and 125 C | at most 0 | 0 | words | tt temp=125 vdd=1.08 | 0 | 0 | met |
| clock rise to DOUT under fixed-seed mismatch, every sample, at slow | at most 3 | 1.4859 | ns | slow temp=-40 sample 1 | 1.3743 | 1.4859 | met |
| wrong DOUT samples in the access bench under fixed-seed mismatch, every sample, at slow | at most 0 | 0 | samples | slow temp=-40 sample 1 | 0 | 0 | met |
| mission trip minus margin trip under fixed-seed mismatch, every sample, from the schematic | at least 60 | 145.79 | mV | slow sample 26 | 145.79 | 198.45 | met on the schematic |
| wrong DOUT samples after a self-test run is aborted while CLK is high, and in the self-test reads before it, from transistors with the logic | at most 0 | 0 | samples | tt | 0 | 0 | met on the schematic |
| self-test outputs (BIST_SEL, BIST_A, BIST_DONE, BIST_PASS) not low after the abort, from transistors with the logic | at most 0 | 0 | samples | tt | 0 | 0 | met on the schematic |
| wrong DOUT samples of the aborted self-test case under fixed-seed mismatch, every sample, at slow | at most 0 | 0 | samples | slow temp=-40 sample 1 | 0 | 0 | met on the schematic |
| self-test outputs not low after the abort under fixed-seed mismatch, every sample, at slow | at most 0 | 0 | samples | slow temp=-40 sample 1 | 0 | 0 | met on the schematic |
| words read wrong in the held DOUT of the read bench at a 4 ns period, 50% duty | at most 0 | 0 | words | slow temp=-40 | 0 | 0 | met |
| CLK rise to WLEN rise at 50% in the access bench, on the drawn control block | at most 0.35 | 0.34229 | ns | slow temp=-40 | 0.33916 | 0.34229 | met |

From `bash .ci/run` on commit 834dd31, which ran `signoff run signoff/serom.toml` with every block of the read path from its extraction.
<!-- end results rows -->

Access at each corner and temperature end, mission mode:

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

Five blocks are drawn, each by a short Magic script of the project's own, and each configuration of kind analog ended SIGNOFF PASS in the same CI run, DRC clean in the kit's KLayout deck and matched in LVS.

| Block | Configuration | Size | Devices | Row on the block alone |
|---|---|---|---|---|
| rom_array, 16 by 16 cells and precharge | serom_array.toml | 15.03 by 12.77 um, 191.93 um2 | 159 | droop_array 4.69 mV at fast (limit 100 mV), with the drawn keepers |
| rom_keeper, one a bitline, sixteen abutting under the array | serom_array.toml | 0.82 by 4.42 um | 1 | (droop_array) |
| rom_slice, column tree, sense inverter and output latch of one bit | serom_slice.toml | 3.28 by 35.42 um, 116.18 um2 | 30 | trip_slice 0.516 to 0.602 VDD (limit 0.45 to 0.65) |
| rom_wlcolumn, sixteen wordline drivers | serom_wordline.toml | 22.89 by 11.81 um, 270.33 um2 | 128 | wordline_delay, WLEN from the control block's driver to the wordline at 50%, 0.188 ns at slow, -40 C (limit 0.19 ns, the project's own) |
| rom_control, clock buffer and gate, input latches, WLEN, PCLK and LCLK drivers, predecoders, tree selects | serom_control.toml | 23.93 by 30.16 um, 721.73 um2 | 260 | clk_wlen 0.341 ns at slow, -40 C (limit 0.35 ns, the project's own) |

The keeper row and four slices abut under the array, so every bitline meets its keeper and its slice pin at its column's x (0.82 um pitch), and each wordline driver's output meets its wordline at the array's left edge on the 0.57 um row pitch. The keepers stay a block of their own, so the droop bench's second core has no keeper in its extraction: droop_no_keeper is 66.1 mV against 4.88 mV with the keepers. It was 39.9 mV before the slices were drawn, because the slice's bitline pins have no shields between them and couple a falling neighbour into the held bitline. Moving the slice's facing level-1 contacts apart took it from 69.4 mV to 66.1 mV. The project's own rule script (`make rules`, in the same CI run) finds no LU.b or wide-line spacing violation on any drawn block. A grounded Metal2 shield runs between every two bitlines in the array. The control block sits under the wordline column and left of the slices, with its pins at the x and y of theirs, but the blocks are not yet assembled into one macro.

![rom_array layout](doc/plots/rom_array_layout.png) ![rom_wlcolumn layout](doc/plots/rom_wlcolumn_layout.png) ![rom_control layout](doc/plots/rom_control_layout.png)

The read-path model (model/) builds the access time from block simulations at each corner and agrees with the transistors within 0.07% (slow) to 1.52% (fast) in the model_agreement row of the same run. Its tree block takes the drawn slice's wiring on the bitline and the sense node from the slice's extraction. Its figures are labelled as the model's in the datasheet, which also gives its trip sigma, noise estimate and failure rate against the clock, and the margin screen that it sets with the threshold mismatch of the cell and its passes. The other rows above come from transistors, except the logic and flow rows. The logic rows come from the Icarus bench around the behavioural macro model (rtl/serom_macro.sv) and the reset test, and the flow rows from serom_bist through the stock OpenROAD flow (flow/run_flow.py).

The fault stage of each configuration plants these faults in a copy of the project, and each must be caught. `bash .ci/run` on commit 834dd31 caught four of the five. margin_follower_length is a listed miss in signoff/pending, so serom.toml ends SIGNOFF OPEN: with the wordline fired from the clock edge the margin read is about 0.45 ns faster, and the 2 um follower's screen window, 1.704 to 2.433 ns at slow, 125 C, holds the 1.9 ns high time.

| Fault | Slip | Caught by |
|---|---|---|
| margin_reset_gate | the gate of rom_sense's margin reset device on VSS | trip_margin row |
| margin_follower_length | the margin follower drawn with a 2 um channel instead of 10 um, in rom_sense and in the slice layout | not caught since the wordline fires from the clock edge (a listed miss); aimed at the model at slow, 125 C putting the 1.9 ns margin read high time outside its screen window (`make model_screen`) |
| misr_low_bits | DOUT added into MISR bits 3 to 0 instead of 0, 4, 8 and 12 | logic_bench row (a dead 5, A, 5, A row cancels) |
| contact_gate_space | contacts 0.11 um from the gate in the layout writer | DRC of signoff/serom_array.toml |
| weak_cell_margin | the cell of word 63, bit 1 drawn with a 2.00 um channel | margin_short row |

signoff/pending holds six rows. access_macro of the locked serom_macro.limits.toml waits for the assembled macro. The other five are the project's own. margin_high_time: the 1.9 ns high time of the margin read is not yet shown to meet its aim of one healthy failure in 10^9 reads, and with the new wordline timing it is no longer centred in the model's screen window. serom:faults:margin_follower_length: the listed miss above, which waits for the same high time. review_D1, review_D3 and review_D5: findings of the review of the drawn slices on the margin read (the model's sense block, a transient row on the slice's own configuration, and the margin read's history effect in the datasheet). Every other row of the specification is built and met.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (see `signoff help`). It judges every row of the specification at each corner from the benches in benches/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the tree

| Folder | Contents |
|---|---|
| content/ | default content, a characterisation pattern |
| rom/ | the content generator and its committed outputs (array netlist, Magic script of the array, expected signature) |
| xschem/ | leaf cells as xschem schematics |
| spice/ | blocks above the leaves (rom_control, rom_slice, rom_wlcolumn, serom_datapath, serom_core) |
| rtl/ | serom_bist, the self-test, and serom_macro, a behavioural model of the macro for integrators |
| model/ | the read-path model: its equations, the bench that runs its block decks, and the margin screen check |
| flow/ | the OpenROAD flow configuration, constraints and script of serom_bist |
| benches/ | ngspice testbenches (access, read, read_4ns, margin, margin_short, droop, trip, bist, bist_abort, array, slice, wordline, control), the writer of the read and margin benches, and the configurations of the crossings, the maximum clock and the margin mismatch run |
| layout/ | the Magic scripts of the keeper, the bit slice, the wordline column and the control block, and the script that measures LU.b and the wide-line spacing on every drawn block |
| signoff/ | serom.toml, serom_array.toml, serom_slice.toml, serom_wordline.toml and serom_control.toml, the locked limits (serom_macro.limits.toml waits for the assembled macro), and pending |
| tests/ | pytest tests, the logic bench and reset test in tests/logic/, own inputs and bench stand-ins in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots and the writer of the results tables |

Besides `make test`, `make logic`, `make flow` and `make model_screen` run the logic bench, the flow and the model's margin screen check alone, `make setup_sweep`, `make en_setup_sweep` and `make low_sweep` sweep the address setup, the EN setup and the CLK low time (recorded in doc/notes/setup_sweep.md), `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (recorded in doc/notes/crossings.md), `make model_screen_corners` checks the screen window at slow, sf and fs, `make margin_mismatch` runs the short margin read under 100 fixed-seed mismatch samples (doc/notes/margin.md), `make max_clock` steps the read bench's period (doc/notes/max_clock.md), `make layout_png` draws the layout pictures of the drawn blocks, and `make plots` redraws the datasheet plots after a sign-off run. `python3 doc/results.py --label "..."` rewrites the results tables of this file and the datasheet from the last run.

## Tools and packages

| Tool | Use |
|---|---|
| ngspice 45 with the IHP PSP models (OSDI) | every bench |
| xschem | netlists of the leaf cells |
| Magic | draws the array from the generated script, and extracts it inside signoff |
| netgen | LVS inside signoff |
| KLayout (the klayout module of $PYTHON_EXE) | the kit's DRC inside signoff, the rule script and the layout picture |
| Icarus Verilog 13 | the self-test in ngspice's d_cosim, the logic bench and the reset test |
| OpenROAD flow scripts ($FLOW_HOME) with OpenROAD, Yosys and KLayout | the flow of serom_bist |
| Python 3 (standard library) | content generator, read bench writer, read-path model, flow and logic runners, results tables |
| pytest | generator, bench measurement, model, flow, logic runner, rule script and results tests |
| matplotlib | datasheet plots (make plots only) |
| signoff | sign-off |
| GNU make | build |
