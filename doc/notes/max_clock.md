# Maximum clock

The read bench reads all 64 words of the default content in the order 0, 63, 1, 62, and so on, changes each address 0.1 ns after the rise, and checks DOUT at the CLK fall and 0.2 ns before the next rise. The committed deck runs at 8 ns (125 MHz). To find the shortest period, you step the period down with the duty cycle held at 50%, so the high time that the fall check allows shrinks with it.

## Running the steps

The steps are a make target outside CI:

    make max_clock

which writes one deck for each period with `python3 benches/read_gen.py content/serom.hex --period P --out build/max_clock_read_P.sp` (8, 6, 5, 4.5, 4 and 3.5 ns) and runs

    signoff sim benches/max_clock.toml read_8 read_6 read_5 read_4_5 read_4 read_3_5 -j 3 --out build/signoff/max_clock

benches/max_clock.toml holds the library and array of signoff/serom.toml, the slow corner (ss, 1.08 V, -40 C, worst passives) and the fast corner (ff, 1.32 V, 125 C, best passives), and one row for each period with the read bench's own limit of no wrong word. The decks are written into build/ only, because their includes are relative to the deck's own folder, and the committed benches/read.sp keeps its 8 ns. The periods that lose a word fail their rows, so the command ends with exit status 1. Read the table that it prints. The twelve runs took about 13 minutes on three cores on commit 4d7e696 (7 minutes before the control block was drawn).

## Results

The run below was made by `make max_clock` on commit 4d7e696 (the wordline fired from the clock edge), with every block of the read path, the control block too, simulated from its extraction, without mismatch.

| Period | Words wrong, slow, -40 C | Power, slow | Words wrong, fast, 125 C | Power, fast |
|---|---|---|---|---|
| 8 ns | 0 | 0.144 mW | 0 | 0.238 mW |
| 6 ns | 0 | 0.188 mW | 0 | 0.310 mW |
| 5 ns | 0 | 0.224 mW | 0 | 0.368 mW |
| 4.5 ns | 0 | 0.248 mW | 0 | 0.406 mW |
| 4 ns | 0 | 0.276 mW | 0 | 0.454 mW |
| 3.5 ns | 0 | 0.315 mW | 0 | 0.516 mW |

Every word is read at every step at both corners, down to 3.5 ns (286 MHz), so the limit lies below the steps that were run. With WLEN 0.34 ns after CLK in place of 0.81 ns, the slowest read's access at slow, -40 C is 1.401 ns (access bench, `signoff sim signoff/serom.toml access --corner slow --at temp=-40,125 --samples 10` on the same commit), well inside the 1.75 ns high phase of a 3.5 ns period. A 4 ns period, the goal, is gated in CI by the read_4ns row of signoff/serom.toml, the same read bench at 4 ns and 50% duty at slow, -40 C. Note that a 3.5 ns period leaves a 1.75 ns low phase, above the 1.6 ns from which the low sweep passes but below the datasheet's 1.8 ns minimum low time (doc/notes/setup_sweep.md), so the datasheet states 4 ns.

The supply power at 8 ns rose from 0.094 to 0.144 mW at slow against the run before the blocks were drawn. The drawn control block's clock buffer, three WLEN NANDs, three LATN NORs and three LAT inverters are four times wider than the gates that they replace, and its extraction adds about 28 fF of wire on each of LATN and LAT and the wires of LCLK, GD, WLEN and WDB, all switched every cycle.

### Drawn array, keeper row, slices and wordline column, control gates from schematics

The run below was made by `make max_clock` in a clean clone of commit 7240acf, with the array, the keeper row, the bit slices and the wordline column simulated from their extractions and the other leaf cells from their schematics, without mismatch.

| Period | Words wrong, slow, -40 C | Words wrong, fast, 125 C |
|---|---|---|
| 8 ns | 0 | 0 |
| 6 ns | 0 | 0 |
| 5 ns | 0 | 0 |
| 4.5 ns | 0 | 0 |
| 4 ns | 2 | 0 |
| 3.5 ns | 55 | 0 |

The shortest period that read every word was 4.5 ns (222 MHz) at slow, -40 C. At 4 ns the read first stopped on bit 2 of word 49 (DOUT 0.635 V at the CLK fall, below the 0.756 V, 70% of VDD, that a 1 needs) and of word 17 (0.736 V), both on the fall check, and both read right 0.2 ns before the next rise. Both bits sit on column 9, which holds fifteen cells. The fast corner read every word at every step down to 3.5 ns. The wrong words were found from the DOUT levels that the deck measures, in the order of its check loop, in each run's log under build/signoff/max_clock/spec/.

### Before the blocks were drawn

The first run, on a copy of commit efb8605 with uncommitted changes (the period option of read_gen.py and the files of this target), simulated every leaf above the array from its schematic with estimated wires.

| Period | Words wrong, slow, -40 C | Power, slow | Words wrong, fast, 125 C | Power, fast |
|---|---|---|---|---|
| 8 ns | 0 | 0.094 mW | 0 | 0.156 mW |
| 6 ns | 0 | 0.122 mW | 0 | 0.201 mW |
| 5 ns | 0 | 0.144 mW | 0 | 0.237 mW |
| 4.5 ns | 0 | 0.159 mW | 0 | 0.261 mW |
| 4 ns | 1 | 0.177 mW | 0 | 0.291 mW |
| 3.5 ns | 55 | 0.202 mW | 0 | 0.329 mW |

The shortest period that reads every word is 4.5 ns (222 MHz) at slow, -40 C. At 4 ns the read first stops at word 63, bit 1, the second read of the run (after word 0): DOUT is 0.678 V at the CLK fall, below the 0.756 V (70% of VDD) that a 1 needs, and it reads right 0.2 ns before the next rise. At 3.5 ns 55 words are wrong, all at the fall check and none at the late check. Word 63, bit 1 is the slowest read (row 15 holds all ones and column 7 a cell in every row), and its access at slow, -40 C is 1.934 ns, so a 2.0 ns high time leaves DOUT short of its full level at the fall. The output latch holds later, at the LCLK fall, which is why the late check still passes.

The fast corner read every word at every step down to 3.5 ns, so its limit lies below the steps that were run.

The wrong words were found from the DOUT levels that the deck measures, in the order of its check loop, in each run's log under build/signoff/max_clock/spec/.

The steps were not run with mismatch or at the other corners, and the self-test and the margin read were not run at the shorter periods. Note that the self-test takes DOUT at the CLK fall, which is the check that fails first.
