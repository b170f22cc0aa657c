# Self-test aborted in mid-run

A self-test run can be stopped by dropping BIST_START while CLK is high. BIST_SEL is the AND of the pin and the running state, so it falls at once and switches the address mux back to the A pins while the input latches are still closed on the self-test's address. The read in progress finishes on that address, and at the next falling edge the logic clears (BIST_A goes to 0, BIST_DONE and BIST_PASS stay low) while the input latches open onto the A pins. The mux switch and the clearing of BIST_A both land near closed latches, a race that benches/bist_abort.sp runs on the whole circuit.

## The bench

The bench is built as the bist bench: CLK at 125 MHz through 200 ohm, every other pin through 1 kohm, 100 ps edges, the same d_cosim bridges into and out of serom_bist on Icarus, kit sg13g2_buf_1 buffers on BIST_A and BIST_SEL, and 20 fF on each DOUT. CLK rises (50%) at 1.05 ns + 8 ns k.

| Rise | Address read | Word | Event |
|---|---|---|---|
| 0 | | | BIST_START low, the falling edge after it clears the logic |
| 1 | | | BIST_START rises 1.0 ns after the rise, the falling edge sets the running state |
| 2, 3 | self-test 0, 1 | 0, 4 | |
| 4 | self-test 2 | 0 | A pins go to 15 and EN rises 0.1 ns after the rise, BIST_START falls 1.0 ns after it |
| 5 | A pins 15 | F | first mission read, bit 1 on column 7 (16 cells) reads a 1 after a 0 |
| 6, 7, 8 | A pins 48, 23, 40 | F, F, F | |
| 9 | A pins 22 | 0 | |

The words read at rises 5 to 8 differ in every bit from the 0 stored at the aborted address 2 and at the cleared address 0, so a read taken from either self-test address shows on every DOUT bit. Successive mission addresses change five or six address bits. The read at rise 9 shows that DOUT still follows the A pins after four reads of F. Every A pin changes 0.1 ns after a rise, and the transient stops at 81 ns (about ten cycles).

| Figure | Meaning |
|---|---|
| errors | wrong DOUT samples at each falling edge and 0.2 ns before the next rise, rises 2 to 9 (64 samples) |
| clear_errors | samples above 0.3 VDD of BIST_SEL 0.2 ns before the falling edge of the aborted cycle, and of BIST_SEL, BIST_DONE, BIST_PASS and BIST_A[5:0] 0.2 ns before rises 5 to 10 |
| abort_access_ns | CLK rise to DOUT at rise 5, worst bit (information only) |

Each sample is preset to VDD/2 before its measure, so a sample that the run never reached (a run that stopped early) counts as an error.

## Results

In CI, signoff/serom.toml runs the bench at every corner (rows bist_abort and bist_abort_clear) and with 5 fixed-seed mismatch samples at each temperature end at slow (bist_abort_mismatch and bist_abort_clear_mismatch). `signoff run signoff/serom.toml` on commit d160088 (shielded array) found no wrong sample and no output left high at any corner or in any sample.

The first runs, with 10 mismatch samples at each end, used the working tree at commit 1596bec with a private configuration (signoff/serom.toml of that commit plus the bist_abort bench and its rows), on the extracted array with the leaf cells from their schematics:

    signoff sim CONFIG bist_abort --corner tt --samples 0 -j 1 --out build/signoff/abort_tt
    signoff sim CONFIG bist_abort --corner slow --samples 10 --at temp=-40,125 -j 2 --out build/signoff/abort_mismatch

| Run | errors | clear_errors | abort_access_ns |
|---|---|---|---|
| tt (1.20 V, 27 C) | 0 | 0 | 1.096 |
| slow (1.08 V, -40 C) | 0 | 0 | 1.811 |
| slow, 125 C | 0 | 0 | 1.775 |
| fast (1.32 V, 125 C) | 0 | 0 | 0.798 |
| slow, -40 C, 10 mismatch samples | 0 in every sample | 0 in every sample | 1.787 to 1.853 |
| slow, 125 C, 10 mismatch samples | 0 in every sample | 0 in every sample | 1.756 to 1.810 |

One run takes about 60 s of wall time on one thread (66.9 s at tt, 58.9 s at slow, 67.6 s at fast). The mismatch run (22 runs on two cores) took 678 s. The sf and fs corners were not run.

At tt, BIST_SEL fell 1.32 ns after the rise of the aborted cycle, BIST_A1 cleared 0.34 ns after the falling edge, and the input latches opened 0.64 ns after it, so BIST_A settles before the latches open even though the mux no longer selects it.

As a check of the bench, a copy of the tt run deck in which BIST_START never falls gave errors = 26 and clear_errors = 18, because the self-test went on reading addresses 3 to 7 in place of the A pins.

No failure was met in either set of runs.

A waveform of the slow run of commit d160088 (redrawn from its run folder) shows the order that the bench relies on. BIST_START falls 1.0 ns after rise 4 and BIST_SEL 0.35 ns later, while LATN is low and the input latches are closed. BIST_A1 clears about 0.35 ns after the following CLK fall, with a short spike to 1.2 V from the buffer, and LATN rises, opening the latches, about 0.5 ns after that. DOUT1 and DOUT2 then rise about 1.85 ns after rise 5 with word F.
