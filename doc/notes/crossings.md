# Crossings of the specification's ranges

The five sign-off corners pair the slow process with the low supply and cold, and the fast process with the high supply and heat. The shortest bench of each block was also run once at the crossings that the specification's ranges allow, outside CI:

    make crossings

which runs `signoff sim benches/crossings.toml access droop trip` on the core with the extracted array (leaf cells from their schematics). benches/crossings.toml holds the corners and the same limits as signoff/serom.toml. The run below was made on commit 2449126, whose array has grounded shields between the bitlines. The first run, on commit 7feeb12 without the shields, is kept further down.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.32 V | -40 C | worst |
| ss_lv_hot | ss | 1.08 V | 125 C | worst |
| ff_lv_hot | ff | 1.08 V | 125 C | best |
| ff_hv_cold | ff | 1.32 V | -40 C | best |
| sf_hv_cold | sf | 1.32 V | -40 C | typical |
| fs_hv_hot | fs | 1.32 V | 125 C | typical |
| ss_best_passives | ss | 1.08 V | -40 C | best |
| ff_worst_passives | ff | 1.32 V | 125 C | worst |

## Results

| Crossing | access_ns | access_margin_ns | check_errors | droop_mv | droop_nokeeper_mv | trip_ratio | margin_gap_mv |
|---|---|---|---|---|---|---|---|
| ss_hv_cold | 1.129 | 1.377 | 0 | 0.01 | 14.0 | 0.542 | 231.6 |
| ss_lv_hot | 1.903 | 2.189 | 0 | 0.74 | 12.4 | 0.558 | 189.3 |
| ff_lv_hot | 1.184 | 1.296 | 0 | 5.11 | 33.8 | 0.583 | 250.0 |
| ff_hv_cold | 0.773 | 0.885 | 0 | 0.01 | 13.7 | 0.563 | 277.1 |
| sf_hv_cold | 0.952 | 1.129 | 0 | 0.01 | 13.9 | 0.577 | 259.7 |
| fs_hv_hot | 1.021 | 1.106 | 0 | 2.41 | 26.3 | 0.544 | 292.9 |
| ss_best_passives | 1.898 | 2.873 | 0 | 0.06 | 11.3 | 0.531 | 161.6 |
| ff_worst_passives | 0.866 | 0.936 | 0 | 4.72 | 39.4 | 0.582 | 334.5 |

Every row of the specification holds at every crossing: access at most 3.0 ns (worst 1.903 ns at ss, 1.08 V, 125 C), no wrong DOUT sample, droop with the keeper at most 100 mV (worst 5.11 mV), mission trip between 0.45 and 0.65 VDD, and a margin gap of at least 60 mV (smallest 161.6 mV). The droop without the keeper is 11 to 39 mV, inside the 100 mV of the stretch row at every crossing. No block stopped working, so no crossing was added as a row.

The margin access at ss_best_passives (2.873 ns) is the margin read at -40 C, where margin mode is slowest. The tester's margin read runs at 125 C (see the datasheet).

## First run, without the bitline shields

On commit 7feeb12 the same crossings gave access of at most 1.811 ns (ss_lv_hot), droop with the keeper of at most 6.54 mV, and the same trip figures, which the shields do not touch. The droop without the keeper was 274 to 354 mV at every crossing. It was not leakage: the bench reads the lone 0 of column 9 while its neighbours, columns 8 and 10, fall, and about 2.4 fF of a bitline's 7 fF was coupling to its two neighbours. Without a keeper the coupled dip stayed. The shields now carry that coupling to ground.

## Earlier run on the schematic

Before the array was drawn, the same crossings were run on the schematic with estimated wire loads (5 fF a bitline, 4 fF a wordline) and gave access of at most 1.935 ns (ss_lv_hot), no wrong sample, droop with the keeper of -0.6 to 4.7 mV, trip ratios of 0.531 to 0.583 and margin gaps of at least 161.6 mV.
