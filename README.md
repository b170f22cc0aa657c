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

Every figure below comes from one run of `signoff run signoff/serom.toml` inside `bash .ci/run` on a clean clone of commit 8c7768e, simulated on the schematic netlists with estimated wire capacitance on the array. The array is not drawn yet, so no figure is from an extracted layout.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| access (CLK rise to DOUT, mission mode) | 3.0 ns or less | 1.974 ns | slow, -40 C |
| access, stretch | 2.0 ns or less | 1.974 ns | slow, -40 C |
| read_tt (words read wrong at 125 MHz) | 0 | 0 | tt |
| read_corners | 0 | 0 at every corner | all five corners |
| power at 125 MHz | 0.3 mW or less | 0.119 mW | tt |
| droop after 10 ns, with keeper | 100 mV or less | 35.5 mV | fast |
| droop after 10 ns, keeper removed (stretch) | 100 mV or less | 34.6 mV | fast |
| mission trip point | 0.45 to 0.65 VDD | 0.516 to 0.602 VDD | fs and sf |
| margin trip gap | 60 mV or more | 161.6 mV | slow |
| trip sigma, 50 fixed-seed samples | 10 mV or less | 5.64 mV | tt |
| self-test signature | equal | equal (0xCA15) at every corner | all five corners |
| margin screen (own row): words wrong in a margin read, 2.5 ns CLK high time | 0 | 0 at every corner | all five corners at 1.08 V, 125 C |

The planted weak cell (tests/faults/weak_cell.patch) is caught by both rows that must reject it, in the same run: access 3.180 ns at slow, 125 C, and 1 wrong word in the margin screen at tt, slow, sf and fs (none at fast).

Access at each corner and temperature, from the same run:

| Corner | -40 C | 125 C |
|---|---|---|
| tt | 1.178 ns | 1.233 ns |
| slow | 1.974 ns | 1.944 ns |
| fast | 0.782 ns | 0.862 ns |
| sf | 1.579 ns | 1.547 ns |
| fs | 1.506 ns | 1.501 ns |

The model, the logic bench and reset test, the flow of the self-test, the drawn array with its extraction, the Magic layout and the planted faults are not built yet. Each stands in signoff/pending with its reason, and `signoff run` ends SIGNOFF OPEN while they do.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (see `signoff help`). It judges every row of the specification at each corner from the benches in benches/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the tree

| Folder | Contents |
|---|---|
| content/ | default content, a characterisation pattern |
| rom/ | the content generator and its committed outputs (array netlist, expected signature) |
| xschem/ | leaf cells as xschem schematics |
| spice/ | blocks above the leaves (rom_input, rom_rowdec, serom_datapath, serom_core) |
| rtl/ | serom_bist, the self-test |
| benches/ | ngspice testbenches (access, read, margin, droop, trip, bist) and the writer of the read and margin benches |
| signoff/ | serom.toml, the locked serom.limits.toml, and pending |
| tests/ | pytest tests, with own inputs and bench stand-ins in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review table and design notes |

## Tools and packages

| Tool | Use |
|---|---|
| ngspice 45 with the IHP PSP models (OSDI) | every bench |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | the self-test in ngspice's d_cosim |
| Python 3 (standard library) | content generator and read bench writer |
| pytest | generator and bench measurement tests |
| signoff | sign-off |
| GNU make | build |
