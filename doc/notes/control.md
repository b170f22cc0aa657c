# Drawn control block (rom_control)

rom_control holds every gate of the read path that is not in the array, the keeper row, the slices or the wordline column: the clock buffer, the address muxes with their hold delay, the six address latches, the enable latch and clock gate, the WLEN, PCLK and LCLK drivers, the input latch clock, the eight predecoder NAND2s with their drivers, and the four tree-select inverters. Its schematic is spice/rom_control.spice, built from the xschem leaves, with one leaf of its own, rom_nand2x4 (a NAND2 with every device 2.40 um wide in two fingers). It carries no wire estimates, because the core benches simulate its extraction. serom_datapath instantiates it beside rom_wlcolumn, and the only estimate left at that level is 3 fF on the PCLK route from the block's corner to the array's pin.

layout/rom_control.tcl draws it flat in Magic paint, and you build it with

    make build/layout/rom_control.gds

or with `make layout`.

![rom_control layout](../plots/rom_control_layout.png)

## Wordline timing

An address that meets its setup time has already passed the transparent input latches and the predecoders when CLK rises, so the wordline can fire from the clock edge. WLEN is made at LCLK's own depth, from the gated clock node GN and a late copy GD of it:

| Net | Gate | Rises after the CLK pin | Falls after the CLK pin |
|---|---|---|---|
| CK | rom_inv4, rom_inv4 | 2 gates | 2 gates |
| GN (low while the cycle is enabled) | NAND(ENL, CK), two rom_nand2x4 | 3 gates | 3 gates |
| LCLK | rom_inv4 of GN | 4 gates | 4 gates |
| WLEN | NAND(GN, GD), three rom_nand2x4 | 4 gates | 8 gates, once GD follows GN through LCLK and three inverters |
| PCLK | NAND(GN, WDB), one rom_nand2x4 | 4 gates | 12 gates, three inverters after WLEN |
| LATN (input latches open when high) | NOR(CLK, WLEND), three rom_nor2 | 1 gate | 11 gates, two inverters after WLEN |

At the falling edge LCLK falls first, so the output latch holds before any wordline drops. WLEN follows, then the input latches open and precharge starts. The enable latch is clocked from CK, the node that the clock gate uses, so GN never gets a runt pulse.

The first clock inverter is a four-times inverter, one gate less than before on the way to WLEN. The CLK pin then carries that inverter and the three NORs of LATN, about 8 um of gate.

## Stage delays

Each stage of the rise-1 read of the access bench (word 63 after word 0, bit 1 on the 16-cell column) at slow, 1.08 V, -40 C:

| Stage | Before, ten gates to WLEN | After, drawn control block |
|---|---|---|
| CLK pin to WLEN | 0.81 ns | 0.342 ns |
| WLEN to the wordline at 50% | 0.20 ns | 0.166 ns |
| wordline to the sense node at the trip | 0.44 ns | 0.439 ns |
| sense inverter | 0.146 ns | 0.148 ns |
| output latch and DOUT into 20 fF | 0.30 ns | 0.305 ns |
| worst access of the bench | 1.910 ns | 1.401 ns |

Before: `bash .ci/run` on commit 7240acf, with the control gates from their schematics and estimated wires. After: `signoff sim signoff/serom.toml access --corner slow --at temp=-40,125 --samples 10` on commit 4d7e696, with every block from its extraction and the address setup at 0.6 ns. The stages sum to the worst access, because the worst read is this one. At 0.5 ns of setup the setup case at rise 4 was slower, 1.436 ns (doc/notes/setup_sweep.md). The same run's ten fixed-seed mismatch samples gave an access of at most 1.486 ns at -40 C and 1.448 ns at 125 C, with no wrong DOUT sample.

## Layout

The block is 23.93 by 30.16 um (721.7 um2), from x = -23.00 to 0.93 and y = -30.86 to -0.70 in the array's frame. It sits under the wordline column, whose predecode and WLEN pins face its top edge, and left of the first slice, whose select, PCLK and LCLK pins it abuts with its right edge. The gates stand in eight rows on a common structure: a VSS rail with its substrate tie, the NMOS, a 1.06 um gap, the PMOS and a VDD rail with its N-well tie, every second row mirrored so that rows share rails. Every transistor has its gate upright, so device widths run along the height of the row.

| Row, from the top | Gates |
|---|---|
| 8 | the three WLEN NANDs under the WLEN pin, the eight predecoder drivers |
| 7 | the WLEN delay inverters, the eight predecoder NAND2s in pairs |
| 6 | the enable latch, the two clock-gate NANDs, the PCLK NAND, LCLK's driver, the GD and WDB inverters |
| 5 | the clock buffer, the three LATN NORs and three LAT inverters, the enable NOR and its hold inverters |
| 4 | the address latches of bits 2 to 5 |
| 3 | the address latches of bits 0 and 1 and the tree-select inverters |
| 2 | the hold inverters of the six address bits |
| 1 | the six address muxes and the source-select inverters |

Signals run in Metal2 across the rows and in Metal3 along them, on tracks 0.42 um apart. VDD and VSS are tied from every rail to two vertical Metal3 straps at the right edge (VDD at x = -0.26, VSS at x = 0.15), which carry the supply pins, so the macro's Metal4 straps can drop onto them. Nothing is drawn on Metal4 or above. The strip from x = 0.33 to 0.93 below y = -26.10 holds no Metal1 or Metal2, so the macro can run TM_MARGIN there to the slice's pin.

| Pins | Layer | Edge |
|---|---|---|
| PB0, PB1, PB2, PB3, PA0, WLEN, PA1, PA2, PA3 | Metal2 | top, at the x of the wordline column's pins (-22.70 to -9.96) |
| S0, S0B, S1, S1B, PCLK, LCLK | Metal1 | right, at the y of the slice's pins |
| CLK, EN, BIST_SEL, A[5:0], BIST_A[5:0] | Metal2 | bottom |
| VDD, VSS | Metal3 | the two straps |

Magic's GDS reader grows Via1 and Via2 cuts by 0.11 um to rebuild via arrays, so two cuts of different nets within 0.41 um of each other both ways are read back as one via, and the sign-off LVS, which reads the GDS, sees a short that the .mag does not have. The tracks are therefore 0.42 um apart, and a via beside another column's pad sits on a contact or on a pad level.

## Sign-off configuration

signoff/serom_control.toml (kind analog, the five corners of the read path) lists the drawn control block with the drawn wordline column, array, keeper and slice, so that its extraction drives their extractions. It runs DRC, LVS and extraction on every drawn block and one row of the project's own: CLK rise to WLEN rise at 50% on benches/control.sp, which reads words 0, 63, 0 and 63 through serom_core and takes the slowest of three rises, at most 0.35 ns at every corner and both temperature ends.

| Corner | -40 C | 125 C |
|---|---|---|
| tt | 0.218 ns | 0.226 ns |
| slow | 0.341 ns | 0.338 ns |
| fast | 0.153 ns | 0.165 ns |
| sf | 0.274 ns | 0.269 ns |
| fs | 0.279 ns | 0.277 ns |

From `signoff run signoff/serom_control.toml` in `bash .ci/run` on commit 834dd31, which ended SIGNOFF PASS with the block's DRC and LVS (260 devices and 32 ports) and 264 fF of extracted wiring. layout/rules.py measures LU.b and the wide-line spacing on the block with the other drawn blocks (`make rules`).

## Failures met and their fixes

### Wordline enable too slow on the first sizing

With the schematic of the first sizing (a small first clock inverter, one NAND2x4 for GN and one for WLEN), CLK to WLEN was 0.394 ns at slow, -40 C, and the access 1.495 ns, against 0.35 and 1.5 ns. A four-times first inverter gave 0.322 ns, and a second WLEN NAND in parallel 0.295 ns with an access of 1.364 ns. The wordline bench with the real WLEN driver then gave 0.199 ns from WLEN to the wordline at 50% against the 0.19 ns budget line, because WLEN's edge into sixteen NAND3 gates was slow. A third WLEN NAND brought that to 0.188 ns, and a second clock-gate NAND held CLK to WLEN at 0.271 ns on the schematic (runs of the access bench deck at slow, -40 C with the control subcircuit edited, outside CI). On the extraction it is 0.342 ns.

### Address latches closed late on the extraction

The first extraction read the wrong word at rise 1 and never read the margin word of rise 14 (check_errors 24 at slow, -40 C). S0 and S1 had taken the new address of bits 0 and 1, which changes 0.1 ns after the rise. LATN and LAT each carry about 28 fF of drawn wire to the seven latches, and the single rom_nor2 pulled LATN through its 0.3 um NMOS, so LATN fell 0.485 ns after CLK while the new address reached the latch input 0.345 ns after it. LATN and LAT are now driven by three rom_nor2 and three rom_inv4 in parallel. LATN falls 0.200 ns and LAT rises 0.386 ns after CLK at slow, -40 C, and the nominal read holds the address. The fixed-seed mismatch run of the access bench checks the race.

### Minimum CLK low time

The falling edge travels through the clock buffer, the gate, LCLK's driver and the GD delay before WLEN falls, and through three more inverters before PCLK falls and the input latches open. On the extraction PCLK falls 1.23 ns and LATN rises 1.27 ns after the CLK pin at slow, -40 C, so precharge and the new address both need a longer low phase than the schematic did (1.1 ns). `make low_sweep` on commit 4d7e696 read every word from a 1.6 ns low phase at slow and both temperature ends and lost rise 3's word at 1.5 ns (-40 C), and the datasheet states 1.8 ns (doc/notes/setup_sweep.md). The GD and WDB inverters are four-times inverters, because each drives NAND2x4 gates and a long wire.

### Goals named by a bench figure

The first `bash .ci/run` with the new timing (commit 4d7e696) failed at the goals stage of signoff/serom.toml. The two [[goal]] rows named the bench figures access.stage_wlen_ns and access.access_ns, and a goal can only bound a figure of the run, which for a configuration of kind models are the rows' worst values (spec.ROW). The fix adds a row of the project's own, stage_wlen (access.stage_wlen_ns at most 0.35 ns at slow, both temperature ends), and bounds spec.stage_wlen at 0.35 ns and spec.access at 1.5 ns. The same CI run on commit 834dd31 passed both goals: 0.342 ns and 1.401 ns.

## Waveforms looked at

Beside the printed figures, one waveform of every bench that the control block changed was drawn from a copy of its run folder in `bash .ci/run` on commit c80e5df, with a `write` after the transient added and nothing else changed, at the bench's worst corner:

- control.sp at slow, -40 C: LCLK, WLEN and PCLK rise together about 0.3 ns after CLK, and at the fall LCLK, WLEN and PCLK drop in that order, about 0.4 and 0.5 ns apart, with clean edges and bumps below 0.05 V.
- wordline.sp at slow, -40 C: WLEN pulses once a window, WL14 and WL15 rise in their own windows only, and the idle WL0 moves by less than 3 mV.
- access.sp at slow, -40 C: WL15 rises only at rise 1. LATN falls in two steps after each rise, a fast drop to about 0.35 V and then a slower one, and rises again about 1.3 ns after the fall. In the 1.8 ns low phase before rise 3, SN is back at VDD before the rise and DOUT1 reads the 0 of word 40. WLEN stays low at the idle rises 10 and 12, DOUT holds F through them, and the margin read at rise 14 reads F later than the mission reads.
- droop.sp at fast, 125 C: the held bitline with its keeper overshoots, dips about 33 mV after the rise and recovers to about 5 mV below its precharged level; the bare bitline falls steadily to about 66 mV below it.
- read.sp at slow and read_4ns.sp at slow, -40 C: full DOUT swings on every read, and at 4 ns DOUT of word 63 is up about 1.4 ns after its rise.
- margin.sp and margin_short.sp at slow, 1.08 V, 125 C: full DOUT swings, with the short 0 after the rise that the datasheet describes where a 1 follows a 1.
- bist.sp at slow: the signature bits change on every read, and BIST_DONE and BIST_PASS rise together at the end.
- bist_abort.sp at slow: BIST_SEL falls after the abort, the self-test address stops, BIST_DONE stays low, and the four mission reads that follow give full DOUT swings.

The two-step fall of LATN was not looked into further. Its 50% point, which closes the address latches, is 0.200 ns after CLK at slow, -40 C, and the mismatch run of the access bench at slow read every word.
