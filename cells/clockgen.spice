* Aparx clock generator: SAMPLE at both CLK edges, ended by the latch decisions, and STROBE
.subckt clockgen CLK DECP DECN SAMPLE STROBE VDD12 VSS

* Inverters and transmission gates only: every node is driven by an inverter, or through a gate
* that is on, at every edge, so no node is left between two series devices that are both off.

* clock input
XCK CLKB CLK VDD12 VSS sg13g2_inv_1

* decision: DONE = DECP AND DECN
* DECP high passes DECN, DECP low ties DONE to VSS.
* 0.5u NMOS and 0.75u PMOS in the pass gates: one inverter and four pass-gate inputs on DONE
* inv_2: the falling DECP kicks DECPB below VSS through the gate-drain capacitance, by 115 mV at
* ss_cold with an inv_1 and 95 mV with this one
XDI DECPB DECP VDD12 VSS sg13g2_inv_2
XDN1 DONE DECP DECN VSS sg13_lv_nmos w=0.5u l=0.13u
XDP1 DONE DECPB DECN VDD12 sg13_lv_pmos w=0.75u l=0.13u
XDN2 DONE DECPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDB DONEB DONE VDD12 VSS sg13g2_inv_1

* state bit Q: follows CLK while DONE is high, holds while DONE is low
* 0.5u NMOS and 0.75u PMOS: the inv_2 input on Q
XLN1 Q DONE CLK VSS sg13_lv_nmos w=0.5u l=0.13u
XLP1 Q DONEB CLK VDD12 sg13_lv_pmos w=0.75u l=0.13u
* inv_2 for QB and QT: each drives the SAMPLE driver's gates through the XOR, and the charge that
* node shares with it at a CLK edge bumps it by 0.24 V at ff_cold with an inv_1
XQB QB Q VDD12 VSS sg13g2_inv_2
* 0.3u/0.13u: weak hold, which CLK overrides in the gate delay between DONE and DONEB
XQFN QF QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQFP QF QB VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.13u
XLN2 Q DONEB QF VSS sg13_lv_nmos w=0.5u l=0.13u
XLP2 Q DONE QF VDD12 sg13_lv_pmos w=0.75u l=0.13u
* The XOR takes its copy of Q from QT, not QF. Both of its pass gates conduct for a gate delay at
* every CLK edge, which shorts its two inputs, and on the weak hold that could flip Q.
XQT QT QB VDD12 VSS sg13g2_inv_2

* SAMPLEB = CLK XNOR Q: CLK high passes QT, CLK low passes QB
* 1u NMOS and 1.5u PMOS: the SAMPLE driver's gates, about 10 fF
XXN1 SAMPLEB CLK QT VSS sg13_lv_nmos w=1u l=0.13u
XXP1 SAMPLEB CLKB QT VDD12 sg13_lv_pmos w=1.5u l=0.13u
XXN2 SAMPLEB CLKB QB VSS sg13_lv_nmos w=1u l=0.13u
XXP2 SAMPLEB CLK QB VDD12 sg13_lv_pmos w=1.5u l=0.13u

* SAMPLE driver
* 4.44u/6.72u ng=6, 1.5 times the output stage of buf_4: both latches' tail and precharge gates
* with wiring, about 90 fF in the threshold bench, 150 ps edges there at ss_cold (180 ps with the
* buf_4 stage). The tail is a bare switch, so its edge moves the threshold (58.5 mV at ss_cold
* with the buf_4 stage, 54.5 mV with this one, both with the NAND-held latch decision of commit
* 95f1e28).
XSN SAMPLE SAMPLEB VSS VSS sg13_lv_nmos w=4.44u l=0.13u ng=6
XSP SAMPLE SAMPLEB VDD12 VDD12 sg13_lv_pmos w=6.72u l=0.13u ng=6

* STROBE after SAMPLE falls
* STROBE is held back until HIT has settled. SAMPLE ends as soon as DEC rises, which in a slow,
* near-metastable decision comes well before the keeper has flipped, and with two inv_1 HIT
* settled only 161 ps (tt) to 582 ps (ss_cold) ahead of STROBE. A second delay cell gave more
* margin but cost 12% more iterations in every receiver run, because its edges come after the
* simulator has lengthened its step again. The long first two stages add their delay inside
* the burst of the SAMPLE edge instead.
* 0.42u/0.5u and 0.84u/0.5u: about 0.1 ns a stage; dlygate4sd3_1: 0.24 ns (fast) to 0.54 ns
* (slow) in the kit's Liberty
XST1N STROBEB SAMPLE VSS VSS sg13_lv_nmos w=0.42u l=0.5u
XST1P STROBEB SAMPLE VDD12 VDD12 sg13_lv_pmos w=0.84u l=0.5u
XST2N STROBED STROBEB VSS VSS sg13_lv_nmos w=0.42u l=0.5u
XST2P STROBED STROBEB VDD12 VDD12 sg13_lv_pmos w=0.84u l=0.5u
XSTD STROBEL STROBED VDD12 VSS sg13g2_dlygate4sd3_1
* inv_2: three flop clocks and wiring, about 15 fF
XST3 STROBE STROBEL VDD12 VSS sg13g2_inv_2

* wire load estimate
CWCLKB CLKB VSS 2f
CWDECPB DECPB VSS 1f
CWDONE DONE VSS 1f
CWDONEB DONEB VSS 1f
CWQ Q VSS 1f
CWQB QB VSS 1f
CWQF QF VSS 0.5f
CWQT QT VSS 1f
CWSAMPLEB SAMPLEB VSS 1f
CWSTROBEB STROBEB VSS 1f
CWSTROBED STROBED VSS 1f
CWSTROBEL STROBEL VSS 1f
CWSAMPLE SAMPLE VSS 20f
CWSTROBE STROBE VSS 5f
.ends clockgen
