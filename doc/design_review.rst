Design review
=============

The plan of serom was reviewed against the specification before design work started, by working concrete cases through it at the worst corner. Each finding below changed the plan. The table gives the failing case, the fix, and the test or run that covers it with the figure that run gave. Unless a row says otherwise, the figures come from ``signoff run signoff/serom.toml`` inside ``bash .ci/run`` on a clean clone of commit 8c7768e, on the schematic netlists with estimated wire capacitance.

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
     - access bench, address changed 0.1 ns after rises 5 and 6 inside row 5 with DOUT checked at the fall and 0.2 ns before the next rise: access_checks 0 at all ten corner and temperature runs. Smallest skews (fast, -40 C): LCLK to WLEN 0.146 ns, WLEN to precharge 0.156 ns, WLEN to input latches open 0.102 ns. The read bench also changes every address 0.1 ns after the rise: 0 errors at every corner.
   * - R2 self-test needs EN
     - high
     - With EN parked low the clock gate keeps the array idle, the MISR compacts one stale word 64 times and BIST_PASS is 0 on a good part.
     - The effective enable is EN OR BIST_SEL, taken in front of the enable latch.
     - bist bench with EN held low for the whole run: signature_ok 1 at all five corners. The logic bench check that the effective enable is 1 whenever BIST_SEL is 1 is not built yet (pending).
   * - R3 margin gap at slow
     - high
     - At ss, 1.08 V, -40 C the sense inverter trips near weak inversion, so a parallel pull-down leg gives 46 to 68 mV, and its gate loads SN.
     - The margin mechanism lowers the pull-up's source through a long-channel NMOS follower that only margin mode switches in. SN sees the same devices in both modes.
     - trip bench, run at slow and fs first: margin_gap_mv 161.6 (slow), 181.7 (fs), 224.3 (sf), 229.0 (tt), 334.5 (fast).
   * - R4 setup against WLEN
     - high
     - An address that meets the setup settles on the predecode lines after WLEN would have fired, so the old row's wordline pulls its bitlines and a 0 reads as 1.
     - WLEN rises six gates after LCLK, after the slowest predecode path has settled for an address that met the setup.
     - access bench, words 40 and 20 (rows 10 and 5, complementary) applied exactly 0.5 ns before the rise, both ways: no wrong sample at any corner or temperature. The setup sweep from 0.1 to 1.0 ns is not built yet (pending).
   * - R5 access at ss 125 C
     - medium
     - NMOS drive at ss 125 C is well below ss -40 C, so the 2.0 ns stretch row is at risk.
     - The access budget is made for ss, 1.08 V, 125 C, and SN carries no margin load.
     - access bench at slow with 125 C: 1.944 ns (CLK to WLEN 0.800, wordline 0.199, bitline to SN trip 0.554, sense 0.129, latch and DOUT 0.263). Worst over all runs 1.974 ns at slow, -40 C.
   * - R6 DOUT window unchecked
     - medium
     - A bench that samples DOUT only at the fall passes a part whose DOUT is overwritten after it.
     - The read bench checks DOUT at the falling edge and 0.2 ns before the next rise.
     - read bench: 0 wrong words at every corner, both checks counted.
   * - R7 CI time and fault targets
     - medium
     - About 85 simulations, and a 64-cycle bench may take 9 to 15 minutes if a cycle costs what the first guesses said.
     - Seconds per cycle are measured before the long benches are written. Faults aim at access, trip, logic and layout.
     - Probe deck: 5.0 s per cycle at tt and 4.7 s at slow with a 100 ps output step, 9.1 and 13.8 s with a 10 ps step (doc/notes/run_time.md). ``bash .ci/run`` on a clean clone took 20 min 38 s of wall time and 115 min of CPU on 8 cores. The weak-cell faults aim at access and the margin screen. The four planted design faults are not built yet.
   * - R8 trip spread
     - low
     - With the inverter set for 0.55 VDD at tt, fs and sf move it to about 0.47 and 0.62 VDD.
     - The budget is 0.47 to 0.63 VDD, checked at fs and sf first.
     - trip bench: trip_ratio 0.516 (fs), 0.602 (sf), 0.531 (slow), 0.557 (tt), 0.582 (fast).
   * - R9 BIST_START abort
     - low
     - BIST_START dropped just before a rise switches the address mux while the input latches are open, so the first mission read after an abort fires two rows.
     - BIST_START changes only while CLK is high.
     - The whole-circuit abort case is not built yet (pending).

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
     - pytest: every row read as a dead 5, A, 5, A row changes the signature, the former MISR cancels it, and the sixteen cell contributions of each row have rank 16. The logic bench case is not built yet (pending).
   * - Margin read strobe
     - high
     - A weak cell that misses 3.0 ns in mission mode still passes a margin read at the normal 125 MHz clock, because nothing sets the margin read's CLK high time. A standalone access run at slow, 125 C with the cell of word 63, bit 1 given a 1.3 um channel showed it: 3.18 ns in mission mode, 3.76 ns in margin mode, and no wrong sample with a 4 ns high phase.
     - The margin read runs at 1.08 V and 125 C with a CLK high time of 2.5 ns, the healthy margin access there (2.20 ns at slow) plus a 0.3 ns guard band.
     - margin bench (all 64 words, TM_MARGIN high, 2.5 ns high time) as the project's margin_screen row at every corner, 1.08 V, 125 C: 0 wrong words at all five corners. The weak cell is a planted fault (tests/faults/weak_cell.patch) that must fail both margin_screen and access, and the same run caught it in both: access 3.180 ns at slow, 125 C, and 1 wrong word in the margin screen at tt, slow, sf and fs (none at fast).
   * - Drawn array never checked
     - medium
     - A configuration of kind models judges schematics, so once the wire estimates are removed the core benches would run on an optimistic netlist, and DRC and LVS of the drawn array would go unseen.
     - The drawn array gets a kind analog configuration with DRC, LVS and extraction, the core benches simulate that fresh extraction and fail when it is missing, and the wire estimates stay until then.
     - Not built yet (pending). The estimates are in place (5 fF a bitline, 4 fF a wordline, 3 fF a sense node).
