# Margin read

In a margin read TM_MARGIN is high, the sense trip point is about 160 mV lower, and a cell must pull its bitline further before the held DOUT shows its 1. The tester runs it at 1.08 V and 125 C with a CLK high time of 1.9 ns and strobes the held DOUT between 1.0 ns after the CLK fall and 0.2 ns before the next rise. This note records how that procedure was set and the failures met on the way.

## Held DOUT, not the sample at the CLK fall

The first margin deck counted DOUT at the CLK pin's falling edge. The output latch holds only at the LCLK fall, 0.22 to 0.35 ns later at 1.08 V and 125 C, so a slow 1 could be wrong at the sampled instant and right in the held value that a tester reads. The margin decks (benches/margin.sp and benches/margin_short.sp, written by benches/read_gen.py) now sample the held DOUT only, 1.0 ns after the fall and 0.2 ns before the next rise. The mission read deck keeps its check at the fall, which is stricter.

## Margin read after a 1

In margin mode the pull-up node PU of rom_sense is fed only by the follower MD and by MR once SO is high. After a read of 1 the rising SN bootstrapped PU above VDD through the gate of MP at precharge, so the next margin read started from a higher pull-up and its trip moved up. A read that followed a 1 then screened less than one that followed a 0.

The fix is MPC, a 0.3u PMOS gated by PCLK, which ties PU to VDD in every precharge phase. Every margin read now starts from the same PU. The short margin deck reads word 63 after word 0 (all zeros), after word 62 (all ones) and after word 0 again, and a planted weak cell on word 63 fails all three reads at each corner that rejects it (see below), so the answer no longer depends on the word read before. MPC is off in evaluation, so the DC trip bench, which holds PCLK high, shows the same trip points as before.

A smaller history effect is left in the column tree. The middle nodes of the tree precharge only to VDD less a threshold through the pass that is selected at the time, so their level depends on the previous address. The weak cell's SO came 20 to 70 ps earlier after word 62 than after word 0. The screen's guard band covers this, and the margin decks read every word after a 1 and after a 0 on each bit so that both cases are run.

## Every word after a 1 and after a 0

Reading in address order and then in the mission deck's order (0, 63, 1, 62, ...) still left 128 of the 512 cases (word, bit, previous value) unread with the default content. benches/read_gen.py therefore builds the margin order as the 64 words in address order followed by the reads that cover the most missing cases, one at a time, until every word has been read after a word with a 1 and after one with a 0 on each bit. The default content needs 166 reads. A two-step lookahead gave 161, which did not justify the longer code.

## CLK high time

The high time is set at slow, 1.08 V, 125 C, which is the slowest process at the tester's condition. Word 63, bit 1 is the slowest read, because row 15 holds all ones (the heaviest wordline) and column 7 has a cell in every row (the heaviest bitline).

The read-path model (doc/notes/model.md) gives the window at that corner. `make model_screen` runs the model bench with `signoff sim signoff/serom.toml model --corner slow --at temp=125` and checks the window with model/check_screen.py. The model now spreads the healthy read with the threshold mismatch of the cell and of its two passes as well as the trip and the noise, and takes the weak cell at the mission temperature where it misses 3.0 ns first. The first column below is the model on commit d160088, the second on a copy of commit efb8605 with these two changes.

| Figure | Trip and noise only, weak cell at 125 C | With threshold mismatch, weak cell at its worst temperature |
|---|---|---|
| healthy read, 50% point of the margin read's failure rate against CLK high time | 1.721 ns | 1.721 ns |
| timing sigma of the healthy read | 2.3 ps | 33.6 ps |
| shortest high time at which a healthy cell fails at most once in 10^9 (screen_high_min_ns) | 1.735 ns | 1.923 ns |
| weak cell, the one whose mission access reaches 3.0 ns | 26% of a healthy cell's current at 125 C | threshold 251 mV high, which misses 3.0 ns at -40 C (326 mV at 125 C) |
| longest high time at which the weak cell still fails at least 1 - 10^-9 of its margin reads (screen_high_max_ns) | 2.903 ns | 2.336 ns |

The transistors bracket the healthy 50% point in the same place. Each row below is `signoff sim CONFIG margin_short --corner slow --at temp=125` on a deck written by `python3 benches/read_gen.py content/serom.hex --short --high H`, with a private configuration that holds the library and array of signoff/serom.toml, on a copy of commit d160088.

| CLK high time | Healthy array, short margin deck at slow, 1.08 V, 125 C, extracted array |
|---|---|
| 1.65 ns | 4 wrong words |
| 1.70 ns | 2 wrong words |
| 1.75 ns | none |
| 1.80 ns | none |

## Healthy limit under mismatch

`make margin_mismatch` runs the short margin deck under fixed-seed mismatch (seeds 1 to 100) at slow, 1.08 V, 125 C, at the committed 1.9 ns and again at 1.70 and 1.75 ns, which bracket the nominal read's edge:

    signoff sim signoff/serom.toml margin_short --corner slow --at temp=125 --samples 100 -j 3 --out build/signoff/margin_mismatch
    signoff sim benches/margin_mismatch.toml short_1_70 short_1_75 --at temp=125 --samples 100 -j 3 --out build/signoff/margin_mismatch/high

benches/margin_mismatch.toml holds the library and array of signoff/serom.toml and the two decks, which read_gen.py writes into build/. The two shorter high times fail on purpose, so the second command ends with exit status 1. The runs below were made on a copy of commit efb8605 with the changes of this note and took 25 minutes on three cores. A sample draws the same devices at each high time, and no sample that failed a read at 1.75 ns passed it at 1.70 ns.

| CLK high time | Samples with a wrong word | Words wrong in a sample | Word 63, bit 1 wrong after word 0 (first read) | The same after word 62 | The same after word 0 (third read) |
|---|---|---|---|---|---|
| 1.70 ns | 99 of 100 | 0 to 4 | 86 | 55 | 74 |
| 1.75 ns | 40 of 100 | 0 to 4 | 33 | 13 | 24 |
| 1.9 ns | 0 of 100 | 0 in every sample | 0 | 0 | 0 |

The deck prints only errors and the DOUT levels that it samples, which span 0.0 to 1.08 V in every run. The reads that failed were found from those levels in each sample's log, judged at the deck's own 70% and 30% of VDD. Bit 1 of word 63 fails most, and the other bits of words 63 and 62 fail in up to 51 samples at 1.70 ns and up to 8 at 1.75 ns.

A normal spread through the two failing shares of each read gives its 50% point and sigma, against the model's 1.721 ns and 33.6 ps:

| Read of word 63, bit 1 | 50% point | Sigma | Healthy limit (50% point + 6.0 sigma) | 1.9 ns lies | Chance of a healthy cell failing at 1.9 ns |
|---|---|---|---|---|---|
| after word 0, first read | 1.736 ns | 32.9 ps | 1.933 ns | 5.0 sigma above | 3e-7 |
| after word 62 | 1.705 ns | 39.9 ps | 1.944 ns | 4.9 sigma above | 5e-7 |
| after word 0, third read | 1.724 ns | 37.0 ps | 1.946 ns | 4.8 sigma above | 1e-6 |
| model | 1.721 ns | 33.6 ps | 1.923 ns | 5.3 sigma above | 5e-8 |

With 100 samples a share is known to about 5%, so each sigma to about 15%. The model's sigma agrees with the transistors', and the whole mismatch of the core, which the transistor runs hold, adds little to that of the cell and its passes.

The 1.9 ns high time therefore lies below the healthy limit, by 23 ps in the model and by 33 to 46 ps in the transistor fits. A healthy part is still read right at 1.9 ns in every one of the 100 samples, but the margin read does not meet its own aim of at most one healthy failure in 10^9. This is open. The windows of the model at slow, sf and fs (doc/notes/model.md) overlap from 1.923 to 2.026 ns, so a longer high time can meet both limits at every process, with about 50 ps to spare on each side at 1.975 ns. The margin decks and the procedure keep 1.9 ns until that high time is chosen and the margin rows and weak-cell fault are run at it.

### The same run on the drawn slices

`make margin_mismatch` was run again in a clean clone of commit 7240acf, where the bit slices, the keeper row and the wordline column are simulated from their extractions and MBN is 0.55 um. The second command was given `-j 5` in place of `-j 3`.

| CLK high time | Samples with a wrong word | Word 63, bit 1 wrong after word 0 (first read) | After word 62 | After word 0 (third read) | Word 62, bit 1 |
|---|---|---|---|---|---|
| 1.70 ns | 97 of 100 | 80 | 69 | 71 | 22 |
| 1.75 ns | 32 of 100 | 23 | 11 | 13 | 2 |
| 1.9 ns | 0 of 100 | 0 | 0 | 0 | 0 |

| Read | 50% point | Sigma | Healthy limit (50% point + 6.0 sigma) | Chance of a healthy cell failing at 1.9 ns |
|---|---|---|---|---|
| word 63, bit 1, after word 0, first read | 1.727 ns | 31.6 ps | 1.916 ns | 2e-8 |
| word 63, bit 1, after word 62 | 1.714 ns | 29.0 ps | 1.889 ns | 8e-11 |
| word 63, bit 1, after word 0, third read | 1.717 ns | 29.8 ps | 1.895 ns | 4e-10 |
| word 62, bit 1 | 1.670 ns | 39.0 ps | 1.904 ns | 2e-9 |
| model, drawn slices (`make model_screen_corners`) | 1.685 ns | 31.9 ps | 1.876 ns | 7e-12 |

The drawn slices made the margin read faster, and on them the model's window at slow begins at 1.876 ns, below 1.9 ns. The transistor fits still put the healthy limit of the first read of word 63 at 1.916 ns, 16 ps above the high time, and the model's 50% point lies 42 ps earlier than the transistors'. The high time therefore stays open (signoff/pending). 1.95 ns would lie above every fitted limit and below the weak-cell limits of the model at slow, sf and fs (2.311, 2.064 and 2.014 ns).

The 1.9 ns was first set before the model existed, from the same transistor search on the array without shields, where 1.60 ns failed and 1.65 ns passed (on commit 1596bec; an earlier search on a923cab had passed at 1.6 ns, so that point sits right on the edge). 1.6 ns plus a 0.3 ns guard band gave 1.9 ns. A first value of 2.1 ns came from the same search on the schematic with estimated wire loads (1.7 ns failed, 1.8 ns passed). On the array without shields the model put the healthy 50% point at 1.634 ns, between the same two transistor runs.

## Weak cell

The planted weak cell (tests/faults/weak_cell.patch) stands for a cell whose drive is far below its neighbours'. Once the core benches simulated the extracted array, a patch of the schematic netlist no longer reached the simulation, so the weak cell is now drawn. The patch removes the cell of word 63, bit 1 from the array and draws it beside the array with a long channel, its gate on WL15 and its drain on BL7 through Metal3.

| Weak cell | Mission access, slow, 1.08 V, 125 C | Short margin deck, 1.9 ns |
|---|---|---|
| 0.15 um wide cell drawn in place | not run | no wrong word at any corner |
| 1.30 um channel beside the array | 3.224 ns | 3 wrong words at every corner |
| 2.00 um channel beside the array (the planted fault) | DOUT never rises within the high phase | 3 wrong words at every corner |

A cell of half the width read only about 70 ps later than a healthy one, because the wordline rise and the tree take much of the read, so it was not a useful test of the screen. The 1.30 um channel, which the schematic fault used, read in 2.881 ns on the array without shields and met the 3.0 ns access, so the screen rejected a part that the mission rows would pass. The planted fault uses 2.00 um, which misses 3.0 ns in mission mode. In CI it must fail the short margin row. A fault on the access row was also run once (it failed the access row at slow, -40 C, where the weak cell's DOUT never rose in the access window), but it reruns ten access runs and took 638 s of the fault stage of `signoff run signoff/serom.toml` on commit a923cab, against 63 s for the fault on the short margin row, so it is not part of CI. 

The table is from copies of commit d160088, the shielded array. The access figures are from `signoff sim signoff/serom.toml access --corner slow --at temp=125 --samples 0` with the patched layout, and the margin figures from the short margin deck at 1.9 ns at each corner at 1.08 V and 125 C. On the array without shields (commit a923cab) the 1.30 um cell read in 2.881 ns and met 3.0 ns, the screen rejected it at tt, slow, sf and fs but not at fast, and the 2.00 um cell read in 3.635 ns. The shields add bitline capacitance, so both weak cells now miss 3.0 ns and fail the screen at every corner. The model's weak cell for 3.0 ns is a cell whose threshold is 251 mV high, which misses 3.0 ns first at slow, -40 C (at 125 C it would need 326 mV).
