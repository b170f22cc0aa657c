# Core and benches: failures met and their fixes

## Leaf netlists had no subcircuit

xschem writes the top schematic of a netlist with its `.subckt` and `.ends` lines commented out (`**.subckt`), so the leaf cells could not be instantiated. The Makefile now sets `top_is_subckt` for every leaf netlist. The `lvs_netlist` setting also writes the subcircuit, but it prints the kit's devices as `M` elements, which ngspice can't use with these models.

## No operating point at slow, -40 C

The access bench stopped at slow, -40 C with "Transient op failed, timestep too small" after gmin and source stepping had failed. At -40 C the nodes between two off transistors (stacked passes in the column tree, the series pull-down of the sense inverter, the clocked keeper of each latch) are joined to the rest of the circuit only by sub-picoampere leakage, which leaves the matrix nearly singular. Every simulation now runs with `rshunt=1e12`, which adds 1 pA per volt from each node to ground, far below the 30 nA of off-cell leakage that the keeper is sized against. The operating point then converges at every corner.

## Stretch access missed at slow

The first full access run at slow gave 2.068 ns at -40 C and 2.038 ns at 125 C, against the 2.0 ns stretch row. CLK to WLEN alone took 0.90 ns, because WLEN rose eight gates after LCLK. The address path settles well before that for an address that meets the 0.5 ns setup, so two inverters were taken out of the WLEN delay (six gates after LCLK). Access at slow fell to 1.974 ns, and the setup case of the access bench still reads every word correctly at every corner and temperature. The falling edge is unchanged, because WLEN falls through the NAND's direct LCLK input.

## Read bench counted correct words as wrong

The first read run at tt reported 48 wrong words, while the waveforms held every word correctly at both check times. In the ngspice control language, `want$bit[cycle]` is read as element `cycle` of a variable named `bit`, so the whole expected vector was compared instead of one bit. The bench now copies `want$bit` to a vector first and then indexes it.

## Droop came out negative without the keeper

At the rise, the precharge clock and the wordline couple the bitline about 35 mV above VDD. Without the keeper, leakage had not yet brought it back below its precharged level after 10 ns, so "precharged level minus level after 10 ns" was negative. The droop bench now measures from the highest level during evaluation to the level 10 ns after the rise. This counts the settling of the coupling step as droop too, so it errs on the safe side.

## Read bench writer corrupted the address waveforms

The first version of benches/read_gen.py put `{vdd}` into the PWL text by replacing every " 1" with " {vdd}". That also rewrote the digit 1 at the start of every time value, so 100.1 ns became "{vdd}00.1n". The fault was seen in the written deck before any simulation ran. The writer now builds each PWL point from separate time and level tokens and maps levels through a table.

## Access figure compared seconds with nanoseconds

The first access bench kept the largest delay by comparing `delay`, in seconds, with `access_ns`, in nanoseconds, so every delay lost the comparison. The fault was seen in the deck before it ran. The bench now compares `delay*1e9`.

## A weak cell passed the margin read at the normal clock

A standalone access run at slow, 125 C, with the cell of word 63, bit 1 given a 1.3 um channel, read that cell in 3.18 ns in mission mode (past the 3.0 ns limit) and in 3.76 ns in margin mode. With a 4 ns high phase the margin read still passed it, so the test mode screened nothing at the normal clock. The margin read is now defined at 1.08 V and 125 C with a 2.5 ns CLK high time (the healthy 2.20 ns at slow plus a 0.3 ns guard band). The margin bench reads all 64 words that way, and the weak cell is a planted fault that must fail both this row and the access row.
