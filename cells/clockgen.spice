* Aparx clock generator: SAMPLE pulse at both CLK edges, STROBE at the end of each pulse
.subckt clockgen CLK SAMPLE STROBE VDD12 VSS

* input buffer
* inv_1: light load on the 200 ohm clock source
XIN1 CLKB CLK VDD12 VSS sg13g2_inv_1
XIN2 CLKT CLKB VDD12 VSS sg13g2_inv_1

* pulse-width delay
* Four starved inverters, each followed by a plain one so that every stage sees a sharp edge.
* A slow ramp into a gate (a 5 ns RC, or starved stages in a row) stalled the transient solver
* at the end of SAMPLE pulses.
* 0.65u/1.7u and 0.3u/2.8u: about 1 ns a stage, rise and fall alike
XDP1 DLY1 CLKT VDD12 VDD12 sg13_lv_pmos w=0.65u l=1.7u
XDN1 DLY1 CLKT VSS VSS sg13_lv_nmos w=0.3u l=2.8u
XDI1 SH1 DLY1 VDD12 VSS sg13g2_inv_1
XDP2 DLY2 SH1 VDD12 VDD12 sg13_lv_pmos w=0.65u l=1.7u
XDN2 DLY2 SH1 VSS VSS sg13_lv_nmos w=0.3u l=2.8u
XDI2 SH2 DLY2 VDD12 VSS sg13g2_inv_1
XDP3 DLY3 SH2 VDD12 VDD12 sg13_lv_pmos w=0.65u l=1.7u
XDN3 DLY3 SH2 VSS VSS sg13_lv_nmos w=0.3u l=2.8u
XDI3 SH3 DLY3 VDD12 VSS sg13g2_inv_1
XDP4 DLY4 SH3 VDD12 VDD12 sg13_lv_pmos w=0.65u l=1.7u
XDN4 DLY4 SH3 VSS VSS sg13_lv_nmos w=0.3u l=2.8u
XDI4 CLKD DLY4 VDD12 VSS sg13g2_inv_1

* edge detector
XEOR PULSE CLKT CLKD VDD12 VSS sg13g2_xor2_1

* SAMPLE driver
* buf_4: about 60 fF with wiring, edges near 100 ps
XSB SAMPLE PULSE VDD12 VSS sg13g2_buf_4

* STROBE, a few gate delays after SAMPLE falls
XST1 SAMPLEB SAMPLE VDD12 VSS sg13g2_inv_1
XST2 SAMPLED SAMPLEB VDD12 VSS sg13g2_inv_1
* inv_2: three flop clocks and wiring, about 15 fF
XST3 STROBE SAMPLED VDD12 VSS sg13g2_inv_2

* wire load estimate
CWDLY1 DLY1 VSS 3f
CWDLY2 DLY2 VSS 3f
CWDLY3 DLY3 VSS 3f
CWDLY4 DLY4 VSS 3f
CWCLKD CLKD VSS 2f
CWPULSE PULSE VSS 2f
CWSAMPLE SAMPLE VSS 20f
CWSTROBE STROBE VSS 5f
.ends clockgen
