# Self-test logic and the bist bench

The self-test (serom_bist) reads all 64 words through the read path and compacts them in a 16-bit MISR. It steps on the falling edge of CLK, so the address for the next read is set up during the low phase and DOUT is taken after the output latch has closed. While BIST_START is low the logic is held in synchronous clear, and BIST_SEL is the AND of the BIST_START pin and the running state.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | falling edge steps the counter and the MISR |
| bist_start | input | 1 | low clears the logic at the next falling edge, high starts a run; change it only while CLK is high |
| dout | input | 4 | DOUT of the read path, taken at each falling edge one cycle behind the address |
| bist_a | output | 6 | address counter, words 0 to 63 |
| bist_sel | output | 1 | BIST_START AND running, switches the read path to bist_a and enables it |
| bist_sig | output | 16 | MISR state, held after the run |
| bist_pass | output | 1 | bist_sig equals SEROM_EXPECTED_SIG at the end of the run |
| bist_done | output | 1 | high after 64 words, until BIST_START falls |

The MISR starts from 0xFFFF and takes one word per falling edge as S' = ((S << 1) mod 2^16) XOR (0x6801 if S[15] = 1) XOR spread(DOUT), where spread puts DOUT[b] on bit 4b. The content generator computes the same value into SEROM_EXPECTED_SIG. For the default content it is 0xCA15 (51733).

A run takes 65 falling edges after BIST_START rises. The first sets the running state, the next 64 take words 0 to 63, and BIST_DONE and BIST_PASS rise at the last of them.

## Building the simulation image

The bench runs the logic in ngspice's d_cosim code model on Icarus (simulation="ivlng"). Build the image from the project root:

    iverilog -g2012 -I rom -o build/rtl/serom_bist.vvp rtl/serom_bist.sv

ivlng maps the ports of the top module in declaration order, inputs first and then outputs, with each vector MSB first. serom_bist therefore needs no wrapper, and the bench lists the d_cosim pins in that order. The deck reaches the image as $ROOT/build/rtl/serom_bist.vvp, which signoff copies into the run folder.

Do not include serom_expected.svh in a testbench that is compiled together with serom_bist.sv. The include guard then leaves serom_bist without SEROM_EXPECTED_SIG, and Icarus stops with "Unable to bind wire/reg/memory". Read the values through the instance instead (dut.SEROM_EXPECTED_SIG, dut.SEROM_CONTENT_BITS).

## The bist bench

The bench runs one self-test of the whole circuit with the EN pin held low, so the read path is enabled only by BIST_SEL. CLK runs at 125 MHz with 100 ps edges through 200 ohm. A[5:0], EN and TM_MARGIN are parked at 0 V through 1 kohm, and BIST_START rises at 10 ns through 1 kohm, while CLK is high after one clearing falling edge. Each DOUT carries 20 fF. The transient stops at 545 ns, which covers one clearing cycle, one start cycle, 64 words and 2 spare cycles.

| Bridge | Levels | Timing |
|---|---|---|
| CLK, BIST_START into the logic | one threshold at VDD/2 | 1 ps |
| DOUT[3:0] into the logic | 0 below 0.3 VDD, 1 above 0.7 VDD, X between | 1 ps |
| d_cosim outputs | | 200 ps, for the flops' clock-to-output delay |
| logic outputs to analog | 0 and VDD, X at VDD/2 | 100 ps edges |

BIST_A[5:0] and BIST_SEL reach the read path through the kit's sg13g2_buf_1, powered from VDD. CLK is bridged at the read path's pin, after the 200 ohm.

| Figure | Meaning |
|---|---|
| signature_ok | 1 only if the run reached 544 ns and BIST_DONE and BIST_PASS are above 0.8 VDD at its last point, else 0 |
| bist_sig | the signature as a decimal number, or -1 if a bit is between 0.2 and 0.8 VDD or the run stopped early |

A run that ends early, a clock edge that never comes and a missing BIST_DONE all leave signature_ok at 0.

## Results

The first runs used a behavioural stand-in for serom_core, built from XSPICE digital primitives (input flops, a lookup table holding the default content and an output latch) and kept outside the project. They prove the bridges, the logic, the buffers and the signature check, but not the read path. They ran ngspice 45 on one thread with the typical models, at 1.2 V unless the table says otherwise.

| Run | Command | Corner | signature_ok | bist_sig | Wall time |
|---|---|---|---|---|---|
| stand-in | `signoff sim CONFIG bist --corner tt`, with a private configuration whose deck includes the stand-in | tt | 1 | 51733 | 11.5 s |
| stand-in | the same, `--corner slow`, `fast`, `sf` and `fs` | slow, fast, sf, fs | 1 at each | 51733 at each | |
| stand-in | `ngspice -b` on the same deck | tt models, 1.2 V | 1 | 51733 | 12.4 s |
| stand-in, VDD 1.08 V | `ngspice -b` | tt models, 1.08 V | 1 | 51733 | |
| stand-in, VDD 1.32 V | `ngspice -b` | tt models, 1.32 V | 1 | 51733 | |
| stand-in, bit 0 of word 37 flipped | `ngspice -b` | tt models, 1.2 V | 0 | 36861 | |
| stand-in, transient cut at 520 ns | `ngspice -b` | tt models, 1.2 V | 0 | -1 | |
| stand-in, BIST_START never raised | `ngspice -b` | tt models, 1.2 V | 0 | 65535 | |

The bench has not been run on the transistor read path yet, so the signature row has no figure from transistors.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| BIST_DONE rose at 269 ns instead of 525 ns and the signature read 0x6580 | The CLK bridge had a band from 0.3 to 0.7 VDD. Each falling edge then went 1, X, 0 in the logic, and Icarus treats both 1 to X and X to 0 as a negedge, so the logic stepped twice. | CLK and BIST_START use one threshold at VDD/2. |
| signature_ok was never printed | In the deck's control block, `>` in a `let` line is taken as output redirection, so the rest of the line became a file name. | The comparisons use `gt` and `lt`. |
| CLK reached 3.1 V and BIST_SEL stayed X | ngspice node names ignore case. Digital nodes named clk, en and a0 inside a subcircuit with the ports CLK, EN and A0 joined the analog pins, and a bridge output drove the clock net. | Every digital node in the bench ends in _logic, and no analog net differs from it only in case. |
| A testbench compiled with serom_bist.sv stopped at elaboration | The testbench included serom_expected.svh first, and the include guard kept the localparams out of serom_bist. | The testbench reads the values by hierarchical name. The generated include still carries the guard. |
