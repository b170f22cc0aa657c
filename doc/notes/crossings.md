# Crossings of the specification's ranges

The five sign-off corners pair the slow process with the low supply and cold, and the fast process with the high supply and heat. The shortest bench of each block was also run once at the crossings that the specification's ranges allow, outside CI:

    make crossings

which runs `signoff sim benches/crossings.toml access droop trip` on the core with the extracted array (leaf cells from their schematics). benches/crossings.toml holds the corners and the same limits as signoff/serom.toml. The run below was made on the tree committed as 7feeb12, before the overshoot presets of the droop bench changed, which moves none of these figures.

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
| ss_hv_cold | 1.075 | 1.319 | 0 | 0.02 | 341.0 | 0.542 | 231.6 |
| ss_lv_hot | 1.811 | 2.093 | 0 | 5.70 | 274.1 | 0.558 | 189.3 |
| ff_lv_hot | 1.129 | 1.239 | 0 | 6.54 | 274.1 | 0.583 | 250.0 |
| ff_hv_cold | 0.738 | 0.849 | 0 | 0.01 | 353.5 | 0.563 | 277.1 |
| sf_hv_cold | 0.904 | 1.079 | 0 | 0.01 | 347.5 | 0.577 | 259.7 |
| fs_hv_hot | 0.976 | 1.060 | 0 | 3.35 | 322.0 | 0.544 | 292.9 |
| ss_best_passives | 1.807 | 2.774 | 0 | 0.22 | 281.9 | 0.531 | 161.6 |
| ff_worst_passives | 0.825 | 0.894 | 0 | 5.25 | 317.3 | 0.582 | 334.5 |

Every row of the specification holds at every crossing: access at most 3.0 ns (worst 1.811 ns at ss, 1.08 V, 125 C), no wrong DOUT sample, droop with the keeper at most 100 mV (worst 6.54 mV), mission trip between 0.45 and 0.65 VDD, and a margin gap of at least 60 mV (smallest 161.6 mV). No block stopped working, so no crossing was added as a row.

The droop without the keeper is 274 to 354 mV at every crossing, far above the 100 mV of the stretch row. It is not leakage: the bench reads the lone 0 of column 9 while its neighbours, columns 8 and 10, fall, and on the drawn array about 2.4 fF of a bitline's 7 fF is coupling to its two neighbours. Without a keeper the coupled dip stays, while the keeper restores it within the 10 ns. On the schematic with estimated wire loads, which carry no coupling, `signoff sim signoff/serom.toml droop --corner fast` gave -1.1 mV without the keeper before the array was drawn. Grounded Metal2 shields between the bitlines would remove most of the coupling but need a column pitch of 0.82 um instead of 0.71 um, and are not drawn.

The margin access at ss_best_passives (2.774 ns) is the margin read at -40 C, where margin mode is slowest. The tester's margin read runs at 125 C (see the datasheet).

## Earlier run on the schematic

Before the array was drawn, the same crossings were run on the schematic with estimated wire loads (5 fF a bitline, 4 fF a wordline) and gave access of at most 1.935 ns (ss_lv_hot), no wrong sample, droop with the keeper of -0.6 to 4.7 mV, trip ratios of 0.531 to 0.583 and margin gaps of at least 161.6 mV.
