# Address setup, EN setup and minimum CLK low time

The datasheet gives 0.6 ns of address setup and 0.6 ns of EN setup to the CLK rise, and a minimum CLK low time of 1.8 ns. The access bench tests exactly those values (.param setup=0.6n, en_setup=0.6n, low=1.8n): words 40 and 20 on the complementary rows 10 and 5 are applied at the setup time before rises 3 and 4, A[1:0] moves inside row 5 at the setup time before rises 8 and 9, EN falls at the EN setup time before rise 10 (an idle cycle that must hold DOUT) and rises at the EN setup time before rise 13, and a series source holds CLK high after rise 2 so that the low phase before rise 3 lasts exactly the low time. The sweeps run the same bench with other values at slow, 1.08 V, at -40 C and 125 C.

Since the wordline fires from the clock edge, the address must be through the transparent input latches, the predecoders and their drivers when CLK rises: WLEN rises at LCLK's depth and no longer waits six gates for the predecode lines. The setup therefore sets both whether the right word is read and how fast.

## Running the sweeps

The sweeps are make targets outside CI:

    make low_sweep SWEEP_CORES=6
    make setup_sweep SWEEP_CORES=4
    make en_setup_sweep SWEEP_CORES=4

which run, for example,

    signoff sim signoff/serom.toml access --corner slow --at temp=-40,125 --at low=1.4n,1.5n,1.6n,1.7n,1.8n,2.0n --samples 0 -j 6 --out build/signoff/low_sweep

`--at NAME=...` sets the deck's own parameter in each run, so the committed deck is unchanged and runs at the datasheet values in CI. A value passes when check_errors is 0 and access_ns is at most 3.0 ns, which are the access_checks and access rows of signoff/serom.toml. Each run's figures are in build/signoff/<sweep>/spec/access/, and each command ends with exit status 1 because some values in it fail a row on purpose. Read the table that it prints rather than its status. With all three at once on 8 cores, the low sweep took 3.2 minutes and the other two about 10 minutes together.

## Results

The sweeps ran on the design of commit 4d7e696 (every block of the read path from its extraction, the control block drawn), at ss, 1.08 V, without mismatch. The low sweep ran with setup and EN setup at 0.5 ns, and the two setup sweeps with the low time at 1.8 ns and the other setup at 0.5 ns.

### Minimum CLK low time

| Low time before rise 3 | check_errors -40 C | check_errors 125 C |
|---|---|---|
| 1.4 ns | 8 | 8 |
| 1.5 ns | 8 | 0 |
| 1.6 ns | 0 | 0 |
| 1.7 ns | 0 | 0 |
| 1.8 ns | 0 | 0 |
| 2.0 ns | 0 | 0 |

The eight wrong samples are the four DOUT bits of rise 3 at both check times, which read 1111, the word of rise 2, in place of 0000 (found by printing each wrong sample from a copy of the 1.5 ns, -40 C run deck). In that copy the falling edge reached PCLK 1.23 ns and LATN 1.27 ns after the CLK pin fell (through the clock buffer, the clock gate, LCLK's driver, the GD delay, WLEN and the WDB or LATN gates), so a 1.5 ns low phase left both the precharge of the bitlines and the new address about 0.25 ns before the rise. Either would read the old word, and the run does not tell which of the two failed first. The smallest passing low time is 1.6 ns at both temperature ends, and the datasheet's 1.8 ns keeps 0.2 ns of margin, as the setup figures do. At a 4 ns period and 50% duty the low phase is 2.0 ns.

This is longer than the 1.1 ns that the schematic of the control block needed. The extraction adds the wire of LCLK, GD, WLEN and WDB, and each delay inverter drives NAND2x4 gates and a long wire.

### Address setup

| Setup | check_errors -40 C | access_ns -40 C | check_errors 125 C | access_ns 125 C |
|---|---|---|---|---|
| 0.2 ns | 16 | 25.395 | 16 | 25.374 |
| 0.25 ns | 16 | 25.395 | 16 | 25.374 |
| 0.3 ns | 12 | 25.394 | 0 | 1.669 |
| 0.35 ns | 0 | 1.607 | 0 | 1.562 |
| 0.4 ns | 0 | 1.547 | 0 | 1.504 |
| 0.5 ns | 0 | 1.436 | 0 | 1.401 |
| 0.6 ns | 0 | 1.401 | 0 | 1.383 |
| 0.8 ns | 0 | 1.401 | 0 | 1.383 |

The smallest passing setup is 0.35 ns. Below 0.6 ns the setup case is the slowest read of the bench: the new row's predecode lines are still moving when WLEN rises, so the old row's wordline starts to pull its bitlines and the new wordline rises late. From 0.6 ns up access_ns no longer moves with setup, and the worst read is the read after word 0 at rise 1, which does not use the setup parameter. The datasheet therefore states 0.6 ns: every word is read, and read at the datasheet's access time, with 0.25 ns of functional margin. The access_ns of about 25.4 ns in the failing runs is a later DOUT edge that the measure found after a failed read, and check_errors is the figure to trust there.

### EN setup

| EN setup | check_errors -40 C | check_errors 125 C |
|---|---|---|
| 0.15 ns | 16 | 16 |
| 0.2 ns | 16 | 16 |
| 0.25 ns | 16 | 16 |
| 0.3 ns | 16 | 16 |
| 0.4 ns | 0 | 0 |
| 0.5 ns | 0 | 0 |

access_ns does not move with the EN setup (1.436 ns at -40 C and 1.401 ns at 125 C in every run, with the address setup at 0.5 ns). The smallest passing EN setup is 0.4 ns, and the datasheet's 0.6 ns keeps 0.2 ns of margin. EN passes the enable NOR and three hold inverters before the enable latch, which is clocked from CK two gates after the CLK pin. The inverters keep a change of EN 0.1 ns after the rise off the latch under mismatch, and they cost setup time. The previous control block, from its schematic, passed from 0.3 ns (commit d160088).

The sweeps were not run with mismatch, at other corners or between the listed values. The access bench's fixed-seed mismatch rows (access_mismatch and access_checks_mismatch, 10 samples at each temperature end at slow) run in CI at the datasheet values.
