Aparx receiver, 8-bit pattern at ratio 14.9, code 8 on both latches
.include $ROOT/cells/divider.spice
.include $ROOT/cells/rx_core.spice
.include $ROOT/cells/aparx_rx.spice
.include $ROOT/benches/patterns/pattern8.inc
.include $ROOT/benches/bus.inc
.include $ROOT/benches/receiver.inc

* ratio 14.9, HYSP 8, HYSN 8
.param d0=0 d1=1 d2=0 d3=1
.param hp0=0 hp1=0 hp2=0 hp3=1
.param hn0=0 hn1=0 hn2=0 hn3=1
VCM cm 0 0

.tran 0.1n {tstop} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bh bl rxd xdut.outp xdut.outn xdut.sample xdut.hitp xdut.hitn xdut.strobe
run
rusage all

* RXD must fall and rise again. A decoder vvp that leaves RXD still draws at most a warning from
* d_cosim, so these measures fail the run instead.
let rxd_low = 0.1 * supply
let rxd_high = 0.9 * supply
meas tran rxd_first_fall when v(rxd)=$&rxd_low fall=1
meas tran rxd_next_rise when v(rxd)=$&rxd_high rise=1 from=$&rxd_first_fall
let rxd_moved_ns = (rxd_next_rise - rxd_first_fall) * 1e9

let vbus = v(bh) - v(bl)
let rxd = v(rxd)
let vlatch = v(xdut.outp) - v(xdut.outn)
let sample = v(xdut.sample)
let hitp = v(xdut.hitp)
let hitn = v(xdut.hitn)
let strobe = v(xdut.strobe)
wrdata rx.dat vbus rxd vlatch sample hitp hitn strobe
.endc
.end
