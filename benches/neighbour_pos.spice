Aparx positive latch threshold alone on the followers
.include $ROOT/cells/rx_core.spice

.include $ROOT/benches/neighbour.inc

* rx_core without the negative latch; the clock generator sees the positive latch twice
XBUF taph tapl outp outn 0 buffer
XLP outp outn sample hys0 hys1 hys2 hys3 vbn vbnc hitp decp vdd12 0 latch
VDEC decn decp 0
RHITN hitn 0 1meg
CWOUTP outp 0 8f
CWOUTN outn 0 8f
CWSAMPLE sample 0 10f

.tran 0.1n 5.1u 0 2n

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
