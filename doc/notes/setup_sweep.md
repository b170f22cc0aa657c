# Address and EN setup sweep

The datasheet gives 0.5 ns of address and EN setup to the CLK rise. The access bench tests exactly that value in its setup cases (.param setup=0.5n): words 40 and 20 on the complementary rows 10 and 5 are applied at the setup time before rises 3 and 4, A[1:0] moves inside row 5 at the setup time before rises 8 and 9, EN falls at the setup time before rise 10 (an idle cycle that must hold DOUT) and rises at the setup time before rise 13. The sweep runs the same bench with other values of setup, at slow and 125 C, where the decoder is slowest.

## Running the sweep

The sweep is a make target outside CI:

    make setup_sweep

which runs

    signoff sim signoff/serom.toml access --corner slow --at temp=125 --at setup=0.1n,0.2n,0.3n,0.4n,0.5n,0.6n,0.7n,0.8n,0.9n,1.0n --samples 0 -j 2 --out build/signoff/setup_sweep

`--at setup=...` sets the deck's own setup parameter in each run, so the committed deck is unchanged and runs at 0.5 ns in CI. A setup passes when check_errors is 0 and access_ns is at most 3.0 ns, which are the access_checks and access rows of signoff/serom.toml. Each run's figures are in build/signoff/setup_sweep/spec/access/, and the command ends with exit status 1 while any setup in the sweep fails a row, as 0.1 and 0.2 ns do. Read the table that it prints rather than its status. Ten runs take about 8 minutes on two cores.

## Results

The sweep below ran on commit d160088 (the array with grounded shields between the bitlines), on the extracted array with the leaf cells from their schematics, at ss, 1.08 V and 125 C, without mismatch. The same sweep on commit 1596bec, before the shields were drawn, gave the same pass and fail pattern with an access of 1.811 ns.

| Setup | check_errors | access_ns | Result |
|---|---|---|---|
| 0.1 ns | 32 | 17.889 | fail |
| 0.2 ns | 8 | 1.903 | fail |
| 0.3 ns | 0 | 1.903 | pass |
| 0.4 ns | 0 | 1.903 | pass |
| 0.5 ns | 0 | 1.903 | pass |
| 0.6 ns | 0 | 1.903 | pass |
| 0.7 ns | 0 | 1.903 | pass |
| 0.8 ns | 0 | 1.903 | pass |
| 0.9 ns | 0 | 1.903 | pass |
| 1.0 ns | 0 | 1.903 | pass |

The smallest passing setup is 0.3 ns, so the datasheet's 0.5 ns keeps 0.2 ns of margin at slow and 125 C. Every setup of 0.5 ns or more passes.

At 0.2 ns the eight wrong samples are all four DOUT bits of the idle cycle at rise 10, at both check times (found by printing each wrong sample from a copy of the 0.2 ns run deck). EN fell 0.2 ns before that rise, but the enable latch still took it as high, so the cycle read a word instead of holding DOUT. The address setup cases still read correctly at 0.2 ns, so EN sets the limit. Its path has three inverters after the enable NOR, which hold a change of EN 0.1 ns after the rise off the latch, and these cost setup time. At 0.1 ns the address cases fail as well. The access_ns of 17.889 ns there is a later DOUT edge that the measure found after a failed read, and check_errors is the figure to trust for that run.

access_ns does not move with setup, because the worst read is the read after word 0 at rise 1, which does not use the setup parameter.

The sweep was not run with mismatch, at other corners or at -40 C.
