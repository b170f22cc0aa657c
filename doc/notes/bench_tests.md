# Tests of the bench measurements

The figures that the benches print are computed by the project's own code in each deck's control block, so that code is tested like any other product code. The tests in tests/test_benches.py feed each bench a signal with a known answer and compare the printed figure with it. A test copies the deck, removes its kit `.lib` lines and the project's `.include` lines, includes stand-in subcircuits from tests/cases/bench_standins/ instead, adds the stimulus of the case in front of the control block and runs `ngspice -b` on one thread. The control block itself is left exactly as it is in the bench.

The stand-ins keep the subcircuit names, the ports and the inner nets that the benches probe, and they are built from ideal sources, so every planted delay and level is exact and a run takes well under a second. They are test fixtures and say nothing about the read path.

| Stand-in file | Replaces | Behaviour |
|---|---|---|
| read_path.sp | serom_core, serom_datapath, rom_control, rom_keeper | DOUT[3:0], LCLK, WLEN, PCLK, LATN, WL15, SN1 and SO1 copy global stimulus nodes (stim_*), which the test drives with PWL sources. Each bitline is driven from stim_bitline through 1 kohm, and each keeper is a 1 kohm source from stim_keeper, so a bitline of serom_core sits halfway between the two and a bare serom_datapath bitline follows stim_bitline. The supply draws 1 A per volt of stim_supply. |
| sense.sp | rom_sense, rom_latch | SO = offset + VDD/2 (1 - tanh(g (SN - Vt))), with Vt and the offset chosen by TM_MARGIN. The latch is a unity buffer. |
| array.sp | rom_array, rom_keeper | BL8, BL9 and BL10 follow stim_bl8, stim_bl9 and stim_bl10 through 1 kohm, and every other bitline follows stim_bitline. Each keeper feeds 1 mA per volt of stim_keeper into its bitline, so it shifts that bitline by exactly the stim_keeper level. The wordlines and PCLK are left unconnected inside. |
| bist_core.sp | serom_core, sg13g2_buf_1 | DOUT follows the address pins through a lookup table that the test writes from the words it plays. The buffer is an ideal tanh stage with 100 ohm output. |

## Running the tests

You run them with the other tests (`make pytest`) or alone:

    python3 -m pytest -v tests/test_benches.py

They need ngspice and Icarus Verilog on the path and fail when either is missing. The bist tests compile the self-test image from rtl/serom_bist.sv into the pytest folder, so they do not depend on `make rtl`, and they put that image in place of `$ROOT/build/rtl/serom_bist.vvp` in the deck. The read, margin and short margin tests run the committed decks (benches/read.sp, benches/margin.sp and benches/margin_short.sp), and a few of them write a deck of their own with the read bench writer. The whole file (88 tests) runs in about 20 s on one thread.

## Stimulus read back

Some tests check that a deck drives what its own measurement expects. They keep the deck's netlist and transient, swap its control block for one that reads the sources at each CLK rise, and decode every level (a level between 0.3 and 0.7 VDD fails). In the access bench the address, EN and TM_MARGIN sources are replayed against the default content, and the words read must equal the deck's expected list, with EN low at rises 10 and 12 only and TM_MARGIN high from rise 14. In the three read decks the address at each rise must equal the writer's order, EN must be high throughout, TM_MARGIN must be high in the margin decks only, and the first CLK fall must come 4.0 ns (read) or 1.9 ns (margin decks) after the rise.

## Planted signals

CLK rise k is at 4.05 ns + 8 ns k (50%). Every planted edge is 50 ps long and centred on its time. A planted wrong sample is a 0.1 ns pulse centred on the sample time, so a check moved by 0.1 ns misses it.

The array bench has no CLK. Its window starts from the PCLK rise at 2.05 ns (50%), so the start sample is at 1.95 ns, the overshoot window ends at 3.05 ns and the droop window at 12.05 ns. Every bitline of its stand-in charges from 0 V to its precharged level (1.32 V unless a case says otherwise) at 0.5 ns, and BL8 and BL10 fall at 3.0 ns to 0.10 V and 0.20 V, so a swap of the two neighbours shows.

In the access bench DOUT reads 0 or F on every bit, F after rises 1, 2, 4, 6, 8, 11, 12 and 14. The 0 to F reads have their own delays per bit, and every F to 0 read comes 1.9 ns after its rise.

| Rise | DOUT0 | DOUT1 | DOUT2 | DOUT3 |
|---|---|---|---|---|
| 1 | 1.10 ns | 1.30 ns | 1.20 ns | 1.00 ns |
| 4 | 1.05 ns | 1.15 ns | 1.25 ns | 1.00 ns |
| 6 | 1.12 ns | 1.02 ns | 1.08 ns | 1.18 ns |
| 8 | 1.22 ns | 1.06 ns | 1.14 ns | 1.04 ns |
| 11 | 1.16 ns | 1.24 ns | 1.01 ns | 1.09 ns |
| 14 (margin) | 1.50 ns | 1.60 ns | 1.70 ns | 1.40 ns |

| Bench | Test | Planted | Expected |
|---|---|---|---|
| access | stimulus | the deck's own sources, read back | the expected list 1 1 0 1 0 1 0 1 0 0 1 1 0 1 0, and every measured read a 0 to F read in its own mode |
| access | slowest bit | the delays above | access_ns 1.30, access_margin_ns 1.70 (within 5 ps), check_errors 0 |
| access | slowest read | 1.41, 1.44, 1.47, 1.52 and 1.56 ns at rises 1, 4, 6, 8 and 11 in turn, each on another bit | access_ns equal to the planted delay, access_margin_ns 1.70 |
| access | margin on another bit | 1.75 ns on bit 3 at rise 14 | access_margin_ns 1.75, access_ns 1.30 |
| access | margin faster than mission | 1.02 to 1.10 ns at rise 14 | access_margin_ns 1.10, access_ns 1.30 |
| access | beyond the limit | bit 1 at 3.40 ns after rise 1 | access_ns 3.40 |
| access | DOUT never rises | DOUT2 held low | access_ns and access_margin_ns above 3.0, check_errors 16 (both samples of the eight cycles that hold F) |
| access | stuck output | every DOUT at VDD/2 | access_ns and access_margin_ns above 3.0, check_errors 120 |
| access | read after the idle cycle missing | DOUT2 does not rise after rise 11 | access_ns 25.70 (the measure finds the rise-14 edge), check_errors 4 |
| access | late check | DOUT2 low only 0.2 ns before rise 7 | check_errors 1 |
| access | DOUT moves in idle cycle 10 | DOUT2 high from 1.2 to 6.0 ns after rise 10 | check_errors 1, access_ns 1.30 |
| access | DOUT moves in idle cycle 12 | DOUT0 falls 1.9 ns after rise 12 in place of rise 13 | check_errors 2, access_ns 1.30 |
| access | thresholds | a 1 at 0.65 VDD and a 0 at 0.35 VDD (wrong), a 1 at 0.75 VDD and a 0 at 0.25 VDD (right) | check_errors 2 |
| access | stages and skews | WLEN, WL15, SN1, SO1 and DOUT1 at 0.30, 0.50, 0.90, 1.05 and 1.30 ns after rise 1, and LCLK, WLEN, PCLK and LATN at 0.10, 0.25, 0.45 and 0.60 ns after the next fall | stages 0.30, 0.20, 0.40, 0.15 and 0.25 ns, skews 0.10, 0.15, 0.20 and 0.35 ns |
| access | edges out of order | WLEN falls 0.04 ns after CLK, before LCLK | skew_wlen_ns -0.06 |
| access | missing edge | SN1 never falls, or one of LCLK, WLEN, PCLK and LATN never moves | stage_bitline_ns above 8 ns, at least one skew of 0 or less |
| read decks | stimulus | the deck's own sources, read back | the writer's order, EN high, TM_MARGIN as the deck's mode, the first CLK fall |
| read decks | default content | DOUT plays each word 1.2 ns after its rise | errors 0 in each deck |
| read decks | stuck output | every DOUT at VDD/2 | errors 64, 166 and 6 (every read) |
| read decks | 1 after the fall | bit 2 of one read goes from 0 to 1 only 0.5 ns after the deck's CLK fall (at a read past the first 64 in the margin deck) | errors 1 in the read deck, 0 in the margin decks |
| read decks | 1 lost at the strobe | a 1 that is right at the fall is low 1.0 ns later | errors 0 in the read deck, 1 in the margin decks |
| read decks | late check | one bit of one read wrong only 0.2 ns before the next rise | errors 1 in each deck |
| read | words, not bits | two bits of one word wrong at both samples, one bit of another word at the fall only | errors 2 |
| read | thresholds | as in access, on four words | errors 2 |
| read, margin | other content | a deck written for 64 fixed-seed random words, played right and then with the default content | errors 0, then the number of reads whose words differ |
| margin short | CLK high time | a deck written with `--high 2.5`, and bit 3 of word 63 arriving 3.3 ns after the rise | errors 0 with the 3.5 ns strobe, 1 in the committed deck (2.9 ns strobe) |
| margin decks | no power | the deck text | no power_mw and no i(VDD) in the margin decks, power_mw in the read deck |
| read | power | 100 uA and 50 uA from VDD, and 1 mA before the first rise followed by 50 uA | power_mw 0.12, 0.06 and 0.06 (within 1%) |
| droop | overshoot is not droop | stim_bitline 1.32 V, 1.40 V 0.1 ns after the rise, ramping to 1.30 V at the window end, stim_keeper flat at 1.32 V, 1.6 V spikes before the start sample and after the window, DOUT2 at 0.1 V until 14.5 ns | droop_mv 10, droop_nokeeper_mv 20, overshoot_mv 40, overshoot_nokeeper_mv 80, both DOUT ends 0.1 V |
| droop | keeper above bare | stim_keeper 1.32 V, 1.45 V and 1.20 V | droop_mv 70, droop_nokeeper_mv 20, overshoot_mv 105, overshoot_nokeeper_mv 80 |
| droop | fall at the rise | stim_bitline drops to 1.25 V 0.1 ns after the rise and stays | droop_mv 35, droop_nokeeper_mv 70, both overshoots 0 |
| droop | negative droop | stim_bitline precharged to 1.30 V, 1.36 V after the rise, 1.34 V at the end | droop_mv -20, droop_nokeeper_mv -40, overshoot_mv 30, overshoot_nokeeper_mv 60 |
| droop | missing bitline | the core's bitline 9 renamed, so xcore.bl9 is not in the run | droop_mv above 100, overshoot_mv below -100, droop_nokeeper_mv 20, overshoot_nokeeper_mv 80 |
| droop | no clock edge | CLK held low | droop_mv and droop_nokeeper_mv above 100 |
| array | droop, overshoot and dip | BL9 1.36 V 0.05 ns after the rise, 1.32 V from 2.6 ns, 1.25 V at 6 ns, then 1.31 V ramping to 1.29 V at the window end, with spikes to 1.60 V and 1.00 V before the start sample, to 1.50 V at 3.2 ns and to 1.00 V and 1.60 V after the window | droop_mv 30, overshoot_mv 40, dip_mv 70, neighbour_left_v 0.10, neighbour_right_v 0.20 |
| array | overshoot is not droop | BL9 1.40 V 0.05 ns after the rise, ramping to 1.31 V at the window end | droop_mv 10, overshoot_mv 80, dip_mv 10 |
| array | highest and lowest level | bumps to 1.35 V and 1.38 V at 2.3 ns and 2.8 ns, dips to 1.24 V and 1.27 V at 4 ns and 8 ns, 1.30 V from 10 ns, each pair in both orders | droop_mv 20, overshoot_mv 60, dip_mv 80 |
| array | precharge | BL9 precharged to 0.30 V, 1.17 V and 1.21 V (90% of VDD is 1.188 V), 20 mV lower from 6 ns | droop_mv 1000, 1000 and 20, dip_mv 20 |
| array | neighbour that never falls | BL8 and BL10 at 1.32 V and 0.10 V, then 0.70 V and 0.10 V, each pair in both orders, BL9 30 mV lower from 6 ns | droop_mv 1000, both neighbour levels as planted |
| array | neighbours just below VDD/2 | BL8 and BL10 at 0.62 V | droop_mv 30 |
| array | keeper | every keeper sinks 20 uA from 6 ns, BL9 flat | droop_mv 20, dip_mv 20, neighbour levels 0.08 V and 0.18 V |
| array | missing bitline | BL9 renamed in the deck's array and keeper lines, so v(BL9) is not in the run | droop_mv and dip_mv above 100, overshoot_mv below -100, neighbour levels 0.10 V and 0.20 V |
| array | no precharge edge | PCLK held low | droop_mv above 100 (1000, because the neighbour measures fail as well) |
| trip | planted levels | Vt 0.66 and 0.50 V, then 0.56 and 0.49 V, gain 1000 per volt | the SO = SN crossings (bisected in the test) within 1 mV, and their ratio and gap |
| trip | soft gain | gain 5 per volt, where the crossing sits more than 10 mV from Vt | the crossing, not Vt |
| trip | margin above mission | Vt 0.60 and 0.65 V | margin_gap_mv -50 |
| trip | no crossing | SO offset by -1.3 V in one mode | trip_ratio below 0.45 or margin_gap_mv below 60 |
| bist | default content | the lookup plays the default content | signature_ok 1, bist_sig 51733 (0xCA15) |
| bist | one bit flipped | bit 0 of word 37 flipped | signature_ok 0, bist_sig 36861 |
| bist | X on DOUT | bit 2 of word 5 at VDD/2 | signature_ok 0, bist_sig -1 |

## Read orders of the writer

The margin and short margin orders are checked in Python, without a simulation. The test keeps its own list of the reads that are needed (every word after a word with a 1 and after one with a 0 on each bit, where the content holds that value on that bit) and its own list of the reads that an order makes.

| Content | Expected |
|---|---|
| default | margin_order starts with words 0 to 63 in address order, makes every needed read and has 166 reads |
| 64 random words, seeds 1, 7 and 2024 | the same, without a fixed length |
| random words with bit 0 set in every word | no read after a 0 on bit 0 is needed, and the order still ends and makes every other read |
| default | short_order gives 0 63 62 63 0 63 |

The loop of margin_order is stopped when it passes more than twice per read still missing after address order, because every pass either makes a needed read or steps to a word that makes one next. An order that never ends therefore fails in a few seconds instead of hanging the run. The writer is also run with `--margin --short`, which must exit with status 2 and write nothing.

## Not tested

The bist bench's check that the run reached 544 ns is not tested, because the transient length sits in the control block and the tests never change that block.

The overshoot and dip figures have no row, so their tests check the planted values and, for a missing bitline, only the sign of the failing value. Their peak is preset to -1 V, the lowest level of the array bench to -1 V and every start to 1e3 V, so a missing bitline prints an overshoot of about -1e6 mV and a dip of about 1e6 mV.

No array case tells a start sample at the PCLK rise itself from one 0.1 ns before it, because the planted step after the rise begins 25 ps after it. Nor does any case tell an overshoot window that opens at the rise from one that opens at the start sample.

Note that when PCLK never rises, the MAX and MIN measures of the array bench, whose window then lies past the end of the transient, print 0 instead of keeping their presets. The overshoot and dip are still far off (-1e6 mV and 1e6 mV) because the start keeps its 1e3 V preset.

## Failures found and mended

Three cases failed at first and exposed two bench bugs. Both benches were mended, and the cases now pass.

| Test | Printed before the fix | Cause and fix |
|---|---|---|
| access, PCLK never falls | skew_precharge_ns = 4e12 | The falling-edge times were preset to 1e3, 2e3, 3e3 and 4e3 s in edge order, so a missing PCLK fall read as a huge positive skew, which met a minimum skew. Every edge after the CLK fall is now preset to -1, so the skew into a missing edge is negative. |
| access, LATN never rises | skew_latch_open_ns = 4e12 | the same presets, the same fix |
| droop, bitline not in the run | droop_mv = -1.001e6 | start was preset to -1 and finish to 1e3, so a failed measure printed a large negative droop. The presets are now the other way round (start 1e3, finish -1), which prints a droop of about 1e6 mV. |

Every test passes on the current decks, and no case is a listed miss.

The slice and wordline benches have tests of their own in the same form, tests/test_slice_bench.py and tests/test_wordline_bench.py, with their stand-ins tests/cases/bench_standins/slice.sp and wordline.sp. Their cases are listed in doc/notes/slice.md and doc/notes/wordline.md. Since the bit slices were drawn, the read path stand-in drives SN and SO of bit 1 inside a slice instance (Xslice1), because the access bench probes them there.
