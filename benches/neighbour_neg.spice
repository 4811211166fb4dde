Aparx negative latch threshold alone on the followers
.include $ROOT/cells/rx_core.spice

.include $ROOT/benches/neighbour.inc

* rx_core without the positive latch; the clock generator sees the negative latch twice
XBUF taph tapl outp outn 0 buffer
XLN outn outp sample hys0 hys1 hys2 hys3 vbn vbnc rst_n hitn decn vdd12 0 latch
VDEC decp decn 0
RHITP hitp 0 1meg
CWOUTP outp 0 8f
CWOUTN outn 0 8f
CWSAMPLE sample 0 10f

.tran 0.1n 5.1u 0 2n

.include $ROOT/benches/neighbour_control.inc
.end
