Aparx latch thresholds at code 8, slow ramps at the follower input
.include $ROOT/cells/rx_core.spice

VSUP33 vdd33 0 {vdd33}
VSUP12 vdd12 0 {vdd}
IREF 0 ibias 5u
VCLK clk_src 0 PULSE(0 {vdd} -0.1n 0.2n 0.2n 24.8n 50n)
RCLK clk_src clk 100

* differential ramp around the tap level, through the tap resistance at ratio 14.9:
* 0 to +90 mV from 0.5 to 3.5 us, then 0 to -90 mV from 4 to 7 us (0.75 mV per decision)
VRAMP ramp 0 PWL(0 0 0.5u 0 3.5u 0.09 3.8u 0 4u 0 7u -0.09 7.3u 0)
BTAPH taph_src 0 V = v(ramp) / 2
BTAPL tapl_src 0 V = -v(ramp) / 2
RTAPH taph_src taph 4.1k
RTAPL tapl_src tapl 4.1k
* gate and wire of the divider output
CTAPH taph 0 15f
CTAPL tapl 0 15f

* code 8 on both latches
VHYS1 hys1 0 {vdd}
XCORE taph tapl outp outn sample 0 0 0 hys1 0 0 0 hys1 vbn vbnc hitp hitn vdd12 0 rx_core
XBIAS ibias outp outn vbn vbnc vdd33 vdd12 0 bias
XCLK clk sample strobe vdd12 0 clockgen
* decoder flops on STROBE and the HIT wires
CSTROBE strobe 0 20f
CHITP hitp 0 12f
CHITN hitn 0 12f

.option method=gear
.tran 0.2n 7.4u 0 0.2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save taph tapl outp outn sample hitp hitn
run
let vin = v(taph) - v(tapl)
let vout = v(outp) - v(outn)
let sample = v(sample)
let hitp = v(hitp)
let hitn = v(hitn)
wrdata th.dat vin vout sample hitp hitn
.endc
.end
