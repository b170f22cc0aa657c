# Read-path model

The model predicts the access time of a read, its spread and the read-failure rate against the clock from small block simulations at one corner. It lives in model/: serom_model.py holds the equations, run_model.py runs the blocks and prints the figures, and model/decks/ holds one ngspice deck for each block. Sign-off runs it as the command bench `model` of signoff/serom.toml at every corner. The bench lists the leaf cells and the drawn array in its `cell` key, so each block deck includes the corner's models ($SIGNOFF_HEADER) and the cells as sign-off netlists them ($SIGNOFF_NETLIST, with the array from its extraction). The same bench then reads the whole core once on transistors and prints the model's error against it.

To run it at one corner while you work:

    signoff sim signoff/serom.toml model --corner slow --at temp=125 --out build/signoff/model_slow125

Each block runs in its own folder under the run folder (model/decoder, model/trip, and so on) with its own .spiceinit and one ngspice thread. The figures also go to model.json in the run folder, with the failure-rate curves that `make plots` draws.

## Equations

The worst-case read is word 63 after word 0, as in the access bench. Its four bits sit on columns 3, 7, 11 and 15, which hold 8, 16, 8 and 8 cells.

| Quantity | Equation | Source |
|---|---|---|
| bitline capacitance | C_BL(N) = C_0 + N C_j, least squares over N = 1, 8 and 16 | bitline block, C = I_cell dt / dV from 0.9 VDD to the mission trip |
| wire of a column | C_wire = C_ground + sum of the coupling to each neighbour that holds its level | capacitors of the extracted array, plus the bitline stub of the extracted slice |
| wire of a select line | C_select = C_control(S0) + 4 C_slice(S0) | capacitors on S0 in the extracted control block and in one extracted slice |
| load on the cell | C = C_BL(N) + (C_wire - C_wire,ref) + C_tree | C_tree from the tree block less C_BL(16) |
| sense node at the trip | t_SN = t_on + C (VDD - V_trip) / I_cell + tau_tree | t_on and I_cell from the bitline block, tau_tree = t_SN - t_BL at the trip in the tree block |
| access | t_acc = t_WLEN + t_WL + t_SN + t_sense + t_DOUT | decoder block, tree block |
| latch needs the data at | t_need = t_WLEN + t_WL + t_SN + t_sense + t_latch | t_latch from SO to the latch's inner node |
| timing spread | sigma_t = sqrt(sigma_trip^2 + sigma_noise^2) / slope_SN | 20 seeded trip runs, noise block, slope of SN at the trip |
| stored 1 read wrong | P_1 = Q((t_high + t_close - t_need) / sigma_t) | t_close from the CLK fall to the LCLK fall |
| stored 0 read wrong after a 1 | P_0 = Q((V_BL(t_low - t_pre) - V_trip) / sigma_trip), V_BL(t) = VDD (1 - exp(-t / tau_pre)) | tau_pre from the bitline's precharge to 0.9 VDD in the tree block |
| per read | P = 1 - (1 - P_1)(1 - P_0) | |
| threshold sigma of a device | sigma_VT = A_VT / sqrt(W L), A_VT = 3.9 mV um for sg13_lv_nmos | sg13g2_lv_nmos_delvto_mm of the kit's mismatch library, sg13g2_moslv_mismatch.lib, which the mismatch model cards (sg13g2_moslv_mod_mismatch.lib) divide by sqrt(W L) in um2; W and L of the cell from the generator, of the passes from rom_coltree |
| screen spread, healthy read | sigma_s = sqrt(sigma_t^2 + sum over cell, level-1 and level-2 pass of (dt_i / z)^2), z = Q^-1(10^-9) = 6.0 | dt_i is the delay of the margin read when device i alone is raised by z sigma_VT, shift block |
| weak cell | the cell threshold shift at which t_acc reaches 3.0 ns, at -40 C and at 125 C, the smaller of the two | shift block at both temperatures, with the decoder block run again at the other one |
| screen spread, weak read | the same with the two passes only, and sigma_t at the weak read's own SN slope | shift block |

Q is the upper tail of the standard normal distribution. The access and the trip time of each bit use the capacitance of that bit's own column, and the worst bit gives the figure. The period curves take a 50% duty cycle, and the high-time curves an 8 ns period.

## Blocks

| Deck | Circuit | Figures it gives |
|---|---|---|
| decoder.sp | rom_control and rom_wlcolumn with the extracted array, the four column trees, sense inverters and latches as their load, word 63 after word 0 | CLK to WLEN, WLEN to WL15, wordline rise, precharge off and on, latch close |
| trip.sp | rom_sense with rom_latch as its load, DC sweep downward in both modes, at the corner and 20 times with the kit's mismatch models and seeds 1 to 20 | trip points and their sigma |
| bitline.sp | bitlines of 1, 8 and 16 cells built from the kit's devices with the cell geometry and drain junction of the extraction, precharge device, keeper and the wire of column 7 | cell current, discharge times |
| tree.sp | one select group for each mode: four column trees on select lines from the decoder's inverters, every input a 16-cell bitline with its cell on, sense inverters, latches and 20 fF on DOUT; the selected input of one tree holds a 2 um weak cell, which the screen no longer uses | bitline and sense node at the trip, sense, latch and DOUT delays, slope at the trip, bitline precharge |
| noise.sp | rom_sense and rom_latch held at each trip point, .noise from SN to SO | input-referred noise from 1 kHz to 1 / (2 t_sense) |
| shift.sp | select groups as in tree.sp, in which a source in series with the gate raises the threshold of the selected cell or of a tree's level-1 (S0) or level-2 (S1) pass | time from the wordline to the latch's inner node and to DOUT, slope of SN at the margin trip |
| core_read.sp | the whole core, word 63 after word 0, transistors | access of each bit |

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the model integrates the small-signal input-referred noise of the sense inverter at its trip point over the band that one read passes. In margin mode the sense inverter has hysteresis and its operating point at the trip is not unique, so the noise deck holds SN 10 mV above the falling trip point with SO started low, on the branch that a read follows.

The timing spread of the failure-rate curves holds only the trip mismatch and the noise, as the specification asks. Mismatch of the cell, the tree and the decoder is not in it. The transistor mismatch rows of the access bench show a much wider spread, 1.80 to 1.93 ns at slow over 20 samples, so the failure-rate curves are steeper than a real part's. The margin screen below adds the threshold mismatch of the cell and of the two passes on the read path.

A raised threshold slows the read more than in proportion (at slow, 125 C a cell 60 mV high delays the latch by 80 ps, 90 mV by 130 ps and 118 mV by 187 ps), so each device's share of the spread is the secant from 0 to z sigma. That share is exact for one device at the tail and larger than the true one where several devices share the tail, so the screen spread errs wide. The kit also gives mismatch of the mobility (factuo), width and length, and the sense inverter, keeper, latch and decoder have their own. None of these is in the screen spread.

## Margin screen from the model

The tester reads every word in margin mode at 1.08 V and 125 C and judges the held DOUT (see the datasheet). The model sets the CLK high time of that read from two figures at the tester's condition:
- the shortest high time at which a healthy cell fails the margin read at most once in 10^9 (screen_high_min_ns), with the spread of the trip, the noise and the threshold mismatch of the cell and its two passes;
- the longest high time at which the weak cell still fails the margin read at least 1 - 10^-9 of the time (screen_high_max_ns).

The weak cell is the one that misses the 3.0 ns access limit in mission mode first over the mission temperatures. A cell whose threshold is raised is that cell at every temperature, so the model searches the threshold shift at which its mission access reaches 3.0 ns at -40 C and at 125 C at the corner's own process and supply, and keeps the smaller. The search steps the shift from 0.1 to 0.8 VDD, then runs four shifts inside the bracket and draws a line between the two nearest. At slow, sf and fs the weak cell is set at -40 C, where a raised threshold costs the most current.

The run prints the shifts at both temperatures (weak_shift_mv_m40, weak_shift_mv_125), the chosen one (weak_shift_mv, weak_temp_c), the threshold sigmas (vt_sigma_mv_*), the delays at z sigma (screen_delay_ps_*, screen_weak_delay_ps_*), the two spreads and the 50% points of the healthy and the weak read (screen_high_half_ns, screen_weak_half_ns). `make model_screen` runs the model at slow and 125 C, and `make model_screen_corners` at slow, sf and fs at 1.08 V and 125 C. Both check the margin decks' 1.9 ns high time against each window with model/check_screen.py, which also prints the model's chance that a healthy cell fails at that high time.

| Process at 1.08 V, 125 C | Healthy 50% point | Screen spread, healthy | Healthy limit | Weak cell | Weak 50% point | Screen spread, weak | Weak limit | 1.9 ns |
|---|---|---|---|---|---|---|---|---|
| slow | 1.721 ns | 33.6 ps | 1.923 ns | 251 mV high, at -40 C (326 mV at 125 C) | 2.413 ns | 12.9 ps | 2.336 ns | outside, 23 ps below the healthy limit |
| sf | 1.375 ns | 26.7 ps | 1.535 ns | 303 mV high, at -40 C (392 mV at 125 C) | 2.183 ns | 14.0 ps | 2.099 ns | inside |
| fs | 1.242 ns | 18.3 ps | 1.352 ns | 377 mV high, at -40 C (470 mV at 125 C) | 2.094 ns | 11.3 ps | 2.026 ns | inside |

These are from `make model_screen_corners` on a copy of commit efb8605 with the model changes of this note, and the slow row is the same in `make model_screen`. At slow the cell's threshold sigma is 19.7 mV (0.30 by 0.13 um) and each pass's 15.3 mV (0.50 by 0.13 um). Raised by 6.0 sigma, they delay the healthy margin read by 187, 55 and 51 ps. The trip and noise alone give 2.3 ps of spread, and with them the healthy limit was 1.735 ns. The weak cell was set at slow, 125 C before, where it carried 26% of a healthy cell's current and the weak limit came to 2.903 ns.

The weak-cell search and the shift block cost about 140 s of one thread at each corner: the model bench took 208 s at slow, 125 C, against 70 s without them, and at tt, whose own temperature is neither end, the search runs the decoder block twice more.

The three windows overlap from 1.923 to 2.026 ns. The 1.9 ns of the margin decks lies 179 ps above the healthy 50% point at slow, which is 5.3 sigma, so the model gives a healthy cell there a chance of 5e-8 to fail the margin read, above the 10^-9 that the screen is set for. `make model_screen` therefore ends with "lies outside the screen window" on the unchanged design. The transistor check of the healthy side under mismatch is in doc/notes/margin.md.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| model 5.2% fast at slow, -40 C | the tree block drove the selects from ideal sources, while in the core the falling bitlines pull S0 about 120 mV down through the pass gates | the tree block is a whole select group, driven by the decoder's inverters |
| model about 30 ps fast in the sense and DOUT stage | a sense block drove SN from a ramp through 1 kohm, which absorbs the sense inverter's kickback that the tree's high output impedance lets through | sense, latch and DOUT delays are taken from the tree block, where the tree drives SN |
| negative tree capacitance | the cell current of the tree block was averaged from the wordline edge, the bitline block's from 0.9 VDD | both average from 0.9 VDD down to the trip |
| 52 mV of noise in margin mode | .noise solved the margin sense inverter on its tripped branch, where the gain from SN is small | bias 10 mV above the falling trip with SO started low |
| a SPICE number such as 1..5f raised a Python ValueError instead of the model's own error | the number pattern allowed any run of digits and points | the pattern takes one decimal point, and a known-answer test covers it |
| a weak margin read did not finish | the tree block kept the wordline high for 3.5 ns, shorter than a 2 um cell's margin read once the follower was drawn shorter | the wordline stays high for 6.5 ns |
| the shift block stopped with an ngspice error | a measure of a read that never finishes (a cell shifted by 0.4 VDD or more) fails, and ngspice prints the failure as an error | the deck measures an edge only after vecmin or vecmax shows that the node crossed, and prints -1 otherwise |
| no such variable column.xb | in a control loop ngspice reads $column.xb as one variable name | the inner node is written v(xlatch_{$column}.xb) |

## Results

`signoff run signoff/serom.toml` on commit d160088 ran the model at every corner, at the corner's own temperature. The model_agreement row holds the error.

| Corner | Model access | Transistor access | Error | C_BL(N) | Cell current | Tree delay, mission | Trip sigma, mission | Noise, mission (estimate) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.164 ns | 1.171 ns | 0.58% | 9.33 fF + 0.260 fF N | 108.6 uA | 0.203 ns | 5.57 mV | 0.87 mV |
| slow | 1.912 ns | 1.934 ns | 1.17% | 8.90 fF + 0.283 fF N | 60.3 uA | 0.339 ns | 6.08 mV | 1.22 mV |
| fast | 0.854 ns | 0.852 ns | 0.26% | 9.59 fF + 0.255 fF N | 144.6 uA | 0.156 ns | 5.94 mV | 0.89 mV |
| sf | 1.524 ns | 1.526 ns | 0.17% | 9.14 fF + 0.278 fF N | 66.0 uA | 0.302 ns | 5.67 mV | 0.98 mV |
| fs | 1.464 ns | 1.476 ns | 0.85% | 9.06 fF + 0.268 fF N | 89.3 uA | 0.241 ns | 5.50 mV | 0.93 mV |

The model picks bit 1 (column 7, 16 cells) as the worst bit at every corner, and so do the transistors. The same bench on the array without shields (working tree of commit 1596bec) gave errors of 0.20 to 1.31%.

### Checks against the transistors outside CI

| Check | Model | Transistors | Run |
|---|---|---|---|
| healthy margin read of word 63 at slow, 1.08 V, 125 C, CLK high time at the 50% point | 1.721 ns | fails at 1.70 ns, passes at 1.75 ns | `make model_screen` and the short margin deck with other high times, on commit d160088 |
| the same, array without shields | 1.634 ns | fails at 1.60 ns, passes at 1.65 ns | working tree of commit 1596bec |
| mission access with the 2.00 um weak cell at slow, 125 C | 3.73 ns | DOUT never rises within the 4 ns high phase | commit d160088, weak cell drawn in a copy |
| the same, array without shields | 3.31 ns | 3.635 ns | 1596bec and a923cab |
| healthy margin read of word 63, bit 1 at slow, 1.08 V, 125 C under mismatch, 50% point and sigma | 1.721 ns, 33.6 ps | 1.705 to 1.736 ns, 32.9 to 39.9 ps over its three reads, from the failing share of 100 samples at 1.70 and 1.75 ns | `make model_screen` and `make margin_mismatch`, on a copy of commit efb8605 with the changes of this note |
| mission access with the cell of word 63, bit 1 250 mV high at slow, -40 C | 2.99 ns | 3.028 ns | the model as above, and the transistor read of the design review (C2) |

The model reads the 2 um weak cell about 9% fast on the array without shields, and faster than the transistors on the shielded one. The tree block simulates that very cell, so the gap lies in how the block differs from the core around a slow read. Its cause was not isolated. A cell with a raised threshold, which the screen now uses, reads only 1.3% fast at 3.0 ns, and the weak side of the window keeps a margin of 0.43 ns above the 1.9 ns high time at slow and 0.13 ns at fs.

## Planted fault on the model

The fault margin_follower_length draws rom_sense's margin follower MD with a 2 um channel instead of 10 um, and `make model_screen` must report the 1.9 ns high time outside the window. The channel was chosen by running the model at slow, 125 C on copies of the unshielded array:

| MD channel | Result |
|---|---|
| 1 um | the margin read of the 2 um weak cell did not finish in the tree block's 3.5 ns evaluation, so the model stopped with an error, which is no catch (the wordline now stays high for 6.5 ns) |
| 4 um | window 1.804 to 3.089 ns, which still holds 1.9 ns, so the fault is not caught |
| 2 um | window 1.979 to 3.261 ns, caught |

On the shielded array the CI run on commit aae7548 found the window at 2.072 to 3.233 ns under this fault. The model's trip block gave a margin trip of 430 mV with the 2 um follower against 413 mV healthy at slow, 125 C, so the gap stays at 172 mV.

With the wordline fired from the clock edge the fault is no longer caught. In `bash .ci/run` on commit 834dd31 the model at slow, 125 C put the window at 1.704 to 2.433 ns under this fault, which holds 1.9 ns, and its healthy limit of 1.704 ns lies 0.2 ns below 1.9 ns (the window is 1.398 to 2.050 ns with the 10 um follower). The fault is not a weak design but a check that the screen sees a slow margin path, and 1.9 ns is now too long a high time for that. It stays in the fault list as a listed miss in signoff/pending until the high time is set again for the new timing.

## Waveforms looked at

Beside the printed figures, one waveform of each new deck was drawn at slow (the worst corner of the access time) from the run folders of `signoff sim signoff/serom.toml model --corner slow` on commit 6bd899d. In the decoder block CLK, LCLK, PCLK, WLEN and WL15 rise in that order, and WL15 reaches 1.05 V quickly and VDD only slowly. In the bitline block the three bitlines fall in the order of their cell counts after an overshoot of about 30 mV from PCLK. In the tree block the selected bitline falls to about 0.12 V, holds there while the tree's middle node and the sense node share their charge into it, and then falls on. The sense node trails it by about 0.3 ns, S0 dips by about 0.1 V as the bitlines fall, and the weak cell's sense node takes several nanoseconds. In the core read all four DOUT bits rise about 1.9 ns after CLK. The trip sweep shows the margin output snapping down at 0.41 V and the mission output at 0.57 V.
