Aparx decoder, STROBE to RXD delay into the RXD pin load

VDD vdd12 0 {vdd}
.csparam supply={vdd}
VDRV vdddrv 0 {vdd}

* STROBE through the clock generator's own output stage, rising edges at 60 ns + k * 25 ns
* 0.5 ns source edges through 100 ohm, as the bench clock
VSTR strobe_src 0 PULSE(0 {vdd} 59.75n 0.5n 0.5n 12n 25n)
RSTR strobe_src strobe_in 100
XSB1 strobe_mid strobe_in vdddrv 0 sg13g2_inv_1
XSB2 strobe strobe_mid vdddrv 0 sg13g2_inv_2
* wire loads of STROBE in the clock generator and the top level
CWSTROBE strobe 0 20f

* latch outputs, changed 10 ns ahead of a strobe
* HITN alone before the strobes at 135 and 185 ns, HITP alone before 160 and 210 ns, both
* before 235 ns
VHP hitp_src 0 PWL(0 0 150n 0 150.5n {vdd} 175n {vdd} 175.5n 0 200n 0 200.5n {vdd} 225n {vdd} 250n {vdd} 250.5n 0)
VHN hitn_src 0 PWL(0 0 125n 0 125.5n {vdd} 150n {vdd} 150.5n 0 175n 0 175.5n {vdd} 200n {vdd} 200.5n 0 225n 0 225.5n {vdd} 250n {vdd} 250.5n 0)
RHP hitp_src hitp_in 100
RHN hitn_src hitn_in 100
XHP hitp hitp_in vdddrv 0 sg13g2_buf_1
XHN hitn hitn_in vdddrv 0 sg13g2_buf_1
CWHITP hitp 0 10f
CWHITN hitn 0 10f

* reset released at 50 ns, so the decoder follows the latches from the strobe at 110 ns
VRST rst_src 0 PWL(0 0 50n 0 50.2n {vdd})
RRST rst_src rst_n 1k

* decoder RTL for a d_cosim decoder cell
.include $ROOT/benches/decoder_rtl.inc

XDUT hitp hitn strobe rst_n rxd vdd12 0 decoder
CRXD rxd 0 50f

* The kit-cell decoder's delay reads 27 ps more with a 0.5 ns step limit than with 10 ps, and
* 2 ps gives the same figures as 10 ps.
.tran 5p 270n 0 10p

.control
set num_threads=1
save strobe rxd
run
let mid = 0.5 * supply

* RXD cleared at the strobes of 135 and 185 ns, set at those of 160 and 210 ns
meas tran strobe_clear1 when v(strobe)=$&mid rise=1 from=130n
meas tran rxd_clear1 when v(rxd)=$&mid fall=1 from=130n
meas tran strobe_set1 when v(strobe)=$&mid rise=1 from=155n
meas tran rxd_set1 when v(rxd)=$&mid rise=1 from=155n
meas tran strobe_clear2 when v(strobe)=$&mid rise=1 from=180n
meas tran rxd_clear2 when v(rxd)=$&mid fall=1 from=180n
meas tran strobe_set2 when v(strobe)=$&mid rise=1 from=205n
meas tran rxd_set2 when v(rxd)=$&mid rise=1 from=205n
let rxd_fall_delay_ps = (rxd_clear1 - strobe_clear1 + rxd_clear2 - strobe_clear2) / 2 * 1e12
let rxd_rise_delay_ps = (rxd_set1 - strobe_set1 + rxd_set2 - strobe_set2) / 2 * 1e12

* RXD edges, 10 to 90%
let edge_low = 0.1 * supply
let edge_high = 0.9 * supply
meas tran rxd_fall_time trig v(rxd) val=$&edge_high fall=1 td=130n targ v(rxd) val=$&edge_low fall=1 td=130n
meas tran rxd_rise_time trig v(rxd) val=$&edge_low rise=1 td=155n targ v(rxd) val=$&edge_high rise=1 td=155n
let rxd_fall_time_ps = rxd_fall_time * 1e12
let rxd_rise_time_ps = rxd_rise_time * 1e12

* both latches hit before 235 ns: RXD holds its high level
meas tran rxd_min_after_both min v(rxd) from=236n to=270n
let rxd_hold_v = rxd_min_after_both
print rxd_fall_delay_ps rxd_rise_delay_ps rxd_fall_time_ps rxd_rise_time_ps rxd_hold_v
.endc
.end
