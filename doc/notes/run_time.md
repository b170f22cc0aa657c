# Simulation time of the core

The long benches (read and bist) simulate 64 or more clock cycles of the whole core, so their cost was measured before they were written. The probe deck ran the core at 125 MHz for 44 ns (5.5 cycles), reading five words from the A pins with every address changed 0.1 ns after the rise. The sense inverter and output latch in that probe were stand-ins of similar size, because the final cells were not finished yet. Each run used one ngspice thread with `method=gear reltol=1e-4`.

| Corner | Output step | Analysis time | Seconds per cycle |
|---|---|---|---|
| tt, 1.2 V, 27 C | 10 ps | 50.0 s | 9.1 |
| slow, 1.08 V, -40 C | 10 ps | 75.7 s | 13.8 |
| tt, 1.2 V, 27 C | 100 ps | 27.7 s | 5.0 |
| slow, 1.08 V, -40 C | 100 ps | 25.6 s | 4.7 |

ngspice limits its internal step to the output step when no maximum step is given, so a 10 ps output step forced about 4400 points. The read and bist benches therefore print every 100 ps and let the truncation-error control place the points around the edges. The access bench keeps a 20 ps step, because it runs only 10.5 cycles and reports edge times.

With the final cells, the read bench (64 reads, 516 ns) took 230 s of wall time at tt through `signoff sim signoff/serom.toml read --corner tt`, or 3.6 s per cycle.

## CI wall time

`bash .ci/run` on a clean clone of commit 8c7768e with an empty HOME took 20 min 38 s of wall time on 8 cores (115 min of CPU). Of that, the build and the 141 pytest tests took under a minute, the spec check of `signoff run` 786 s and the two weak-cell faults 438 s. The longest single runs are the bist bench (about 7 minutes at tt on one thread with a 100 ps output step) and the read and margin benches (about 4 minutes each).
