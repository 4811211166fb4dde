* Aparx receive front end, top level
.subckt aparx_rx PADH PADL CLK RST_N DIV0 DIV1 DIV2 DIV3 HYSP0 HYSP1 HYSP2 HYSP3
+ HYSN0 HYSN1 HYSN2 HYSN3 IBIAS RXD VDD33 VDD12 VSS

XDIV PADH PADL TAPH TAPL DIV0 DIV1 DIV2 DIV3 VDD33 VDD12 VSS divider
XBIAS IBIAS OUTP OUTN VBN VBNC VDD33 VDD12 VSS bias
XCORE TAPH TAPL OUTP OUTN SAMPLE HYSP0 HYSP1 HYSP2 HYSP3 HYSN0 HYSN1 HYSN2 HYSN3
+ VBN VBNC RST_N HITP HITN DECP DECN VDD12 VSS rx_core
XCLK CLK DECP DECN SAMPLE STROBE VDD12 VSS clockgen
XDEC HITP HITN STROBE RST_N RXD VDD12 VSS decoder

* wire load estimate, taps from the divider to the follower gates
CWTAPH TAPH VSS 15f
CWTAPL TAPL VSS 15f
* wire load estimate, bias sources to the follower outputs
CWISFP OUTP VSS 10f
CWISFN OUTN VSS 10f
* wire load estimate, latch outputs and STROBE to the decoder
CWHITP HITP VSS 10f
CWHITN HITN VSS 10f
CWSTROBE STROBE VSS 15f
.ends aparx_rx
