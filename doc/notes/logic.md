# Logic bench and reset test

The macro model (rtl/serom_macro.sv) is a behavioural view of the whole macro for integrators. It has the datasheet's pins and instantiates serom_bist unchanged. In front of the input latches it forms the effective enable (EN OR BIST_SEL) and lets BIST_A replace A while BIST_SEL is high. Both are latched at the CLK rise. After an enabled rise DOUT is unknown until the access time, then takes the stored word and holds it through idle cycles. DOUT is unknown after power-up until the first enabled read, and TM_MARGIN has no effect on the logic values.

| Parameter | Default | Meaning |
|---|---|---|
| CONTENT_FILE | content/serom.hex | content read by $readmemh, overridden by the plusarg +serom_content=FILE |
| ACCESS_NS | 1.934 | CLK rise to valid DOUT in ns, the worst extracted access (slow, 1.08 V, -40 C, `signoff run signoff/serom.toml` on commit d160088) |

The model's memory array is `memory`, so a testbench can plant faults through the hierarchy. The product has no fault switch.

## Running

From the project root:

    python3 tests/logic/run_logic.py

The runner generates the expected signature of tests/cases/logic_dead_row.hex into build/logic/dead_row with rom/serom_gen.py, compiles the testbench twice with `iverilog -g2012 -Wall` (once against rom/ and once against that signature) and the reset test once, and runs all three in build/logic/. It prints each bench's progress and ends with exactly two figure lines, `failures = N` and `reset_unknown = N`. It exits with status 1 and prints no figure if the generator, a compile or a simulation fails, if the compiler prints anything, if vvp prints a warning or an error (a missing or short content file, for example), or if a figure line is missing. The whole run takes under a second.

tests/logic/test_run_logic.py holds the runner's pytest tests: a garbled or missing figure, Icarus complaints, a bench without its figure line and a missing content file.

## Testbench cases

The testbench (tests/logic/serom_tb.sv) runs CLK at 125 MHz and changes BIST_START only while CLK is high. EN is held low and A is parked at 0x2A during every self-test run. Both runs go through every case below, and the run on tests/cases/logic_dead_row.hex adds the dead wordline.

| Case | What is checked | Checks per run |
|---|---|---|
| content | the content file, the model's memory and SEROM_CONTENT_BITS of the generated include agree, and the testbench's own MISR of the content equals SEROM_EXPECTED_SIG | 2 |
| power-up | DOUT is X before the first enabled read, and the self-test outputs are cleared after the falling edges with BIST_START low | 2 |
| mission read, TM_MARGIN low | words 0 to 63 through A with EN high, DOUT against the content file at the access time, at the falling edge and 0.2 ns before the next rise | 192 |
| mission read, TM_MARGIN high | the same, words 63 down to 0 | 192 |
| idle cycles | DOUT keeps the last word through three cycles with EN low | 3 |
| healthy self-test | BIST_DONE after exactly 65 falling edges, BIST_PASS high, BIST_SIG equal to SEROM_EXPECTED_SIG, 64 reads with BIST_SEL high | 5 |
| hold and clear | BIST_SIG, BIST_PASS and BIST_DONE hold for 5 cycles while BIST_START stays high, BIST_SEL is low after the run, and all three clear at the first falling edge after BIST_START falls | 14 |
| abort | BIST_START dropped while CLK is high after 20 words and held low for one falling edge, then raised: the counter is at 0 and BIST_SIG at 0xFFFF after the clearing edge, and the new run ends after 65 falling edges with BIST_PASS high and the expected signature | 9 |
| single bit inverted | each of the 256 stored bits inverted in turn: BIST_DONE after 65 edges, BIST_PASS low, BIST_SIG equal to the testbench's MISR of the changed content | 1024 |
| dead wordline (row 8 of logic_dead_row.hex) | the row holds 5, A, 5, A, and with its four words forced to 0: BIST_DONE after 65 edges, BIST_PASS low, BIST_SIG equal to the testbench's MISR and different from the healthy signature | 6 |
| every rise of the runs | at each CLK rise with BIST_SEL high the effective enable is 1 and the address is the next of 0 to 63, and at every other rise BIST_SEL is 0 | about 33600 |

The default content holds no row of 5, A, 5, A, so logic_dead_row.hex is an own content with that pattern on row 8. Its expected signature is generated at run time and never committed.

## Reset test

tests/logic/serom_reset_tb.sv starts serom_bist with every flop unknown (Icarus starts every variable at X, and the test confirms it for all five flops), CLK high, BIST_START low and DOUT unknown. It applies the one clearing falling edge that the serom datasheet states (Self-test) and counts the output bits of bist_a, bist_sel, bist_sig, bist_pass and bist_done that are X or Z. If a flop is already known at power-up, the test prints no figure, and the runner fails.

serom_bist needed no change. Every flop is assigned in the clear branch, and bist_sel is the AND with the BIST_START pin, so it is known before the edge.

## Results

The first runs were `python3 tests/logic/run_logic.py` from the project root, on commit 1596bec with the logic bench files not yet committed. The logic bench of `signoff run signoff/serom.toml` on commit d160088 gave the same figures, and the fault stage of that run caught misr_low_bits with 532 failed checks over both contents.

| Run | Checks | Failed |
|---|---|---|
| default content (content/serom.hex) | 35031 | 0 |
| own content with the 5, A, 5, A row (tests/cases/logic_dead_row.hex) | 35167 | 0 |
| reset test, output bits unknown after the clearing edge | 25 bits | 0 |

The runner printed `failures = 0` and `reset_unknown = 0`. No case is a listed miss. The runner also ran as the command bench logic (no_corners) through `signoff sim` on a private copy of signoff/serom.toml, which printed row logic_bench met with 0 checks and row logic_reset met with 0 outputs.

## Planted fault

tests/faults/misr_low_bits.patch adds DOUT[3:0] into MISR bits 3 to 0 instead of bits 0, 4, 8 and 12. The runner was run on a copy (rtl, rom, content and tests copied with `cp -r` into build/logic_fault/copy, then `patch -p1`).

| Run | Failed checks with the fault |
|---|---|
| default content | 265 (healthy run 2, hold and clear 5, abort 2, single bits 256) |
| own content | 267 (the same, and 2 in the dead wordline case) |

The runner printed `failures = 532` and `reset_unknown = 0`. The dead wordline case shows the cancellation itself: with row 8 forced to 0 the faulty MISR ends on the same signature (0x76E3) as the healthy run of that content. In the single-bit case BIST_PASS stays low under the fault, and those checks fail only against the testbench's own MISR. A `signoff run --only faults` of the entry was started and stopped, because it first reruns the clean specification at every corner, which is far longer than this bench.
