Aparx latch thresholds beside the neighbour, rx_core as drawn
.include $ROOT/cells/rx_core.spice

.include $ROOT/benches/neighbour.inc

XCORE taph tapl outp outn sample hys0 hys1 hys2 hys3 hys0 hys1 hys2 hys3 vbn vbnc rst_n hitp hitn decp decn vdd12 0 rx_core

.tran 0.1n 5.1u 0 2n

.include $ROOT/benches/neighbour_control.inc
.end
