# Sense inverter and output latch

Each output bit has one rom_sense and one rom_latch. The sense inverter turns the fall of the sense node (SN) into a rising SO, and a feedback PMOS gated by SO holds SN at VDD when no cell pulls. The latch passes SO to DOUT while LCLK is high and holds it from the falling edge of LCLK. A stored 1 discharges SN, so SO and DOUT go high.

| Cell | Port | Direction | Function |
|---|---|---|---|
| rom_sense | SN | inout | sense node from rom_coltree, driven back by the feedback PMOS |
| rom_sense | TM_MARGIN | input | high selects margin mode, quasi-static |
| rom_sense | PCLK | input | precharge clock, low while the bitlines precharge |
| rom_sense | SO | output | sense output, high when SN has fallen |
| rom_sense | VDD, VSS | supply | |
| rom_latch | D | input | SO of the same bit |
| rom_latch | LCLK | input | transparent while high, holds from the falling edge |
| rom_latch | DOUT | output | non-inverting copy of D, drives 20 fF plus a pin |
| rom_latch | VDD, VSS | supply | |

## Sense inverter

The inverter is a 1.4u/0.13u PMOS (MP) over two 0.55u/0.13u NMOS in series (MN1, MN2). The series pair keeps the high threshold of a minimum-length channel, because longer NMOS channels in this kit have lower thresholds, and still gives 0.14 um2 of gate for matching. In mission mode the source of MP (node PU) is tied to VDD by a 3u switch (MS) whose gate is TM_MARGIN itself, so no complement of TM_MARGIN is needed.

The feedback is a minimum-size PMOS (MF, gate SO) in series with an always-on 0.15u/3u PMOS (ML) that limits its current. SO therefore sees only a minimum gate, and the feedback stays far below the cell current.

| Feedback figure | Value | Run |
|---|---|---|
| cell plus two 0.5u passes, SN at 0.650 V (sf trip) | 31.0 uA | standalone op, sf, 1.08 V, 125 C |
| feedback current, SO at 0 V | 1.00 uA (3.2%) | same |
| feedback current, SO at the trip voltage | 0.28 uA (0.9%) | same |
| SN droop with 30 nA of leakage, SO low | 7.3 mV | standalone op, ff, 1.32 V, 125 C |

## Margin mode

With TM_MARGIN high, MS is off and PU is fed through MD, an NMOS follower with a 2u/10u channel (gate and drain at VDD). The long channel has a low threshold, so PU sits about 0.28 V below VDD at the margin trip at slow and about 0.36 V below it at tt. The lower pull-up source moves the trip down by 0.6 to 0.65 times that drop, even where the inverter trips near weak inversion. SN carries the same devices in both modes.

MD alone leaves SO short of the rail, so a small inverter makes SOB from SO and a 1u PMOS (MR, gate SOB) shorts PU to VDD once SO is high. This positive feedback gives margin mode about 160 to 310 mV of hysteresis. Its trip point is therefore defined with SN falling, as in a read, and the trip bench sweeps SN downward. A rising sweep in margin mode shows nearly the mission trip.

MPC, a 0.3u PMOS gated by PCLK, ties PU to VDD in every precharge phase. Without it PU floated in margin mode and a read of 1 left it above VDD, because the rising SN bootstraps it through the gate of MP, so the next margin read depended on the word before (see the note on the margin read). MPC is off in evaluation and in the trip bench, which holds PCLK high.

Margin reads are slower than mission reads, most of all at slow and -40 C (see the delay table). You should allow for this when the tester runs margin reads at a low temperature.

## Output latch

LCLKB is made in the cell by a 0.6u/0.3u inverter. D reaches node X through a 0.5u transmission gate, X drives a 1u/0.5u inverter (XB), and XB drives the 3u/1.5u DOUT inverter, so DOUT follows D. A minimum-size clocked keeper closes the loop on X while LCLK is low and is off while the latch is transparent.

A standalone transient (latch alone, D through 1 kohm, LCLK through 200 ohm, 100 ps edges, 20 fF on DOUT) changed D 50 ps after LCLK started to fall, once from 1 to 0 and once from 0 to 1. DOUT held both values at tt, ss (-40 C and 125 C), ff, sf and fs. The largest disturbance was 0.33 mV.

## Trip bench

The trip bench (benches/trip.sp) sweeps one source into SN of two sense cells through 1 kohm each, one with TM_MARGIN low and one with it high, both through 1 kohm. Each SO is loaded by a rom_latch held transparent and 20 fF on DOUT, and PCLK is held high through 200 ohm, as in evaluation. The trip point is where SO crosses SN (Vout = Vin) in both modes, read on the node itself. Every measure is preset to a failing value, so a sweep that finds no crossing prints a negative trip_ratio and trip_mv and a negative margin_gap_mv.

| Figure | Meaning |
|---|---|
| trip_ratio | mission trip over VDD |
| trip_mv | mission trip in mV |
| trip_margin_mv | margin trip in mV |
| margin_gap_mv | mission trip minus margin trip |

Results from `signoff sim build/cfg/sensework.toml trip --corner CORNER --samples 0`, run from the project root in the order slow, fs, sf, tt, fast, on the schematic netlists:

| Corner | Mission trip | trip_ratio | Margin trip | margin_gap_mv |
|---|---|---|---|---|
| slow (ss, 1.08 V, -40 C) | 573.6 mV | 0.531 | 412.1 mV | 161.6 |
| fs (1.08 V, -40 C) | 557.1 mV | 0.516 | 375.4 mV | 181.7 |
| sf (1.08 V, 125 C) | 650.2 mV | 0.602 | 425.8 mV | 224.3 |
| tt (1.2 V, 27 C) | 667.8 mV | 0.557 | 438.8 mV | 229.0 |
| fast (ff, 1.32 V, 125 C) | 768.5 mV | 0.582 | 434.0 mV | 334.5 |

Mismatch, 50 fixed-seed samples:

| Command | Mission trip sigma | Mission trip range | margin_gap_mv range |
|---|---|---|---|
| `signoff sim build/cfg/sensework.toml trip --corner tt --samples 50` | 5.64 mV | 655.1 to 679.3 mV | 206.2 to 250.3 |
| `signoff sim build/cfg/sensework.toml trip --corner slow --samples 50 --out build/signoff/sensework.sim.slow50` | 6.08 mV | 562.6 to 585.5 mV | 137.5 to 181.9 |

A bench run takes about 2 s.

## Delay

A standalone transient drove SN from VDD to 0 in 100 ps through 1 kohm onto 13 fF, with LCLK high through 200 ohm, TM_MARGIN through 1 kohm and 20 fF on DOUT. Times are between 50% points.

| Corner | Mode | SN to SO | SO to XB | XB to DOUT | SN to DOUT |
|---|---|---|---|---|---|
| ss, 1.08 V, 125 C | mission | 66 ps | 151 ps | 95 ps | 311 ps |
| ss, 1.08 V, -40 C | mission | 69 ps | 156 ps | 95 ps | 321 ps |
| ss, 1.08 V, 125 C | margin | 122 ps | 325 ps | 107 ps | 553 ps |
| ss, 1.08 V, -40 C | margin | 375 ps | 796 ps | 101 ps | 1272 ps |

In mission mode at ss, 1.08 V, 125 C the sense inverter and latch (SN to XB) take 0.22 ns against a budget of 0.35 ns, and the DOUT driver takes 0.095 ns against 0.15 ns.

## Design failures met

| Attempt | Cause | Fix |
|---|---|---|
| 1u/0.4u NMOS under a 2u/0.4u PMOS tripped at 0.44 VDD at tt | the long NMOS channel has a low threshold | two minimum-length NMOS in series, 1.4u PMOS, trip 0.557 VDD at tt |
| diode-connected 0.5u PMOS feeding PU in margin mode | gave a 200 mV DC gap at slow, but at ss, -40 C its drop (0.52 V) and the threshold of MP add up to VDD, so SO reached only 0.15 V 2.9 ns after SN fell, and at ss, 125 C SO stalled near 0.63 V | 2u/10u NMOS follower in place of the diode, and MR gated by SOB to finish the swing |
| long PMOS (gate at VSS) beside the diode to restore the SO level | the drop across it follows the trip current, which is only about 0.5 uA at slow, and the gap at slow fell to 35 to 55 mV | dropped |
| long-channel NMOS leg switched onto SN by a transmission gate | 40 to 48 mV at slow even at 1u/10u, and its gate loads SN in margin mode | dropped |
| single 0.15u/2u feedback PMOS | 0.3 um2 of gate on SO slowed SN to SO to 81 ps at ss, 125 C | minimum gate device plus an always-on limiter, 66 ps with the final 3u limiter |
| rising DC sweep of the final margin circuit | MR's hysteresis makes a rising sweep report nearly the mission trip | the bench sweeps SN downward |

## Not run

The cells have no layout yet, so every figure is from the schematic netlists. The access and read benches with these cells, the .noise run and the latch's timing inside the core were not run here.
