* rom_control: clocks, input latches, predecoders and tree selects

.subckt rom_control CLK A0 A1 A2 A3 A4 A5 EN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ PCLK WLEN LCLK PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 S0 S0B S1 S1B VDD VSS

* clock buffer
* A four-times first stage is one gate less on the way to WLEN, and the CLK pin
* stays near 8 fF, well inside its 30 fF.
Xck0 CLK CKN VDD VSS rom_inv4
Xck1 CKN CK VDD VSS rom_inv4

* address source select
Xsel0 BIST_SEL SELN VDD VSS rom_inv
Xsel1 SELN SELP VDD VSS rom_inv

* address mux and hold delay
* The two inverters after each mux delay new data by two gates, so an address that
* changes 0.1 ns after the rise still reaches the latch after it has closed.
Xmux0 A0 BIST_A0 SELP SELN M0 VDD VSS rom_mux2
Xhd0a M0 H0 VDD VSS rom_inv
Xhd0b H0 D0 VDD VSS rom_inv
Xmux1 A1 BIST_A1 SELP SELN M1 VDD VSS rom_mux2
Xhd1a M1 H1 VDD VSS rom_inv
Xhd1b H1 D1 VDD VSS rom_inv
Xmux2 A2 BIST_A2 SELP SELN M2 VDD VSS rom_mux2
Xhd2a M2 H2 VDD VSS rom_inv
Xhd2b H2 D2 VDD VSS rom_inv
Xmux3 A3 BIST_A3 SELP SELN M3 VDD VSS rom_mux2
Xhd3a M3 H3 VDD VSS rom_inv
Xhd3b H3 D3 VDD VSS rom_inv
Xmux4 A4 BIST_A4 SELP SELN M4 VDD VSS rom_mux2
Xhd4a M4 H4 VDD VSS rom_inv
Xhd4b H4 D4 VDD VSS rom_inv
Xmux5 A5 BIST_A5 SELP SELN M5 VDD VSS rom_mux2
Xhd5a M5 H5 VDD VSS rom_inv
Xhd5b H5 D5 VDD VSS rom_inv

* address latches, transparent while LATN is high
* The muxes invert, so Q carries the complement and QB the true address.
Xlat0 D0 LATN LAT AB0 AT0 VDD VSS rom_tglatch
Xlat1 D1 LATN LAT AB1 AT1 VDD VSS rom_tglatch
Xlat2 D2 LATN LAT AB2 AT2 VDD VSS rom_tglatch
Xlat3 D3 LATN LAT AB3 AT3 VDD VSS rom_tglatch
Xlat4 D4 LATN LAT AB4 AT4 VDD VSS rom_tglatch
Xlat5 D5 LATN LAT AB5 AT5 VDD VSS rom_tglatch

* effective enable and clock gate
* The enable latch is clocked from CK, the node that the gate itself uses, so the
* gated clock can never get a runt pulse. Three inverters after the NOR hold a change
* of EN 0.1 ns after the rise off the latch until it has closed, under mismatch too.
Xen0 EN BIST_SEL ENN VDD VSS rom_nor2
Xen1 ENN EH1 VDD VSS rom_inv
Xen2 EH1 EH2 VDD VSS rom_inv
Xen3 EH2 ENE VDD VSS rom_inv
Xenl ENE CKN CK ENL ENLN VDD VSS rom_tglatch
* Two driver NANDs in parallel make GN, which four more driver NANDs and LCLK's buffer load.
Xg0a ENL CK GN VDD VSS rom_nand2x4
Xg0b ENL CK GN VDD VSS rom_nand2x4
Xg1 GN LCLK VDD VSS rom_inv4

* late copy of the gated clock, GN four inversions later
* The last stage is a four-times inverter, because GD drives the B gates of the three
* WLEN NANDs and a long wire, and sets how soon WLEN falls.
Xdl1 LCLK G1 VDD VSS rom_inv
Xdl2 G1 G2 VDD VSS rom_inv
Xdl3 G2 GD VDD VSS rom_inv4

* wordline enable
* WLEN rises with LCLK, one gate after GN, because an address that met the setup time
* is already predecoded at the rise. It falls only once GD has followed GN, four gates
* after LCLK, so the output latch holds before any wordline drops. Three driver NANDs
* in parallel drive the sixteen wordline drivers and the column's WLEN line, because
* with two the wordline reached 50% 0.199 ns after WLEN at slow, -40 C.
Xwe0 GN GD WLEN VDD VSS rom_nand2x4
Xwe1 GN GD WLEN VDD VSS rom_nand2x4
Xwe2 GN GD WLEN VDD VSS rom_nand2x4

* precharge clock
* PCLK also rises with LCLK, ahead of the wordline, and falls only after three
* inverters behind WLEN, so precharge starts once every wordline is low.
Xwd1 WLEN WD1 VDD VSS rom_inv
Xwd2 WD1 WLEND VDD VSS rom_inv
Xwd3 WLEND WDB VDD VSS rom_inv4
Xpc GN WDB PCLK VDD VSS rom_nand2x4

* input latch clock
* The latches close one gate after the CLK pin at the rise, ahead of the clock buffer,
* because an address changed 0.1 ns after the rise reached them through a latch closed
* on CK under mismatch at slow, 125 C. They open after WLEND at the fall, the last step.
* LATN and LAT each carry about 28 fF of drawn wire to the seven latches, so three NORs
* and three four-times inverters in parallel drive them. With one of each the drawn
* block let A0 through 0.1 ns after the rise at slow, -40 C.
Xlc0a CLK WLEND LATN VDD VSS rom_nor2
Xlc0b CLK WLEND LATN VDD VSS rom_nor2
Xlc0c CLK WLEND LATN VDD VSS rom_nor2
Xlc1a LATN LAT VDD VSS rom_inv4
Xlc1b LATN LAT VDD VSS rom_inv4
Xlc1c LATN LAT VDD VSS rom_inv4

* predecode A[3:2]
Xpa0 AB2 AB3 PA0N VDD VSS rom_nand2
Xpa1 AT2 AB3 PA1N VDD VSS rom_nand2
Xpa2 AB2 AT3 PA2N VDD VSS rom_nand2
Xpa3 AT2 AT3 PA3N VDD VSS rom_nand2
Xpai0 PA0N PA0 VDD VSS rom_inv4
Xpai1 PA1N PA1 VDD VSS rom_inv4
Xpai2 PA2N PA2 VDD VSS rom_inv4
Xpai3 PA3N PA3 VDD VSS rom_inv4

* predecode A[5:4]
Xpb0 AB4 AB5 PB0N VDD VSS rom_nand2
Xpb1 AT4 AB5 PB1N VDD VSS rom_nand2
Xpb2 AB4 AT5 PB2N VDD VSS rom_nand2
Xpb3 AT4 AT5 PB3N VDD VSS rom_nand2
Xpbi0 PB0N PB0 VDD VSS rom_inv4
Xpbi1 PB1N PB1 VDD VSS rom_inv4
Xpbi2 PB2N PB2 VDD VSS rom_inv4
Xpbi3 PB3N PB3 VDD VSS rom_inv4

* tree selects, S0 = A[0] and S1 = A[1]
Xs0 AB0 S0 VDD VSS rom_inv
Xs0b AT0 S0B VDD VSS rom_inv
Xs1 AB1 S1 VDD VSS rom_inv
Xs1b AT1 S1B VDD VSS rom_inv

.ends rom_control
