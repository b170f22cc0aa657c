# Tests of the bench measurements

The figures that the benches print are computed by the project's own code in each deck's control block, so that code is tested like any other product code. The tests in tests/test_benches.py feed each bench a signal with a known answer and compare the printed figure with it. A test copies the deck, removes its kit `.lib` lines and the project's `.include` lines, includes stand-in subcircuits from tests/cases/bench_standins/ instead, adds the stimulus of the case in front of the control block and runs `ngspice -b` on one thread. The control block itself is left exactly as it is in the bench.

The stand-ins keep the subcircuit names, the ports and the inner nets that the benches probe, and they are built from ideal sources, so every planted delay and level is exact and a run takes well under a second. They are test fixtures and say nothing about the read path.

| Stand-in file | Replaces | Behaviour |
|---|---|---|
| read_path.sp | serom_core, serom_datapath, rom_input, rom_keeper | DOUT[3:0], LCLK, WLEN, PCLK, LATN, WL15, SN1 and SO1 copy global stimulus nodes (stim_*), which the test drives with PWL sources. Each bitline is driven from stim_bitline through 1 kohm, and each keeper is a 1 kohm source from stim_keeper, so a bitline of serom_core sits halfway between the two and a bare serom_datapath bitline follows stim_bitline. The supply draws 1 A per volt of stim_supply. |
| sense.sp | rom_sense, rom_latch | SO = offset + VDD/2 (1 - tanh(g (SN - Vt))), with Vt and the offset chosen by TM_MARGIN. The latch is a unity buffer. |
| bist_core.sp | serom_core, sg13g2_buf_1 | DOUT follows the address pins through a lookup table that the test writes from the words it plays. The buffer is an ideal tanh stage with 100 ohm output. |

## Running the tests

You run them with the other tests (`make pytest`) or alone:

    python3 -m pytest -v tests/test_benches.py

They need ngspice and Icarus Verilog on the path and fail when either is missing. The bist tests compile the self-test image from rtl/serom_bist.sv into the pytest folder, so they do not depend on `make rtl`, and they put that image in place of `$ROOT/build/rtl/serom_bist.vvp` in the deck. The whole file runs in about 6 s.

## Planted signals

CLK rise k is at 4.05 ns + 8 ns k (50%). Every planted edge is 50 ps long and centred on its time. A planted wrong sample is a 0.1 ns pulse centred on the sample time, so a check moved by 0.1 ns misses it.

| Bench | Test | Planted | Expected |
|---|---|---|---|
| access | slowest bit | DOUT rises 1.10, 1.30, 1.20 and 1.00 ns after rise 1, 1.05 to 1.25 ns after rise 4, 1.40 to 1.70 ns after rise 8, and 1.9 ns after every other read | access_ns 1.30, access_margin_ns 1.70 (within 5 ps), check_errors 0 |
| access | other order | the slowest mission delay (1.45 ns) on bit 0 at rise 4, the slowest margin delay (1.75 ns) on bit 3 | 1.45 and 1.75 |
| access | beyond the limit | bit 1 at 3.40 ns after rise 1 | access_ns 3.40 |
| access | DOUT never rises | DOUT2 held low | access_ns and access_margin_ns above 3.0, check_errors 10 (both samples of the five F reads) |
| access | late check | DOUT2 low only 0.2 ns before rise 7 | check_errors 1 |
| access | thresholds | a 1 at 0.65 VDD and a 0 at 0.35 VDD (wrong), a 1 at 0.75 VDD and a 0 at 0.25 VDD (right) | check_errors 2 |
| access | stages and skews | WLEN, WL15, SN1, SO1 and DOUT1 at 0.30, 0.50, 0.90, 1.05 and 1.30 ns after rise 1, and LCLK, WLEN, PCLK and LATN at 0.10, 0.25, 0.45 and 0.60 ns after the next fall | stages 0.30, 0.20, 0.40, 0.15 and 0.25 ns, skews 0.10, 0.15, 0.20 and 0.35 ns |
| access | edges out of order | WLEN falls 0.04 ns after CLK, before LCLK | skew_wlen_ns -0.06 |
| access | missing edge | SN1 never falls, or one of LCLK, WLEN, PCLK and LATN never moves | stage_bitline_ns above 8 ns, at least one skew of 0 or less |
| read | default content | DOUT plays each word 1.2 ns after its rise | errors 0 |
| read | late check | one bit of one word wrong only 0.2 ns before the next rise | errors 1 |
| read | words, not bits | two bits of one word wrong at both samples, one bit of another word at the fall only | errors 2 |
| read | thresholds | as in access, on four words | errors 2 |
| read | stuck output | every DOUT at VDD/2 | errors 64 |
| read | other content | a deck written by the read bench writer for 64 fixed-seed random words, played right and then with the default content | errors 0, then the number of differing words |
| read | power | 100 uA and 50 uA from VDD, and 1 mA before the first rise followed by 50 uA | power_mw 0.12, 0.06 and 0.06 (within 1%) |
| droop | keeper below bare | stim_bitline steps to 1.35 V after the rise and ramps to 1.30 V at the window end, stim_keeper flat at 1.32 V, a 1.6 V spike before the rise, DOUT2 at 0.1 V until 14.5 ns | droop_mv 25, droop_nokeeper_mv 50, both DOUT ends 0.1 V |
| droop | keeper above bare | stim_keeper 1.45 V to 1.25 V | droop_mv 125, droop_nokeeper_mv 50 |
| droop | missing bitline | the core's bitline 9 renamed, so xcore.bl9 is not in the run | droop_mv above 100 |
| trip | planted levels | Vt 0.66 and 0.50 V, then 0.56 and 0.49 V, gain 1000 per volt | the SO = SN crossings (bisected in the test) within 1 mV, and their ratio and gap |
| trip | soft gain | gain 5 per volt, where the crossing sits more than 10 mV from Vt | the crossing, not Vt |
| trip | margin above mission | Vt 0.60 and 0.65 V | margin_gap_mv -50 |
| trip | no crossing | SO offset by -1.3 V in one mode | trip_ratio below 0.45 or margin_gap_mv below 60 |
| bist | default content | the lookup plays the default content | signature_ok 1, bist_sig 51733 (0xCA15) |
| bist | one bit flipped | bit 0 of word 37 flipped | signature_ok 0, bist_sig 36861 |
| bist | X on DOUT | bit 2 of word 5 at VDD/2 | signature_ok 0, bist_sig -1 |

The bist bench's check that the run reached 544 ns is not tested, because the transient length sits in the control block and the tests never change that block.

## Failures found and mended

Three cases failed at first and exposed two bench bugs. Both benches were mended, and the cases now pass.

| Test | Printed before the fix | Cause and fix |
|---|---|---|
| access, PCLK never falls | skew_precharge_ns = 4e12 | The falling-edge times were preset to 1e3, 2e3, 3e3 and 4e3 s in edge order, so a missing PCLK fall read as a huge positive skew, which met a minimum skew. Every edge after the CLK fall is now preset to -1, so the skew into a missing edge is negative. |
| access, LATN never rises | skew_latch_open_ns = 4e12 | the same presets, the same fix |
| droop, bitline not in the run | droop_mv = -1.001e6 | start was preset to -1 and finish to 1e3, so a failed measure printed a large negative droop. The presets are now the other way round (start 1e3, finish -1), which prints a droop of about 1e6 mV. |

## Margin read deck

The margin read deck comes from the same writer as the read deck. Three tests cover what differs: every word played 2.0 ns after the rise reads with no error, a 1 held low only at the 2.5 ns falling edge counts as one wrong word in the margin deck and as none in the read deck (which samples at 4.0 ns), and the deck holds TM_MARGIN high and prints no power.
