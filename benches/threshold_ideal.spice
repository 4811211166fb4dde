Aparx latch thresholds at code 8 on ideal SAMPLE and STROBE sources, the cost reference of the clock generator
.include $ROOT/cells/rx_core.spice

VSUP33 vdd33 0 {vdd33}
VSUP12 vdd12 0 {vdd}
IREF 0 ibias 5u
* keeper reset for the first 20 ns
VRST rst_src 0 PWL(0 0 20n 0 20.2n {vdd})
RRST rst_src rst_n 1k

* SAMPLE and STROBE in place of the clock generator
* A 4 ns SAMPLE pulse 0.2 ns after each edge of the bench clock (50 ns, 75 ns, ...), with 0.1 ns
* edges through 50 ohm, and STROBE falling with SAMPLE and rising 0.2 ns after it.
VSAMPLE sample_src 0 PULSE(0 {vdd} 50.2n 0.1n 0.1n 3.9n 25n)
RSAMPLE sample_src sample 50
VSTROBE strobe_src 0 PULSE({vdd} 0 50.3n 0.1n 0.1n 4n 25n)
RSTROBE strobe_src strobe 50

* differential ramp around the tap level, through the tap resistance at ratio 14.9:
* 0 to +90 mV from 0.2 to 1.2 us, then 0 to -90 mV from 1.3 to 2.3 us (2.25 mV per decision)
VRAMP ramp 0 PWL(0 0 0.2u 0 1.2u 0.09 1.25u 0 1.3u 0 2.3u -0.09)
BTAPH taph_src 0 V = v(ramp) / 2
BTAPL tapl_src 0 V = -v(ramp) / 2
RTAPH taph_src taph 4.1k
RTAPL tapl_src tapl 4.1k
* gate and wire of the divider output
CTAPH taph 0 15f
CTAPL tapl 0 15f

* code 8 on both latches
VHYS1 hys1 0 {vdd}
XCORE taph tapl outp outn sample 0 0 0 hys1 0 0 0 hys1 vbn vbnc rst_n hitp hitn decp decn vdd12 0 rx_core
XBIAS ibias outp outn vbn vbnc vdd33 vdd12 0 bias
* clock generator gate load on DECP and DECN
CDECP decp 0 2f
CDECN decn 0 2f
* decoder flops on STROBE and the HIT wires
CSTROBE strobe 0 20f
CHITP hitp 0 12f
CHITN hitn 0 12f

.tran 0.1n 2.3u 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save taph tapl outp outn sample hitp hitn
run
rusage all
let vin = v(taph) - v(tapl)
let vout = v(outp) - v(outn)
let sample = v(sample)
let hitp = v(hitp)
let hitn = v(hitn)
wrdata th.dat vin vout sample hitp hitn
.endc
.end
