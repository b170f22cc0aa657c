Design review
=============

The plan of serom was reviewed against the specification before design work started, by working concrete cases through it at the worst corner. Each finding below changed the plan. The table gives the failing case, the fix, and the test or run that covers it with the figure that run gave. Unless a row says otherwise, the figures come from ``signoff run signoff/serom.toml`` on commit d160088, with the leaf cells simulated from their schematics and the drawn array, with grounded shields between its bitlines, from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 26 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and figure
   * - R1 falling-edge order
     - high
     - A[1:0] changes 0.1 ns after the rise while a 0 is read beside an F in the same row. If the input latches open before the output latch holds, the sense node shares charge with a discharged bitline and 1111 is held until the next rise.
     - At the fall, LCLK falls first, then WLEN, then precharge starts and the input latches open, each a few gate delays after the one before. The enable latch is clocked from the clock gate's own node.
     - access bench, address changed 0.1 ns after rises 5 and 6 inside row 5 with DOUT checked at the fall and 0.2 ns before the next rise: access_checks 0 at all ten corner and temperature runs. Smallest skews (fast, -40 C): LCLK to WLEN 0.146 ns, WLEN to precharge 0.155 ns, WLEN to input latches open 0.116 ns. The read bench also changes every address 0.1 ns after the rise: 0 errors at every corner.
   * - R2 self-test needs EN
     - high
     - With EN parked low the clock gate keeps the array idle, the MISR compacts one stale word 64 times and BIST_PASS is 0 on a good part.
     - The effective enable is EN OR BIST_SEL, taken in front of the enable latch.
     - bist bench with EN held low for the whole run: signature_ok 1 at all five corners. The logic bench (tests/logic/serom_tb.sv around rtl/serom_macro.sv) checks at every CLK rise of its self-test runs, with EN held low, that the effective enable is 1 whenever BIST_SEL is 1: logic_bench 0 failures.
   * - R3 margin gap at slow
     - high
     - At ss, 1.08 V, -40 C the sense inverter trips near weak inversion, so a parallel pull-down leg gives 46 to 68 mV, and its gate loads SN.
     - The margin mechanism lowers the pull-up's source through a long-channel NMOS follower that only margin mode switches in. SN sees the same devices in both modes.
     - trip bench, run at slow and fs first: margin_gap_mv 161.6 (slow), 181.7 (fs), 224.3 (sf), 229.0 (tt), 334.5 (fast). Under fixed-seed mismatch (50 samples each, trip_margin_mismatch): at least 145.8 mV at slow and 166.5 mV at fs.
   * - R4 setup against WLEN
     - high
     - An address that meets the setup settles on the predecode lines after WLEN would have fired, so the old row's wordline pulls its bitlines and a 0 reads as 1.
     - WLEN rises six gates after LCLK, after the slowest predecode path has settled for an address that met the setup.
     - access bench, words 40 and 20 (rows 10 and 5, complementary) applied exactly 0.5 ns before the rise, both ways, and A[1:0] moved inside row 5 at the same setup: no wrong sample at any corner or temperature. ``make setup_sweep`` (0.1 to 1.0 ns at slow and 125 C, on commit d160088, outside CI): the smallest passing setup is 0.3 ns, and at 0.2 ns the enable latch still takes an EN that fell, so EN sets the limit.
   * - R5 access at ss 125 C
     - medium
     - NMOS drive at ss 125 C is well below ss -40 C, so the 2.0 ns stretch row is at risk.
     - The access budget is made for ss, 1.08 V, 125 C, and SN carries no margin load.
     - access bench at slow with 125 C: 1.903 ns (CLK to WLEN 0.791, wordline 0.179, bitline to SN trip 0.542, sense 0.129, latch and DOUT 0.263). Worst over all runs 1.934 ns at slow, -40 C, within the 2.0 ns stretch row. The read-path model gives 1.912 ns at slow, 1.2% from the transistors.
   * - R6 DOUT window unchecked
     - medium
     - A bench that samples DOUT only at the fall passes a part whose DOUT is overwritten after it.
     - The read bench checks DOUT at the falling edge and 0.2 ns before the next rise.
     - read bench: 0 wrong words at every corner, both checks counted.
   * - R7 CI time and fault targets
     - medium
     - About 85 simulations, and a 64-cycle bench may take 9 to 15 minutes if a cycle costs what the first guesses said.
     - Seconds per cycle are measured before the long benches are written. Faults aim at access, trip, short margin decks and the layout.
     - ``signoff run signoff/serom.toml`` on commit a923cab on 8 cores: spec check 1133 s, of which the long pattern benches took 4801 s of CPU at a relative tolerance of 1e-3 against 9439 s at 1e-4 on commit 7feeb12. Fault stage 642 s, set by a fault on the access row (638 s), which is therefore not part of CI. On commit d160088, with the model, abort, logic and flow benches added, the spec check took 1050 s and the fault stage 162 s. The CI script prints its own wall time (``ci: make test took N s``), and the note on simulation time keeps the record.
   * - R8 trip spread
     - low
     - With the inverter set for 0.55 VDD at tt, fs and sf move it to about 0.47 and 0.62 VDD.
     - The budget is 0.47 to 0.63 VDD, checked at fs and sf first.
     - trip bench: trip_ratio 0.516 (fs), 0.602 (sf), 0.531 (slow), 0.557 (tt), 0.582 (fast).
   * - R9 BIST_START abort
     - low
     - BIST_START dropped just before a rise switches the address mux while the input latches are open, so the first mission read after an abort fires two rows.
     - BIST_START changes only while CLK is high.
     - bist_abort bench (whole circuit, logic in d_cosim): BIST_START dropped 1.0 ns after a rise in mid-run, then mission reads of F after 0 from the A pins; bist_abort and bist_abort_clear rows 0 at every corner, and 0 in 5 fixed-seed mismatch samples at each temperature end at slow (10 at each end outside CI, also 0). The logic bench restarts a run dropped after 20 words and checks the clean new run.

Cases from a second review
--------------------------

A second reading of the plan raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 26 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, and figure
   * - MISR cancellation
     - high
     - With DOUT added into MISR bits 3 to 0, a dead wordline whose row holds 5, A, 5, A gives error words that cancel in pairs, so BIST_PASS rises on a part with missing cells.
     - DOUT[b] is added into MISR bit 4b, in the generator and in serom_bist, so the sixteen cells of a row carry sixteen different weights.
     - pytest: every row read as a dead 5, A, 5, A row changes the signature, the former MISR cancels it, and the sixteen cell contributions of each row have rank 16. The logic bench kills row 8 of tests/cases/logic_dead_row.hex (5, A, 5, A) and sees BIST_PASS low, and the planted fault misr_low_bits (DOUT into bits 3 to 0) makes the same case pass with the healthy signature, so the logic_bench row fails.
   * - Margin read strobe
     - high
     - A weak cell that misses 3.0 ns in mission mode still passes a margin read at the normal 125 MHz clock, because nothing sets the margin read's CLK high time.
     - The margin read runs at 1.08 V and 125 C with a short CLK high time, set from the held DOUT of the healthy array at slow (B1 below).
     - margin_screen and margin_short rows, and the weak-cell faults (B1 below).
   * - Drawn array never checked
     - medium
     - A configuration of kind models judges schematics, so once the wire estimates are removed the core benches would run on an optimistic netlist, and DRC and LVS of the drawn array would go unseen.
     - The drawn array has its own configuration of kind analog (signoff/serom_array.toml) with DRC, LVS, extraction and the droop_array row, and signoff/serom.toml gives rom_array its layout, so every core bench simulates the same fresh extraction. The bitline and wordline estimates are gone. The stub from the array to the column tree keeps 1 fF and the sense node 3 fF, because neither is drawn.
     - ``signoff run signoff/serom_array.toml`` on commit d160088: DRC clean, LVS match (159 devices, 35 ports), droop_array 4.68 mV at fast, area 191.93 um2. The layout fault contact_gate_space (contacts 0.11 um from the gate) is caught by DRC (Gat.d).

Review of the built read path
-----------------------------

The built read path was reviewed device by device and bench by bench, with short transient decks and mismatch runs. Each finding was first confirmed with the shortest run, then fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 26 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and figure
   * - B1 margin screen strobe
     - high
     - The margin deck counted DOUT at the CLK pin's fall, while the output latch holds only at the LCLK fall 0.22 to 0.35 ns later. A weak cell could be wrong at the sampled instant and right in the held DOUT that a tester reads.
     - The margin decks judge the held DOUT only, 1.0 ns after the CLK fall and 0.2 ns before the next rise, and the datasheet gives that strobe. The CLK high time is set on the extracted array from the held DOUT: the healthy array at slow, 1.08 V, 125 C held every word from 1.6 ns (1.5 ns failed), so the margin read uses 1.9 ns. The read-path model now sets the window at that corner, 1.735 to 2.903 ns on the shielded array, and the transistors bracket the healthy limit between 1.70 and 1.75 ns.
     - margin_screen (all 64 words, each after a 1 and a 0 on every bit) and margin_short: 0 wrong words at every corner at 1.08 V, 125 C. The weak-cell fault (a 2.00 um channel on word 63, bit 1) fails margin_short on the held value: 3 wrong words at every corner. A 1.30 um cell read in 2.881 ns at slow, 125 C on the array without shields and was rejected at tt, slow, sf and fs. On the shielded array it reads in 3.224 ns and is rejected at every corner (note on the margin read).
   * - B2 margin read history
     - high
     - In margin mode node PU of rom_sense floated and started a read above VDD after a read of 1, so a weak cell read after a 1 could pass the screen that it failed after a 0.
     - MPC, a 0.3u PMOS gated by PCLK, returns PU to VDD in every precharge phase.
     - margin_short reads word 63 after word 0 (all zeros), after word 62 (all ones) and after word 0 again: the planted weak cell fails all three at every corner, so the answer does not depend on the word before. The margin deck reads every word after a 1 and after a 0 on each bit (166 reads). The fault margin_reset_gate (MPC's gate on VSS) is caught by trip_margin (0.6 mV at slow).
   * - B3 EN and A[1:0] timing untested
     - medium
     - EN was a constant in every deck and the setup case moved only A[5:2], while the datasheet gave their setup and hold as tested.
     - The access bench changes A0 and then A1 with A0 exactly at the setup time, EN at the setup time before a rise and 0.1 ns after one, and holds DOUT through two idle cycles.
     - access_checks 0 at all ten corner and temperature runs, and in all 20 mismatch samples at slow.
   * - B4 droop figure
     - medium
     - droop_mv was taken from the highest level after the rise, so it measured the decay of the coupling overshoot (35.5 mV with the keeper, 34.6 mV without), and a keeper that never turned on would pass both rows.
     - Droop is measured from the precharged level 0.1 ns before the rise to the level 10 ns after it, and the overshoot is printed as its own figure.
     - droop at fast: 4.71 mV with the keeper, overshoot 18.2 mV. Without the keeper 39.9 mV, which meets the stretch row since the shields were drawn (see below). The array bench gives 4.68 mV.
   * - B5 fault on a long bench
     - medium
     - weak_cell_margin reran the 64-word margin bench at every corner, about 7 of CI's 21 minutes.
     - The fault aims at margin_short, six reads around word 63. The long pattern benches (read, margin, bist) run at a relative tolerance of 1e-3 in place of 1e-4. The short margin deck at slow, 125 C then ran in 15.7 s instead of 38.5 s with the same result, and the access bench, run once at 1e-3 for comparison, moved by 1.3 ps.
     - weak_cell_margin reruns margin_short at every corner: 63 s in the fault stage of ``signoff run signoff/serom.toml`` on commit a923cab, and it caught the weak cell (3 wrong words). Its patch was written again for the shielded array's pitch.
   * - B6 address hold under mismatch
     - high
     - A fixed-seed mismatch run of the access bench at slow, 1.08 V, 125 C failed 2 of 20 samples: the address latch closed about 0.45 ns after the rise, so an address changed 0.1 ns after it got through.
     - The address latches close one gate after the CLK pin (LATN is the NOR of the CLK pin and WLEND), and the enable path has three inverters after its NOR.
     - The same 20-sample run then passed every sample (access 1.911 to 1.981 ns on the schematic). access_mismatch and access_checks_mismatch (10 samples at each temperature end at slow): no wrong sample, access at most 2.011 ns at -40 C and 1.951 ns at 125 C.

The stretch row for droop without the keeper was missed on the first drawn array, 320.2 mV at fast against 100 mV (commit a923cab). About 2.4 fF of a bitline's 7 fF was coupling to its two neighbours, and the droop bench reads the lone 0 of column 9 while columns 8 and 10 fall. A grounded Metal2 shield now runs between every two bitlines at a 0.82 um column pitch instead of 0.71 um. On commit d160088 the droop without the keeper is 39.9 mV and meets the stretch row. The shields double a bitline's wiring capacitance, so the worst access rose from 1.843 to 1.934 ns, and the margin read's healthy limit at slow, 125 C from about 1.62 to about 1.72 ns, still below its 1.9 ns high time (doc/notes/layout.md and the note on the margin read).

Review of the signed-off design and of the drawn-macro plan
-----------------------------------------------------------

The signed-off design was read again with the margin screen simulated under threshold shifts, the read bench stepped to shorter periods, and the plan for the drawn macro read against the built blocks. The findings below are covered by the runs named in each row. M1 and M3 to M5 concern the assembled macro and its views, which are not built yet, and have no row here.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 26 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and figure
   * - C1 screen's healthy limit
     - medium
     - The healthy limit of the margin screen (1.735 ns at slow, 125 C) counted only the sense trip's mismatch and noise, about 2 ps of timing sigma, while a cell 60 mV high delays SO by 75 ps there.
     - The model adds the threshold mismatch of the cell (19.7 mV sigma for 0.30 by 0.13 um) and of its two passes (15.3 mV each for 0.50 by 0.13 um), from the kit's mismatch library, with the read time's sensitivity to each from a block run with the threshold shifted. The healthy read's timing sigma becomes about 32 ps.
     - ``make margin_mismatch`` (100 fixed-seed samples of the short margin read at slow, 1.08 V, 125 C, schematic slice, copy of efb8605 with the model change): 0 of 100 samples wrong at 1.9 ns, 40 at 1.75 ns and 99 at 1.70 ns, a sigma of 33 to 40 ps against the model's 33.6 ps. The same run on commit 7240acf, with the slices drawn: 0 of 100 samples wrong at 1.9 ns, 32 at 1.75 ns and 97 at 1.70 ns. A normal fit to the failing shares of word 63, bit 1 gives a 50% point of 1.714 to 1.727 ns and a sigma of 29 to 32 ps, so a healthy limit (6.0 sigma) of 1.889 to 1.916 ns against the model's 1.876 ns. The first read after word 0 fails at 1.9 ns with a chance of about 2e-8, above the aim of 10^-9, so the high time is listed as open in signoff/pending.
   * - C2 weak-cell temperature
     - low
     - The model's weak cell was the one that misses 3.0 ns at slow, 125 C, while a weak cell misses 3.0 ns first at -40 C.
     - The weak cell is a raised threshold, searched at both temperature ends, and the smaller shift that reaches 3.0 ns is kept. The screen window is checked at slow, sf and fs.
     - ``make model_screen_corners`` on the tree of commit 7240acf, drawn slices: windows at 1.08 V, 125 C of 1.876 to 2.311 ns at slow (weak cell 257 mV high, which misses 3.0 ns first at -40 C), 1.497 to 2.064 ns at sf (307 mV) and 1.337 to 2.014 ns at fs (382 mV), and 1.9 ns lies inside all three. On a copy of efb8605 with the slices as schematics the slow window began at 1.923 ns, 23 ps above 1.9 ns.
   * - C3 binary content message
     - low
     - A content file holding bytes 0x00 to 0x08 was refused with the bytes printed raw.
     - An unprintable byte is printed as an escape (``'\x00'``).
     - tests/test_generator.py writes bytes 0x00 to 0x08 and expects exit status 2, the escaped bytes and the line number in the message, and no output written.
   * - C4 maximum clock unstated
     - low
     - The datasheet gave no maximum clock, and at slow, -40 C a read at 4 ns lost word 63, bit 1 on the falling-edge check.
     - The read bench's period is stepped at slow, -40 C and fast, 125 C, and the datasheet states the shortest period that reads every word.
     - ``make max_clock`` on commit 7240acf, drawn blocks from their extractions: slow, -40 C reads every word down to 4.5 ns (222 MHz) and loses bit 2 of words 49 and 17 at 4 ns on the falling-edge check (0.635 and 0.736 V, both read right 0.2 ns before the next rise). Fast, 125 C reads every word down to 3.5 ns. The datasheet states 4.5 ns. On a copy of efb8605 with the leaves as schematics the limit was the same, with word 63, bit 1 lost at 4 ns.
   * - M2 keepers in the slice
     - medium
     - A slice holding the keepers would keep them in the extraction of the droop bench's second core, so droop_nokeeper_mv would print the figure with keepers.
     - The keepers are a drawn leaf of their own, rom_keeper, 0.82 um wide, sixteen in a row under the array, listed beside rom_array in signoff/serom_array.toml. The slice holds the column tree, the sense inverter and the output latch only.
     - droop bench on the drawn blocks (``bash .ci/run`` on commit 7240acf): droop_nokeeper_mv 69.4 mV with no keeper in the second core's extraction, against droop_mv 4.95 mV with the keepers, at fast. It was 39.9 mV before the slices were drawn, and the rise comes from the slice's bitline pins, which have no shields between them. droop_array 4.69 mV with sixteen drawn keepers (serom_array.toml).

Review of the drawn keeper row, bit slice and wordline column
-------------------------------------------------------------

The drawn keeper row, bit slice and wordline column were read against their extractions and benches. The rows below are the findings that the control block's work covers. D1, D2, D3 and D5 concern the margin screen on the drawn slices and stand open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 26 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run, and figure
   * - D4 wordline row off its budget
     - low
     - The wordline row gated the 10% to 90% rise (0.30 ns limit), while the budget line is WLEN to the wordline at 50%, 0.19 ns at slow, which measured 0.203 ns and was not gated.
     - The wordline bench drives WLEN through the control block's own driver, three rom_nand2x4 in parallel, from the gated clock and its late copy, and the row of signoff/serom_wordline.toml is WLEN to the wordline at 50%, at most 0.19 ns at every corner and both temperature ends. With two driver NANDs the bench gave 0.199 ns at slow, -40 C, so the control block has three.
     - wordline bench (``signoff run signoff/serom_wordline.toml`` in ``bash .ci/run`` on commit 834dd31): delay_ns at most 0.1877 ns (slow, -40 C), 0.1828 ns at slow, 125 C, 0.073 to 0.150 ns at the other corners.
   * - D6 droop without keeper
     - low
     - droop_nokeeper_mv rose from 39.9 to 69.4 mV when the slices were drawn. The datasheet put the slice's bitline-to-bitline coupling at about 0.09 fF, while the extraction gives 0.135 fF between BL1 and BL2 and 0.086 fF between BL0 and BL1, so column 9 sees about 0.22 fF.
     - The figure is corrected in the datasheet. About 0.087 fF of every neighbouring pair comes from the 1.24 um where the four Metal2 bitlines enter the slice side by side at 0.62 um spacing, which contacts cannot move. The facing level-1 contacts of BL1 and BL2 were moved apart within the slice's outline (single short cuts, vias straight under the bitlines, 0.53 um instead of 0.35 um of facing Metal1), which took BL1 to BL2 from 0.135 to 0.108 fF and column 9 from 0.222 to 0.194 fF. Shields between the slice's bitlines, tried on a copy, cut the coupling to 0.007 to 0.038 fF but added about 0.55 fF to ground on BL1 and BL2, and were not taken, because they slow the margin read. The keeper row has no shields either, and its coupling is not seen by any extraction, because each keeper is extracted alone.
     - droop bench at fast, 1.32 V, 125 C (``signoff sim signoff/serom.toml droop --corner fast``, working tree before and after the change): droop_nokeeper_mv 68.86 mV before and 65.83 mV after, droop_mv 4.91 and 4.88 mV. In ``bash .ci/run`` on commit 834dd31, with the control block from its extraction as well, droop_nokeeper_mv is 66.09 mV and droop_mv 4.88 mV, and the slice configuration ends SIGNOFF PASS.
   * - D7 layout pictures
     - low
     - doc/plots' layout drawer showed no Metal3 or above.
     - doc/plots/layout_png.py draws Metal1 to Metal5, TopMetal1 and TopMetal2 and every via, each in a colour of its own, and ``make layout_png`` draws the control block too.
     - the layout pictures in doc/plots and the notes, redrawn by ``make layout_png`` on commit 4d7e696. The control block's picture was looked at after the redraw and shows its Metal1, Metal2 and Metal3 wires, its vias and the two Metal3 supply straps.

The wordline fired from the clock edge
--------------------------------------

WLEN now rises at LCLK's own depth, from the gated clock node and a late copy of it, and no longer waits for the predecode lines, and the control block is drawn and simulated from its extraction. The findings below were about the old timing, and each was run again on the new one.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 26 26

   * - Finding
     - Severity
     - What the new timing changes
     - How it is kept
     - Test or run, and figure
   * - R1 falling-edge order
     - high
     - WLEN falls once the late copy GD follows the gated clock, four gates after LCLK's driver, and the input latches open three gates and precharge starts four gates after WLEN.
     - LCLK falls first, WLEN four gates later, then LATN and PCLK three and four gates after WLEN. The enable latch is still clocked from CK, the clock gate's own input.
     - access bench, every corner and temperature end (``bash .ci/run`` on commit 834dd31): access_checks 0 in all ten runs. Smallest skews, at fast, -40 C: LCLK to WLEN 0.142 ns, WLEN to precharge 0.195 ns, WLEN to the input latches opening 0.222 ns, against 0.146, 0.155 and 0.116 ns before.
   * - R4 setup against WLEN
     - high
     - WLEN no longer waits for the predecode lines, so an address must be through the transparent input latches, the predecoders and their drivers when CLK rises.
     - The datasheet's address setup is 0.6 ns, from a new sweep, and the access bench's setup case applies words 40 and 20 and moves A[1:0] exactly 0.6 ns before the rise.
     - ``make setup_sweep`` (slow, both temperature ends, commit 4d7e696, outside CI): every word read from 0.35 ns, 12 wrong samples at 0.3 ns at -40 C. Below 0.6 ns the setup case is the slowest read (1.436 ns at 0.5 ns, 1.607 ns at 0.35 ns, -40 C), and from 0.6 ns access no longer moves with setup (1.401 ns). ``make low_sweep``: every word read from a 1.6 ns low phase, rise 3 lost at 1.5 ns; the datasheet states 1.8 ns.
   * - B3 EN and A[1:0] timing
     - medium
     - The enable path (NOR, three hold inverters, the latch on CK) is drawn, and its wires slow the EN setup.
     - The access bench drops EN exactly 0.6 ns before rise 10 and raises it 0.6 ns before rise 13 and 0.1 ns after rises, and holds DOUT through the idle cycles.
     - access_checks 0 at all ten corner and temperature runs (``bash .ci/run`` on commit 834dd31) and in all 20 mismatch samples at slow. ``make en_setup_sweep`` (slow, both temperature ends, commit 4d7e696): every word from 0.4 ns of EN setup, 16 wrong samples at 0.3 ns, so the 0.6 ns keeps 0.2 ns of margin.
   * - B6 address hold under mismatch
     - high
     - On the first extraction of the control block, LATN carried 28 fF of wire from one NOR and fell 0.485 ns after CLK, later than the new address reached the latch inputs (0.345 ns), and the nominal read at slow, -40 C took the wrong word (check_errors 24).
     - LATN and LAT are driven by three rom_nor2 and three rom_inv4 in parallel, so LATN falls 0.200 ns after CLK at slow, -40 C.
     - access_mismatch and access_checks_mismatch, 10 fixed-seed samples at each temperature end at slow (``signoff sim signoff/serom.toml access --corner slow --at temp=-40,125 --samples 10`` on commit 4d7e696, and the same rows in ``bash .ci/run``): no wrong DOUT sample, access at most 1.486 ns at -40 C and 1.448 ns at 125 C.
