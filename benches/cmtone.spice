Aparx receiver, pulses of both polarities on a 2 Vpp 1 MHz common-mode tone at ratio 9.9
.include $ROOT/cells/divider.spice
.include $ROOT/cells/rx_core.spice
.include $ROOT/cells/aparx_rx.spice
.include $ROOT/benches/patterns/cmtone.inc
.include $ROOT/benches/bus.inc
.include $ROOT/benches/receiver.inc

* ratio 9.9, HYSP 10, HYSN 8
.param d0=1 d1=0 d2=1 d3=0
.param hp0=0 hp1=1 hp2=0 hp3=1
.param hn0=0 hn1=0 hn2=0 hn3=1

* The tone period is two bits and its peak is on the first bit edge, so the first five bits put
* pulses of both polarities on both peaks. The half-bit pause then moves every later edge onto a
* zero crossing, and the same five bits put both polarities on both slopes.
VCM cm 0 SIN(0 1 1MEG 0 0 {90 - 360 * 1e6 * tfirst})

.tran 0.1n {tstop} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bh bl rxd xdut.hitp xdut.hitn xdut.sample xdut.strobe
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
let sample = v(xdut.sample)
let hitp = v(xdut.hitp)
let hitn = v(xdut.hitn)
let strobe = v(xdut.strobe)
wrdata rx.dat vbus rxd hitp hitn sample strobe
.endc
.end
