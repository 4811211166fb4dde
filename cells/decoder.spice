* Aparx pulse-polarity decoder: rtl/decoder.sv through d_cosim with Icarus
.subckt decoder HITP HITN STROBE RST_N RXD VDD12 VSS

* pin loads of the kit flop sg13g2_dfrbp_1, Liberty typ_1p20V_25C
* D pin
CHITP HITP VSS 1.55f
CHITN HITN VSS 1.55f
* CLK pin
CSTROBE STROBE VSS 2.80f
* RESET_B pin
CRST_N RST_N VSS 5.13f

* inputs
* One threshold at mid-supply: a band between two thresholds passes through the unknown
* state, which Icarus takes as an edge of its own.
AIN [HITP HITN STROBE RST_N] [hitp_d hitn_d strobe_d rst_n_d] decoder_in
.model decoder_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* RTL, ports in the order of rtl/decoder_cosim.sv
* The model decoder_rtl, with the vvp and the STROBE to RXD delay, is in benches/decoder_rtl.inc.
* signoff resolves $ROOT, and links the vvp into the run folder, only in deck lines. A path in a
* cell stays literal, so every deck that holds this cell includes that file.
ARTL [hitp_d hitn_d strobe_d rst_n_d] [rxd_d conflict_d] decoder_rtl

* RXD driver
* Linear 100 ps ramps between VSS and the corner's VDD12. The kit-cell driver (buf_2) gave
* 121 ps falling and 160 ps rising, 10 to 90%, into 50 fF.
AOUT [rxd_d] [RXD] decoder_out
.model decoder_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.ends decoder
