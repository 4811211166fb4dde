* Aparx clock generator: SAMPLE at both CLK edges, ended by the latch decisions, and STROBE
.subckt clockgen CLK DECP DECN SAMPLE STROBE VDD12 VSS

* input buffer
* inv_1: light load on the clock source
XIN1 CLKB CLK VDD12 VSS sg13g2_inv_1
XIN2 CLKT CLKB VDD12 VSS sg13g2_inv_1

* edge windows: T3 is CLKT delayed and inverted, T6 is T3 delayed and inverted
* Each pair is equal for one window after an edge. dlygate4sd1_1 (four minimum inverters) and
* inv_1 give about 0.15 ns at tt, several times the two gate delays that the set-reset latch
* needs to flip, with every inner edge driven by a plain inverter.
XCH1 T2 CLKT VDD12 VSS sg13g2_dlygate4sd1_1
XCH2 T3 T2 VDD12 VSS sg13g2_inv_1
XCH3 T5 T3 VDD12 VSS sg13g2_dlygate4sd1_1
XCH4 T6 T5 VDD12 VSS sg13g2_inv_1

* limit window: RSTB low while CLKT and T3 are equal (XOR as nor2 and a21oi)
* A latch that has not decided by the next CLK edge is reset here, before the set window.
XRW1 RNOR CLKT T3 VDD12 VSS sg13g2_nor2_1
XRW2 RSTB CLKT T3 RNOR VDD12 VSS sg13g2_a21oi_1
* set window: SETB low while T3 and T6 are equal, right after the limit window
XSW1 SNOR T3 T6 VDD12 VSS sg13g2_nor2_1
XSW2 SETB T3 T6 SNOR VDD12 VSS sg13g2_a21oi_1

* decision: DONEB low when both latches have decided
* nand2_2: its drain capacitance holds DONEB within the rails against the kick of the fast DEC
* edges and of the next gate's input
XDN DONEB DECP DECN VDD12 VSS sg13g2_nand2_2

* SAMPLE set-reset latch: set by SETB, reset by RSTB or DONEB
* SAMPLE ends as soon as both latches have decided, so no delay line sets its width and every
* gate input in this block sees a sharp edge.
* SQ sits on the bottom input of the nand2_2, furthest from SQB, and SQB has the drains of a
* nand2_2: with a nand3_1 the two nodes kicked each other up to 0.15 V past VDD12 at ss_cold.
XSR1 SQ SETB SQB VDD12 VSS sg13g2_nand2_1
XSR2 RESETB RSTB DONEB VDD12 VSS sg13g2_and2_1
XSR3 SQB RESETB SQ VDD12 VSS sg13g2_nand2_2

* SAMPLE driver
* buf_4: both latches' tail and precharge gates with wiring, about 60 fF, edges near 100 ps
XSB SAMPLE SQ VDD12 VSS sg13g2_buf_4

* STROBE, a few gate delays after SAMPLE falls
XST1 SAMPLEB SAMPLE VDD12 VSS sg13g2_inv_1
XST2 SAMPLED SAMPLEB VDD12 VSS sg13g2_inv_1
* inv_2: three flop clocks and wiring, about 15 fF
XST3 STROBE SAMPLED VDD12 VSS sg13g2_inv_2

* wire load estimate
CWCLKT CLKT VSS 2f
CWT3 T3 VSS 2f
CWT6 T6 VSS 1f
CWRSTB RSTB VSS 1f
CWSETB SETB VSS 1f
CWDONEB DONEB VSS 1f
CWSQ SQ VSS 1f
CWRESETB RESETB VSS 1f
CWSAMPLE SAMPLE VSS 20f
CWSTROBE STROBE VSS 5f
.ends clockgen
