Aparx receiver, evaluation kick on the followers and the taps at ratio 4.9
.include $ROOT/cells/divider.spice
.include $ROOT/cells/rx_core.spice
.include $ROOT/cells/aparx_rx.spice
.include $ROOT/benches/bus.inc
.include $ROOT/benches/receiver.inc

* ratio 4.9, HYSP 15, HYSN 8
.param d0=0 d1=0 d2=0 d3=0
.param hp0=1 hp1=1 hp2=1 hp3=1
.param hn0=0 hn1=0 hn2=0 hn3=1
VCM cm 0 0

* bus idle up to 1.3 us, then one negative pulse (bit 0) and one positive pulse (bit 1)
* Switch states and levels as scripts/gen_pattern.tcl sets them at 2 Mbps. The bus starts
* empty, so the taps sit at their operating point through the idle stretch and the tap dip is
* measured there against a flat level.
.param vs_bus=2.96223 vref_fly=0.517786
VCH ctl_ch 0 PWL(0 0 1300n 0 1304n 1 1740n 1 1744n 0)
VFS ctl_fs 0 PWL(0 0 1800n 0 1804n 1 2050n 1 2054n 0)
VRF ctl_rf 0 PWL(0 0 10n 0 14n 1 240n 1 244n 0 2070n 0 2074n 1 2256n 1 2260n 0)

.tran 0.1n 2.4u 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rxd xdut.outp xdut.outn xdut.taph xdut.tapl xdut.sample xdut.decp xdut.decn
run
rusage all

* RXD must fall on the negative pulse and rise on the positive one. A decoder vvp that leaves
* RXD still draws at most a warning from d_cosim, so these measures fail the run instead.
let rxd_low = 0.1 * supply
let rxd_high = 0.9 * supply
meas tran rxd_first_fall when v(rxd)=$&rxd_low fall=1
meas tran rxd_next_rise when v(rxd)=$&rxd_high rise=1 from=$&rxd_first_fall
let rxd_moved_ns = (rxd_next_rise - rxd_first_fall) * 1e9

let outp = v(xdut.outp)
let outn = v(xdut.outn)
let taph = v(xdut.taph)
let tapl = v(xdut.tapl)
let sample = v(xdut.sample)
let decp = v(xdut.decp)
let decn = v(xdut.decn)
wrdata kick.dat outp outn taph tapl sample decp decn
.endc
.end
