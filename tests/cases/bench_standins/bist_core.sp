* Stand-in read path and buffer for the bist bench

* DOUT follows the address pins with no clock. The self-test samples DOUT at the falling
* edge, before its next address arrives, so it still sees the word of the cycle before.
* The content lookup (standin_content ADDRESS DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS) is
* written by the test from the words it plays.
.subckt serom_core CLK A0 A1 A2 A3 A4 A5 EN TM_MARGIN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS

* select the address pins, weigh each bit
Baddress ADDRESS VSS V = (V(BIST_SEL,VSS) > 0.5*V(VDD,VSS) ?
+ (V(BIST_A0,VSS) > 0.5*V(VDD,VSS)) + 2*(V(BIST_A1,VSS) > 0.5*V(VDD,VSS))
+ + 4*(V(BIST_A2,VSS) > 0.5*V(VDD,VSS)) + 8*(V(BIST_A3,VSS) > 0.5*V(VDD,VSS))
+ + 16*(V(BIST_A4,VSS) > 0.5*V(VDD,VSS)) + 32*(V(BIST_A5,VSS) > 0.5*V(VDD,VSS)) :
+ (V(A0,VSS) > 0.5*V(VDD,VSS)) + 2*(V(A1,VSS) > 0.5*V(VDD,VSS))
+ + 4*(V(A2,VSS) > 0.5*V(VDD,VSS)) + 8*(V(A3,VSS) > 0.5*V(VDD,VSS))
+ + 16*(V(A4,VSS) > 0.5*V(VDD,VSS)) + 32*(V(A5,VSS) > 0.5*V(VDD,VSS)))

* look up the word, drive DOUT through 1 kohm
Xcontent ADDRESS WORD0 WORD1 WORD2 WORD3 VDD VSS standin_content
Rdout0 WORD0 DOUT0 1k
Rdout1 WORD1 DOUT1 1k
Rdout2 WORD2 DOUT2 1k
Rdout3 WORD3 DOUT3 1k

.ends serom_core

* ideal buffer with the kit cell's ports
.subckt sg13g2_buf_1 X A VDD VSS
Bbuffer OUT VSS V = V(VDD,VSS)*0.5*(1 + tanh(40*(V(A,VSS) - 0.5*V(VDD,VSS))))
Rbuffer OUT X 100
.ends sg13g2_buf_1
