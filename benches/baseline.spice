Aparx bench bus into the divider: dense-traffic baseline at the pads
.include $ROOT/cells/divider.spice
.include $ROOT/benches/patterns/dense.inc
.include $ROOT/benches/bus.inc

VSUP33 vdd33 0 {vdd33}
VSUP12 vdd12 0 {vdd}
VCM cm 0 0
* ratio 14.9; the string is 65 kOhm at every code
XDIV PADH PADL taph tapl 0 vdd12 0 vdd12 vdd33 vdd12 0 divider
CTAPH taph 0 15f
CTAPL tapl 0 15f

.tran 1n {tstop} 0 2n

.control
set num_threads=1
save padh padl
run
let pad = v(padh) - v(padl)
* last positive pulse starts at 19800 ns, last negative at 19300 ns (placement offsets below 25 ns)
meas tran pad_before_pos_v find pad at=19.79u
meas tran pad_before_neg_v find pad at=19.29u
meas tran pad_before_pos_early_v find pad at=15.79u
.endc
.end
