* Aparx receive core: follower pair and both latches with their hysteresis DACs
.subckt rx_core TAPH TAPL OUTP OUTN SAMPLE HYSP0 HYSP1 HYSP2 HYSP3 HYSN0 HYSN1 HYSN2 HYSN3
+ VBN VBNC RST_N HITP HITN DECP DECN VDD12 VSS

XBUF TAPH TAPL OUTP OUTN VSS buffer

* positive pulses: OUTP above OUTN by the HYSP threshold
XLP OUTP OUTN SAMPLE HYSP0 HYSP1 HYSP2 HYSP3 VBN VBNC RST_N HITP DECP VDD12 VSS latch
* negative pulses: inputs crossed
XLN OUTN OUTP SAMPLE HYSN0 HYSN1 HYSN2 HYSN3 VBN VBNC RST_N HITN DECN VDD12 VSS latch

* wire load estimate, follower to both latches and to the bias sources
CWOUTP OUTP VSS 8f
CWOUTN OUTN VSS 8f
* wire load estimate, SAMPLE across both latches
CWSAMPLE SAMPLE VSS 10f
.ends rx_core
