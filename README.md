# serom

serom is a 64-word by 4-bit mask ROM read path on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). It is a clocked dynamic NOR ROM. While CLK is low the bitlines and the column-tree outputs are precharged and every wordline is held low. The rising edge closes the address latches and fires one wordline, and a cell transistor at a crossing (a stored 1) pulls its bitline down. A two-level NMOS pass tree carries the selected bitline to a regenerating sense inverter, and an output latch holds DOUT from the falling edge. A margin-read test mode (TM_MARGIN) lowers the sense trip point so that a tester can screen weak cells, and a SystemVerilog self-test reads every word into a 16-bit MISR and compares it with the signature that the content generator computed.

```
 CLK, A[5:0], EN ──┐
 BIST_A, BIST_SEL ─┤
                   ▼
            ┌────────────┐ PCLK, WLEN, LCLK   ┌────────────────┐  ┌──────────────────┐
            │ rom_input  │───────────────────►│ rom_rowdec     │  │ rom_wlcolumn  [D]│ WL[15:0]
            │ latches,   │ AT/AB[5:0]         │ predecoders,   ├─►│ 16 wordline      ├─────────┐
            │ clock gate │───────────────────►│ tree selects   │  │ drivers          │         │
            └────────────┘                    └───────┬────────┘  └──────────────────┘         ▼
                                                      │ S0,S1  ┌────────────────────────────────────┐
                                             PCLK ────┼───────►│ rom_array  16 x 16 cells,       [D]│
                                                      │        │ precharge PMOS                     │
                                                      │        ├────────────────────────────────────┤
                                                      │        │ rom_keeper row, one a bitline   [D]│
                                                      │        └─────────────────┬──────────────────┘
                                                      │                          │ BL[15:0]
                                                      │        ┌─────────────────▼──────────────────┐
                                                      └───────►│ rom_slice x 4                   [D]│
                                          TM_MARGIN, LCLK ────►│ column tree, sense inverter, latch ├──► DOUT[3:0]
                                                               └────────────────────────────────────┘
 [D] drawn in Magic, simulated from its extraction; the other blocks are schematics with estimated wires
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

The figures below come from `signoff run signoff/serom.toml` and `signoff run signoff/serom_array.toml` on commit d160088. The leaf cells are simulated from their schematics with estimated wire loads outside the array, and the array, the drawn core, from its Magic extraction (capacitance only). The model_agreement row compares the read-path model with the transistors, and every other transistor row comes from the simulated circuit. The sign-off labels each row "on the schematic" because the leaf cells above the array have no layout yet, while the array itself is simulated from its extraction.

<!-- results rows: written by doc/results.py from build/signoff/serom/spec -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock rise to DOUT, mission mode, worst word and bit, on the extracted array, from transistors | at most 3 | 1.9335 | ns | slow temp=-40 | 0.7726 | 1.9335 | met on the schematic |
| words of the content read wrong at 125 MHz in mission mode, typical corner alone, from transistors | at most 0 | 0 | words | tt | 0 | 0 | met on the schematic |
| words of the content read wrong at 125 MHz in mission mode, every corner, from transistors | at most 0 | 0 | words | tt | 0 | 0 | met on the schematic |
| droop of a precharged bitline after 10 ns of evaluation with the keeper, from transistors | at most 100 | 4.714 | mV | fast | 4.714 | 4.714 | met on the schematic |
| sense inverter trip point in mission mode as a fraction of VDD, from the schematic | at least 0.45, at most 0.65 | 0.602 | VDD | sf | 0.51581 | 0.602 | met on the schematic |
| mission trip point minus margin trip point at the same corner, from the schematic | at least 60 | 161.58 | mV | slow | 161.58 | 334.47 | met on the schematic |
| sigma of the mission trip point, untrimmed, fixed-seed mismatch on the schematic | at most 10 | 5.6405 | mV | tt, sigma of 50 samples | 5.6405 | 5.6405 | met on the schematic |
| supply power reading the content pattern at 125 MHz, from transistors | at most 0.3 | 0.11968 | mW | tt | 0.11968 | 0.11968 | met on the schematic |
| the self-test MISR signature equals the generator's expected value, from transistors with the logic | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| model access time against the transistors' at the same corner | at most 10 | 1.1728 | % | slow | 0.173 | 1.1728 | met on the schematic |
| failed checks of the self-checking logic bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs still unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 0.1086 | ns | tt | 0.1086 | 0.1086 | met |
| worst hold slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 | 0.1887 | ns | tt | 0.1887 | 0.1887 | met |
| violations left after detailed routing of the logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| clock rise to DOUT on the extracted array at slow | at most 2 | 1.9335 | ns | slow temp=-40 | 1.903 | 1.9335 | met on the schematic (stretch) |
| the same droop with the keeper removed | at most 100 | 39.924 | mV | fast | 39.924 | 39.924 | met on the schematic (stretch) |
| wrong DOUT samples in the access bench (setup case, address changed 0.1 ns after the rise, margin reads) | at most 0 | 0 | samples | tt temp=-40 | 0 | 0 | met on the schematic |
| words read wrong in the held DOUT of a margin read with a 1.9 ns CLK high time, each word after a 1 and a 0 on every bit, at 1.08 V and 125 C | at most 0 | 0 | words | tt temp=125 vdd=1.08 | 0 | 0 | met on the schematic |
| words read wrong in the held DOUT of a short margin read of word 63 after a 0 and after an F, 1.9 ns CLK high time, at 1.08 V and 125 C | at most 0 | 0 | words | tt temp=125 vdd=1.08 | 0 | 0 | met on the schematic |
| clock rise to DOUT under fixed-seed mismatch, every sample, at slow | at most 3 | 2.0109 | ns | slow temp=-40 sample 9 | 1.8942 | 2.0109 | met on the schematic |
| wrong DOUT samples in the access bench under fixed-seed mismatch, every sample, at slow | at most 0 | 0 | samples | slow temp=-40 sample 1 | 0 | 0 | met on the schematic |
| mission trip minus margin trip under fixed-seed mismatch, every sample, from the schematic | at least 60 | 145.79 | mV | slow sample 26 | 145.79 | 198.45 | met on the schematic |
| wrong DOUT samples after a self-test run is aborted while CLK is high, and in the self-test reads before it, from transistors with the logic | at most 0 | 0 | samples | tt | 0 | 0 | met on the schematic |
| self-test outputs (BIST_SEL, BIST_A, BIST_DONE, BIST_PASS) not low after the abort, from transistors with the logic | at most 0 | 0 | samples | tt | 0 | 0 | met on the schematic |
| wrong DOUT samples of the aborted self-test case under fixed-seed mismatch, every sample, at slow | at most 0 | 0 | samples | slow temp=-40 sample 1 | 0 | 0 | met on the schematic |
| self-test outputs not low after the abort under fixed-seed mismatch, every sample, at slow | at most 0 | 0 | samples | slow temp=-40 sample 1 | 0 | 0 | met on the schematic |

From `signoff run signoff/serom.toml` on commit d160088, leaf cells from their schematics and the array from its extraction.
<!-- end results rows -->

Access at each corner and temperature end, mission mode:

<!-- results access: written by doc/results.py from build/signoff/serom/spec/values.csv -->
| Corner | -40 C | 125 C |
|---|---|---|
| tt | 1.157 ns | 1.212 ns |
| slow | 1.934 ns | 1.903 ns |
| fast | 0.773 ns | 0.851 ns |
| sf | 1.559 ns | 1.525 ns |
| fs | 1.476 ns | 1.470 ns |

From `signoff run signoff/serom.toml` on commit d160088, leaf cells from their schematics and the array from its extraction.
<!-- end results access -->

The drawn array (signoff/serom_array.toml, SIGNOFF PASS on commit d160088) is DRC clean in the kit's KLayout deck, matches its schematic in LVS (159 devices, 35 ports), holds the droop_array row with 4.68 mV at fast, and covers 191.93 um2 (15.03 by 12.77 um). A grounded Metal2 shield runs between every two bitlines, so a held bitline no longer follows its falling neighbours. The droop without the keeper at fast fell from 320.2 mV (`signoff run signoff/serom.toml` on commit a923cab, before the shields) to 39.9 mV (the same run on d160088) and meets its stretch row, while the worst access at slow, -40 C rose from 1.843 to 1.934 ns in the same two runs. The project's own rule script (`make rules`, run by `make test` in the CI run on commit f220021) finds no LU.b or wide-line spacing violation on the drawn array.

![rom_array layout](doc/plots/rom_array_layout.png)

The read-path model (model/) builds the access time from block simulations at each corner and agrees with the transistors within 0.17% (sf) to 1.17% (slow) in the model_agreement row of the run on d160088. Its figures are labelled as the model's in the datasheet, which also gives its trip sigma, noise estimate and failure rate against the clock, and the margin screen that it sets. The other rows above come from transistors, except the logic and flow rows. The logic rows come from the Icarus bench around the behavioural macro model (rtl/serom_macro.sv) and the reset test, and the flow rows from serom_bist through the stock OpenROAD flow (flow/run_flow.py).

The fault stage of each configuration plants these faults in a copy of the project, and each must be caught. `bash .ci/run` on commit f220021 caught all five, and both configurations ended SIGNOFF PASS:

| Fault | Slip | Caught by |
|---|---|---|
| margin_reset_gate | the gate of rom_sense's margin reset device on VSS | trip_margin row |
| margin_follower_length | rom_sense's margin follower drawn with a 2 um channel instead of 10 um | the model at slow, 125 C puts the 1.9 ns margin read high time outside its screen window (`make model_screen`) |
| misr_low_bits | DOUT added into MISR bits 3 to 0 instead of 0, 4, 8 and 12 | logic_bench row (a dead 5, A, 5, A row cancels) |
| contact_gate_space | contacts 0.11 um from the gate in the layout writer | DRC of signoff/serom_array.toml |
| weak_cell_margin | the cell of word 63, bit 1 drawn with a 2.00 um channel | margin_short row |

signoff/pending is empty: every row of the specification is built and met.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (see `signoff help`). It judges every row of the specification at each corner from the benches in benches/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the tree

| Folder | Contents |
|---|---|
| content/ | default content, a characterisation pattern |
| rom/ | the content generator and its committed outputs (array netlist, Magic script of the array, expected signature) |
| xschem/ | leaf cells as xschem schematics |
| spice/ | blocks above the leaves (rom_input, rom_rowdec, serom_datapath, serom_core) |
| rtl/ | serom_bist, the self-test, and serom_macro, a behavioural model of the macro for integrators |
| model/ | the read-path model: its equations, the bench that runs its block decks, and the margin screen check |
| flow/ | the OpenROAD flow configuration, constraints and script of serom_bist |
| benches/ | ngspice testbenches (access, read, margin, margin_short, droop, trip, bist, bist_abort, array), the writer of the read and margin benches, and the crossings configuration |
| layout/ | the script that measures LU.b and the wide-line spacing on the drawn array |
| signoff/ | serom.toml and serom_array.toml, the locked limits of each, and pending |
| tests/ | pytest tests, the logic bench and reset test in tests/logic/, own inputs and bench stand-ins in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots and the writer of the results tables |

Besides `make test`, `make logic`, `make flow` and `make model_screen` run the logic bench, the flow and the model's margin screen check alone, `make setup_sweep` sweeps the address and EN setup (recorded in doc/notes/setup_sweep.md), `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (recorded in doc/notes/crossings.md), `make layout_png` draws the layout picture, and `make plots` redraws the datasheet plots after a sign-off run. `python3 doc/results.py --label "..."` rewrites the results tables of this file and the datasheet from the last run.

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
