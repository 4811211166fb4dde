* Decoder RTL for the d_cosim instance in cells/decoder.spice, compiled by `make rtl`

* The kit-cell decoder took 296 ps (rising) and 308 ps (falling) from STROBE to RXD at tt into
* 50 fF, with a 10 ps step limit (benches/decoder_delay.spice; a 0.5 ns limit reads 27 ps more).
* The input bridge, Icarus, the time step and half the output edge add 65 ps to this delay,
* which gives 302 ps on both edges.
* The delay also keeps ngspice from backing up behind the Icarus time: with 1 ps, every strobe
* stopped the run with "time reversal in Icarus Shim VPI".
.model decoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/decoder.vvp"] delay=237p
