Aparx receiver, 32-bit pattern at 2 Mbps, ratio 4.9
.include $ROOT/cells/divider.spice
.include $ROOT/cells/rx_core.spice
.include $ROOT/cells/aparx_rx.spice
.include $ROOT/benches/patterns/prbs32.inc
.include $ROOT/benches/bus.inc
.include $ROOT/benches/receiver.inc

* ratio 4.9, HYSP 15, HYSN 8
.param d0=0 d1=0 d2=0 d3=0
.param hp0=1 hp1=1 hp2=1 hp3=1
.param hn0=0 hn1=0 hn2=0 hn3=1
VCM cm 0 0

.tran 0.1n {tstop} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bh bl rxd vdd33 vdd12 ibias vsup33#branch vsup12#branch vibm#branch xdut.hitp xdut.hitn xdut.sample xdut.strobe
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
let vdd33 = v(vdd33)
let i33 = i(vsup33)
let vdd12 = v(vdd12)
let i12 = i(vsup12)
let vib = v(ibias)
let iib = -i(vibm)
let sample = v(xdut.sample)
let hitp = v(xdut.hitp)
let hitn = v(xdut.hitn)
let strobe = v(xdut.strobe)
wrdata rx.dat vbus rxd vdd33 i33 vdd12 i12 vib iib hitp hitn sample strobe
.endc
.end
