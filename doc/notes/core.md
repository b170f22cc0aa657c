# Core and benches: failures met and their fixes

## Leaf netlists had no subcircuit

xschem writes the top schematic of a netlist with its `.subckt` and `.ends` lines commented out (`**.subckt`), so the leaf cells could not be instantiated. The Makefile now sets `top_is_subckt` for every leaf netlist. The `lvs_netlist` setting also writes the subcircuit, but it prints the kit's devices as `M` elements, which ngspice can't use with these models.

## No operating point at slow, -40 C

The access bench stopped at slow, -40 C with "Transient op failed, timestep too small" after gmin and source stepping had failed. At -40 C the nodes between two off transistors (stacked passes in the column tree, the series pull-down of the sense inverter, the clocked keeper of each latch) are joined to the rest of the circuit only by sub-picoampere leakage, which leaves the matrix nearly singular. Every simulation now runs with `rshunt=1e12`, which adds 1 pA per volt from each node to ground, far below the 30 nA of off-cell leakage that the keeper is sized against. The operating point then converges at every corner.

## Stretch access missed at slow

The first full access run at slow gave 2.068 ns at -40 C and 2.038 ns at 125 C, against the 2.0 ns stretch row. CLK to WLEN alone took 0.90 ns, because WLEN rose eight gates after LCLK. The address path settles well before that for an address that meets the 0.5 ns setup, so two inverters were taken out of the WLEN delay (six gates after LCLK). Access at slow fell to 1.974 ns, and the setup case of the access bench still reads every word correctly at every corner and temperature. The falling edge is unchanged, because WLEN falls through the NAND's direct LCLK input.

## Read bench counted correct words as wrong

The first read run at tt reported 48 wrong words, while the waveforms held every word correctly at both check times. In the ngspice control language, `want$bit[cycle]` is read as element `cycle` of a variable named `bit`, so the whole expected vector was compared instead of one bit. The bench now copies `want$bit` to a vector first and then indexes it.

## Droop figure could not tell a keeper from none

At the rise, the precharge clock couples the bitline about 30 to 35 mV above VDD. Without the keeper, leakage had not yet brought it back below its precharged level after 10 ns, so "precharged level minus level after 10 ns" came out negative. The bench was first changed to measure from the highest level during evaluation, but that figure measured the decay of the coupling step: 35.5 mV with the keeper and 34.6 mV without it, so a keeper that never turned on would have passed both rows. The bench now measures from the precharged level 0.1 ns before the rise to the level 10 ns after it, and prints the coupling step as overshoot_mv of its own. At fast, 1.32 V, 125 C on the schematic this gave 4.5 mV with the keeper (which holds the bitline a few mV under VDD against the leakage) and -1.1 mV without it (the bare bitline still sits above its precharged level). The stretch row's bench lists droop_nokeeper_mv as printed as it is, because a negative droop is a real result there.

## Read bench writer corrupted the address waveforms

The first version of benches/read_gen.py put `{vdd}` into the PWL text by replacing every " 1" with " {vdd}". That also rewrote the digit 1 at the start of every time value, so 100.1 ns became "{vdd}00.1n". The fault was seen in the written deck before any simulation ran. The writer now builds each PWL point from separate time and level tokens and maps levels through a table.

## Access figure compared seconds with nanoseconds

The first access bench kept the largest delay by comparing `delay`, in seconds, with `access_ns`, in nanoseconds, so every delay lost the comparison. The fault was seen in the deck before it ran. The bench now compares `delay*1e9`.

## A weak cell passed the margin read at the normal clock

A standalone access run at slow, 125 C, with the cell of word 63, bit 1 given a 1.3 um channel, read that cell in 3.18 ns in mission mode (past the 3.0 ns limit) and in 3.76 ns in margin mode. With a 4 ns high phase the margin read still passed it, so the test mode screened nothing at the normal clock. The margin read is now defined at 1.08 V and 125 C with a 2.5 ns CLK high time (the healthy 2.20 ns at slow plus a 0.3 ns guard band). The margin bench reads all 64 words that way, and the weak cell is a planted fault that must fail both this row and the access row.

## Address latch took an address changed after the rise

A fixed-seed mismatch run of the access bench at slow, 1.08 V, 125 C (20 samples) failed in 2 samples, while the nominal run passed. In one, A0 changed 0.1 ns after a rise reached the address latch before it had closed (LATN fell about 0.45 ns after the rise, four gates after CLK), so word 20 was read for word 21. In the other, a latch output hung near 0.5 V before it took the new value and the wrong wordline fired. The enable latch closed two gates after CLK against a data path of two gates, the tightest race in the block.

The address latches now close one gate after the CLK pin: LATN is the NOR of the CLK pin itself and WLEND, ahead of the clock buffer, and LAT is driven by a rom_inv4. They still open last at the fall, after WLEND. The enable path has three inverters after its NOR in place of one, so a change of EN 0.1 ns after the rise reaches the enable latch after it has closed. The same mismatch run (20 samples, `signoff sim` of the access bench at slow with `samples = 20` and `at = {temp = [125]}`) then read every word right in every sample, with access from 1.911 to 1.981 ns on the schematic. The access bench under mismatch at slow and both temperature ends is now a row of its own (access_mismatch and access_checks_mismatch).

## EN and A[1:0] timing were never changed in a bench

The datasheet gave the setup and hold of EN and A[1:0] as tested, but EN was a constant in every deck and the setup case moved only A[5:2]. The access bench now reads 15 words: A0, then A1 and A0 together, change exactly at the setup time inside row 5 (rises 8 and 9), EN falls at the setup time before rise 10 and rises 0.1 ns after it (cycle 10 stays idle), EN falls 0.1 ns after rise 11 (which still reads) and rises at the setup time before rise 13, and DOUT must hold its word through the idle cycles 10 and 12.

## Wire estimates replaced by the extraction

Once the array was drawn, the core benches simulate its extraction in place of rom/rom_array.spice, and the bitline and wordline estimates (5 fF and 4 fF) were removed from serom_datapath. The stub from the array edge to the column tree keeps an estimate of 1 fF a bitline and the sense node its 3 fF, because neither is drawn. The extracted bitlines are lighter than the estimates. Access at slow, 125 C was 1.944 ns on the schematic with estimates (CI run on commit 8c7768e) and is 1.811 ns on the extracted array (`signoff run signoff/serom.toml` on commit a923cab, which also holds the latch and margin changes above), so the margin read's high time was set again on the extraction (see the note on the margin read).
