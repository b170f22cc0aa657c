* rom_input: clock, latches and edge order

.subckt rom_input CLK A0 A1 A2 A3 A4 A5 EN BIST_SEL BIST_A0 BIST_A1 BIST_A2 BIST_A3 BIST_A4 BIST_A5
+ PCLK WLEN LCLK AT0 AT1 AT2 AT3 AT4 AT5 AB0 AB1 AB2 AB3 AB4 AB5 VDD VSS

* clock buffer
* A small first stage keeps the CLK pin near 5 fF, well inside its 30 fF.
Xck0 CLK CKN VDD VSS rom_inv
Xck1 CKN CK VDD VSS rom_inv4
Xwck CK VSS cparasitic C=5f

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
Xg0 ENL CK GN VDD VSS rom_nand2
Xg1 GN LCLK VDD VSS rom_inv4
Xwlclk LCLK VSS cparasitic C=5f

* wordline enable
* WLEN rises six gates after LCLK, once the slowest predecode path has settled for an
* address that met the setup time, and falls four gates after LCLK, so the output
* latch holds before any wordline drops.
Xdl1 LCLK G1 VDD VSS rom_inv
Xdl2 G1 GD VDD VSS rom_inv
Xwe0 GD LCLK WN VDD VSS rom_nand2
Xwe1 WN W1 VDD VSS rom_inv
Xwe2 W1 W2 VDD VSS rom_inv
Xwe3 W2 WLEN VDD VSS rom_inv4

* late copy of WLEN
Xwd1 WLEN WD1 VDD VSS rom_inv
Xwd2 WD1 WLEND VDD VSS rom_inv

* precharge clock
* PCLK rises two gates after LCLK and falls only after WLEND, so precharge starts
* once every wordline is low.
Xpc0 LCLK WLEND PN VDD VSS rom_nor2
Xpc1 PN PCLK VDD VSS rom_inv4
Xwpclk PCLK VSS cparasitic C=15f

* input latch clock
* The latches close one gate after the CLK pin at the rise, ahead of the clock buffer,
* because an address changed 0.1 ns after the rise reached them through a latch closed
* on CK under mismatch at slow, 125 C. They open after WLEND at the fall, the last step.
Xlc0 CLK WLEND LATN VDD VSS rom_nor2
Xlc1 LATN LAT VDD VSS rom_inv4
Xwlat LAT VSS cparasitic C=5f

.ends rom_input
