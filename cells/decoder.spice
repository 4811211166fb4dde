* Aparx pulse-polarity decoder, first cut in kit standard cells
.subckt decoder HITP HITN STROBE RST_N RXD VDD12 VSS

* reset release synchroniser
* D is tied straight to VDD12: the kit's tie cell leaves a diode-connected node that stalls the
* transient solver
XSYNC1 sync1 STROBE VDD12 RST_N VDD12 VSS sg13g2_dfrbpq_1
XSYNC2 run STROBE sync1 RST_N VDD12 VSS sg13g2_dfrbpq_1

* next state: HITN alone stores 1 (RXD low), HITP alone stores 0, both or none hold
XDIFF change HITP HITN VDD12 VSS sg13g2_xor2_1
XNEXT next low HITN change VDD12 VSS sg13g2_mux2_1
* the flop holds RXD inverted, so that reset gives RXD = 1
XSTATE low high STROBE next run VDD12 VSS sg13g2_dfrbp_1

* pin driver for 50 fF and the wire to the pad
XDRV RXD high VDD12 VSS sg13g2_buf_2
.ends decoder
