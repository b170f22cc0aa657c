# Simulation time of the core

The long benches (read and bist) simulate 64 or more clock cycles of the whole core, so their cost was measured before they were written. The probe deck ran the core at 125 MHz for 44 ns (5.5 cycles), reading five words from the A pins with every address changed 0.1 ns after the rise. The sense inverter and output latch in that probe were stand-ins of similar size, because the final cells were not finished yet. Each run used one ngspice thread with `method=gear reltol=1e-4`.

| Corner | Output step | Analysis time | Seconds per cycle |
|---|---|---|---|
| tt, 1.2 V, 27 C | 10 ps | 50.0 s | 9.1 |
| slow, 1.08 V, -40 C | 10 ps | 75.7 s | 13.8 |
| tt, 1.2 V, 27 C | 100 ps | 27.7 s | 5.0 |
| slow, 1.08 V, -40 C | 100 ps | 25.6 s | 4.7 |

ngspice limits its internal step to the output step when no maximum step is given, so a 10 ps output step forced about 4400 points. The read and bist benches therefore print every 100 ps and let the truncation-error control place the points around the edges. The access bench keeps a 20 ps step, because it runs only 16.5 cycles and reports edge times.

With the final cells, the read bench (64 reads, 516 ns) took 230 s of wall time at tt through `signoff sim signoff/serom.toml read --corner tt`, or 3.6 s per cycle.

## Sign-off run time

`signoff run signoff/serom.toml` on commit a923cab, on 8 cores, spent 1133 s in the spec check. The CPU time of its runs, read from the run folders, was:

| Bench | Runs | CPU time | Longest run |
|---|---|---|---|
| access (ten corner and temperature runs, twenty mismatch samples) | 30 | 3530 s | 156 s |
| margin (166 reads) | 5 | 2155 s | 454 s |
| bist | 5 | 1642 s | 371 s |
| read | 5 | 1004 s | 214 s |
| trip (with 150 mismatch samples) | 155 | 295 s | 3 s |
| margin_short | 5 | 102 s | 26 s |
| droop | 1 | 33 s | 33 s |

The same run on commit 7feeb12, with the long pattern benches at a relative tolerance of 1e-4, spent 1711 s in the spec check: margin took 4202 s of CPU, bist 3376 s and read 1861 s. Those benches judge words, power and the signature, not edge times, so they now run at 1e-3. Power at tt moved from 0.1133 mW to 0.1131 mW, and every other figure of those benches stayed the same.

The fault stage of the same run took 642 s, because the faults run side by side and the longest, a weak cell planted against the access row, reran ten access runs (638 s). That fault is no longer part of CI, which leaves the fault on the short margin row (63 s) and the one on the trip row (8 s). `signoff run signoff/serom_array.toml` took 21 s.

## Sign-off run time with the model

`signoff run signoff/serom.toml` on commit d160088 spent 1050 s in the spec check on 8 cores. In the CI run on commit f220021 the model bench took 81 s of one thread at slow: 14 s for the decoder block, 22 s for the 20 seeded trip runs, 29 s for the select group of column trees, 13 s for the whole-core reference read and a few seconds for the rest. The abort case takes about 60 s a run, and the flow about 75 s on two threads. The logic bench takes under a second.

## CI wall time

`bash .ci/run` prints the wall time of `make test` as its last line but one. Its wall time on a clean clone with an empty HOME is recorded here after each change that moves it.

| Commit | Wall time on 8 cores | Run |
|---|---|---|
| 8c7768e | 20 min 38 s (115 min of CPU) | schematic with wire estimates, two weak-cell faults on the 64-word margin bench and the access bench |
| 2f447f0 | 19 min 33 s (make test 1165 s: spec check 1057 s, faults 48 s) | extracted array, long pattern benches at reltol 1e-3, faults on the short margin deck and the trip bench; values.csv equal to that of the sign-off run on a923cab |
| f220021 | 20 min 56 s (make test 1250 s: spec check 1010 s, faults 188 s) | shielded array, with the model bench at every corner, the abort case at every corner and under mismatch, the logic bench and the flow; the fault stage now runs the model at slow, 125 C twice for margin_follower_length; values.csv equal to that of the sign-off run on d160088 |
| 7240acf | 34 min 1 s (make test 2041 s: spec check of serom.toml 1450 s, faults 470 s) | drawn keeper row, bit slices and wordline column simulated from their extractions. Other simulations ran on the same machine during this run (a stopped earlier CI process for its first five minutes, then single-sample access runs and model runs), so this wall time is high |
| aaabe13 | 23 min 48 s (make test 1428 s: spec check of serom.toml 1009 s, faults 328 s; serom_array, serom_slice and serom_wordline under a minute together) | the same design as 7240acf on a machine with nothing else running, and values.csv equal to that run's. The model bench searches the weak cell's threshold shift at both temperature ends (about 210 s a corner at slow, 125 C), and the fault margin_follower_length rebuilds the layout and runs the model at slow, 125 C twice |
| 4d7e696 | stopped after serom.toml (make test failed at its goals and faults, so the other configurations did not run): spec check of serom.toml 1231 s, faults 411 s, 28 min in all | every block from its extraction, the control block too, and the read bench at 4 ns added at slow, -40 C |
| 834dd31 | 42 min 50 s (make test 2562 s: serom.toml spec check 1764 s and faults 499 s; serom_array about 20 s, serom_control about 104 s, of which its ten control runs 92 s, serom_slice about 18 s, serom_wordline about 149 s, of which its ten wordline runs 133 s) | the same design as 4d7e696, with values.csv equal to that run's apart from the new stage_wlen row. The CPU time of the same runs was 40 to 55% higher than in the run on 4d7e696 (access 4454 s against 2832 s, margin 2828 s against 1809 s, bist 1695 s against 1319 s), with nothing else started on the machine, so the two runs show how far the machine's speed moves. The aim of 30 minutes is missed in this run |

Since the control block is drawn, every core bench simulates its extraction, 260 devices and 264 fF of wiring more than the schematic gates, and the spec check of serom.toml grew from 1009 s (aaabe13) to 1231 s (4d7e696) and 1764 s (834dd31). Its shares in the run on 4d7e696, as CPU time read from the run folders: access 2832 s (30 runs), margin 1809 s (5 runs), bist 1319 s, bist_abort 986 s, read 680 s, read_4ns 113 s, margin_short 88 s, droop 25 s, with the model and trip runs beside them. The longest single runs are the margin reads, 344 to 382 s each, and in the run on 834dd31 the scheduler started the read at 4 ns last, so that spec check ended with one core busy for about two minutes. The fault stage reruns the model at slow, 125 C twice for margin_follower_length and the short margin deck at every corner for weak_cell_margin. Nothing was cut to fit the aim.
