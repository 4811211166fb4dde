* Receiver on the bench: supplies, bias, clock, reset, static pins and RXD load
* Needs .param d0..d3, hp0..hp3, hn0..hn3 (0 or 1) from the deck.

VSUP33 vdd33 0 {vdd33}
VSUP12 vdd12 0 {vdd}
.csparam supply={vdd}

* bias reference pushed into IBIAS, through an ammeter for the power figure
IREF 0 ibias_src 5u
VIBM ibias_src ibias 0

.include $ROOT/benches/clock.inc

* reset held for 200 ns, which also holds both latch keepers at no hit
VRST rst_src 0 PWL(0 0 200n 0 200.2n {vdd})
RRST rst_src rst_n 1k

* static code pins through 1 kOhm
VD0 d0_src 0 {vdd*d0}
VD1 d1_src 0 {vdd*d1}
VD2 d2_src 0 {vdd*d2}
VD3 d3_src 0 {vdd*d3}
RD0 d0_src div0 1k
RD1 d1_src div1 1k
RD2 d2_src div2 1k
RD3 d3_src div3 1k
VHP0 hp0_src 0 {vdd*hp0}
VHP1 hp1_src 0 {vdd*hp1}
VHP2 hp2_src 0 {vdd*hp2}
VHP3 hp3_src 0 {vdd*hp3}
RHP0 hp0_src hysp0 1k
RHP1 hp1_src hysp1 1k
RHP2 hp2_src hysp2 1k
RHP3 hp3_src hysp3 1k
VHN0 hn0_src 0 {vdd*hn0}
VHN1 hn1_src 0 {vdd*hn1}
VHN2 hn2_src 0 {vdd*hn2}
VHN3 hn3_src 0 {vdd*hn3}
RHN0 hn0_src hysn0 1k
RHN1 hn1_src hysn1 1k
RHN2 hn2_src hysn2 1k
RHN3 hn3_src hysn3 1k

* decoder RTL for the d_cosim instance
.include $ROOT/benches/decoder_rtl.inc

XDUT PADH PADL clk rst_n div0 div1 div2 div3 hysp0 hysp1 hysp2 hysp3
+ hysn0 hysn1 hysn2 hysn3 ibias rxd vdd33 vdd12 0 aparx_rx

* The state bit Q of the clock generator starts at 0 (QB high). Its loop through the latch
* decisions has no other stable state, but the operating point search could fail (NaN) on the
* way to it.
.nodeset v(xdut.xclk.qb)={vdd}

* microcontroller input and trace
CRXD rxd 0 50f
