# serom

serom is a 64-word by 4-bit mask ROM read path on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). It is a clocked dynamic NOR ROM. While CLK is low the bitlines and the column-tree outputs are precharged and every wordline is held low. The rising edge closes the address latches and fires one wordline, and a cell transistor at a crossing (a stored 1) pulls its bitline down. A two-level NMOS pass tree carries the selected bitline to a regenerating sense inverter, and an output latch holds DOUT from the falling edge. A margin-read test mode (TM_MARGIN) lowers the sense trip point so that a tester can screen weak cells, and a SystemVerilog self-test reads every word into a 16-bit MISR and compares it with the signature that the content generator computed.

```
 CLK, A[5:0], EN ──┐
 BIST_A, BIST_SEL ─┤
                   ▼
            ┌────────────┐ PCLK, WLEN, LCLK   ┌──────────────────┐
            │ rom_input  │───────────────────►│ rom_rowdec       │ WL[15:0]
            │ latches,   │ AT/AB[5:0]         │ predecode, NAND3,├─────────┐
            │ clock gate │───────────────────►│ wordline drivers │ S0,S1   │
            └────────────┘                    └──────────────────┘         ▼
                                   ┌────────────────────────────────────────────┐
                          PCLK ───►│ rom_array 16 x 16 cells, precharge PMOS    │
                                   │ rom_keeper on every bitline                │
                                   └───────────────┬────────────────────────────┘
                                                   │ BL[15:0]
                                   ┌───────────────▼──────────┐   ┌───────────┐   ┌───────────┐
                                   │ rom_coltree (4 per bit)  │SN │ rom_sense │SO │ rom_latch │──► DOUT[3:0]
                                   └──────────────────────────┘──►│ TM_MARGIN │──►│   LCLK    │
                                                                  └───────────┘   └───────────┘
 serom_bist (SystemVerilog): CLK, BIST_START, DOUT ──► BIST_A, BIST_SEL, BIST_SIG, BIST_PASS, BIST_DONE
```

Bit b of word w = A[1:0] on row r = A[5:2] sits on column 4b + w, so the four candidate bitlines of an output bit are neighbours.

## Quick start

You need the tools listed below, with the IHP kit under $PDK_ROOT. To read the default content at the typical corner and print the result (errors and power):

    make read_tt

To build everything and pass the tests (pytest, then `signoff run` on each configuration in signoff/):

    make test

`.ci/run` installs what the tests use and calls `make test`.

## Results

The figures below come from `signoff run signoff/serom.toml` and `signoff run signoff/serom_array.toml` on commit a923cab. The leaf cells are simulated from their schematics with estimated wire loads outside the array, and the array, the drawn core, from its Magic extraction (capacitance only). No figure here comes from a model. The sign-off labels each row "on the schematic" because the leaf cells above the array have no layout yet, while the array itself is simulated from its extraction.

<!-- results rows: written by doc/results.py from build/signoff/serom/spec -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock rise to DOUT, mission mode, worst word and bit, on the extracted array, from transistors | at most 3 | 1.8426 | ns | slow temp=-40 | 0.73821 | 1.8426 | met on the schematic |
| words of the content read wrong at 125 MHz in mission mode, typical corner alone, from transistors | at most 0 | 0 | words | tt | 0 | 0 | met on the schematic |
| words of the content read wrong at 125 MHz in mission mode, every corner, from transistors | at most 0 | 0 | words | tt | 0 | 0 | met on the schematic |
| droop of a precharged bitline after 10 ns of evaluation with the keeper, from transistors | at most 100 | 5.182 | mV | fast | 5.182 | 5.182 | met on the schematic |
| sense inverter trip point in mission mode as a fraction of VDD, from the schematic | at least 0.45, at most 0.65 | 0.602 | VDD | sf | 0.51581 | 0.602 | met on the schematic |
| mission trip point minus margin trip point at the same corner, from the schematic | at least 60 | 161.58 | mV | slow | 161.58 | 334.47 | met on the schematic |
| sigma of the mission trip point, untrimmed, fixed-seed mismatch on the schematic | at most 10 | 5.6405 | mV | tt, sigma of 50 samples | 5.6405 | 5.6405 | met on the schematic |
| supply power reading the content pattern at 125 MHz, from transistors | at most 0.3 | 0.1131 | mW | tt | 0.1131 | 0.1131 | met on the schematic |
| the self-test MISR signature equals the generator's expected value, from transistors with the logic | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| model access time against the transistors' at the same corner | at most 10 |  | % |  |  |  | not measured |
| failed checks of the self-checking logic bench around the model | at most 0 |  | checks |  |  |  | not measured |
| outputs still unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| violations left after detailed routing of the logic | at most 0 |  | violations |  |  |  | not measured |
| clock rise to DOUT on the extracted array at slow | at most 2 | 1.8426 | ns | slow temp=-40 | 1.8111 | 1.8426 | met on the schematic (stretch) |
| the same droop with the keeper removed | at most 100 | 320.25 | mV | fast | 320.25 | 320.25 | missed on the schematic (stretch) |
| wrong DOUT samples in the access bench (setup case, address changed 0.1 ns after the rise, margin reads) | at most 0 | 0 | samples | tt temp=-40 | 0 | 0 | met on the schematic |
| words read wrong in the held DOUT of a margin read with a 1.9 ns CLK high time, each word after a 1 and a 0 on every bit, at 1.08 V and 125 C | at most 0 | 0 | words | tt temp=125 vdd=1.08 | 0 | 0 | met on the schematic |
| words read wrong in the held DOUT of a short margin read of word 63 after a 0 and after an F, 1.9 ns CLK high time, at 1.08 V and 125 C | at most 0 | 0 | words | tt temp=125 vdd=1.08 | 0 | 0 | met on the schematic |
| clock rise to DOUT under fixed-seed mismatch, every sample, at slow | at most 3 | 1.9292 | ns | slow temp=-40 sample 1 | 1.7985 | 1.9292 | met on the schematic |
| wrong DOUT samples in the access bench under fixed-seed mismatch, every sample, at slow | at most 0 | 0 | samples | slow temp=-40 sample 1 | 0 | 0 | met on the schematic |
| mission trip minus margin trip under fixed-seed mismatch, every sample, from the schematic | at least 60 | 145.79 | mV | slow sample 26 | 145.79 | 198.45 | met on the schematic |

From `signoff run signoff/serom.toml` on commit a923cab, leaf cells from their schematics and the array from its extraction.
<!-- end results rows -->

Access at each corner and temperature end, mission mode:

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

The drawn array (signoff/serom_array.toml, SIGNOFF PASS) is DRC clean in the kit's KLayout deck, matches its schematic in LVS (159 devices, 35 ports), holds the droop_array row with 4.82 mV at fast, and covers 168.05 um2 (13.16 by 12.77 um). The project's own rule script finds the largest distance from N+ to a substrate tie 4.98 um (LU.b allows 20 um) and no wide-line spacing violation.

![rom_array layout](doc/plots/rom_array_layout.png)

The planted faults are caught in the same runs: margin_reset_gate (the gate of rom_sense's margin reset device on VSS) by trip_margin, contact_gate_space (contacts 0.11 um from the gate in the layout writer) by DRC, and the drawn weak cell of word 63, bit 1 (a 2.00 um channel) by the short margin read. The same weak cell misses the access row (3.635 ns at slow, 125 C) in a recorded `signoff sim` run that CI does not repeat, because a fault on the access row reruns ten access runs.

The stretch row for droop without the keeper is missed (320.2 mV at fast against 100 mV), because on the drawn array a bitline is coupled to its two neighbours and the coupled dip stays without a keeper. The model, the logic bench and reset test, the flow of the self-test, two of the four planted design faults, the setup sweep and the self-test abort case are not built yet. Each stands in signoff/pending with its reason, and `signoff run signoff/serom.toml` ends SIGNOFF OPEN while they do.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (see `signoff help`). It judges every row of the specification at each corner from the benches in benches/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the tree

| Folder | Contents |
|---|---|
| content/ | default content, a characterisation pattern |
| rom/ | the content generator and its committed outputs (array netlist, Magic script of the array, expected signature) |
| xschem/ | leaf cells as xschem schematics |
| spice/ | blocks above the leaves (rom_input, rom_rowdec, serom_datapath, serom_core) |
| rtl/ | serom_bist, the self-test |
| benches/ | ngspice testbenches (access, read, margin, margin_short, droop, trip, bist, array), the writer of the read and margin benches, and the crossings configuration |
| layout/ | the script that measures LU.b and the wide-line spacing on the drawn array |
| signoff/ | serom.toml and serom_array.toml, the locked limits of each, and pending |
| tests/ | pytest tests, with own inputs and bench stand-ins in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots and the writer of the results tables |

Besides `make test`, `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (recorded in doc/notes/crossings.md), `make layout_png` draws the layout picture, and `make plots` redraws the datasheet plots after a sign-off run. `python3 doc/results.py --label "..."` rewrites the results tables of this file and the datasheet from the last run.

## Tools and packages

| Tool | Use |
|---|---|
| ngspice 45 with the IHP PSP models (OSDI) | every bench |
| xschem | netlists of the leaf cells |
| Magic | draws the array from the generated script, and extracts it inside signoff |
| netgen | LVS inside signoff |
| KLayout (the klayout module of $PYTHON_EXE) | the kit's DRC inside signoff, the rule script and the layout picture |
| Icarus Verilog 13 | the self-test in ngspice's d_cosim |
| Python 3 (standard library) | content generator, read bench writer, results tables |
| pytest | generator, bench measurement, rule script and results tests |
| matplotlib | datasheet plots (make plots only) |
| signoff | sign-off |
| GNU make | build |
