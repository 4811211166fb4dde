Aparx positive latch: threshold shift for a 10 mV gate offset on one device at a time
* The positive latch, the buffer and the bias come as copies with a source in series with the
* gates of the devices below (make sensitivity writes them to build/sensitivity).
.include $ROOT/build/sensitivity/latch_offset.spice
.include $ROOT/build/sensitivity/buffer_offset.spice
.include $ROOT/build/sensitivity/bias_offset.spice
.param os_xm1=0 os_xm3=0 os_xm5=0 os_xp1=0 os_xp3=0 os_xpe=0 os_xmt=0 os_xmd1=0 os_xu3=0
+ os_xc3=0 os_xuh=0 os_xsnp=0 os_xmp1=0 os_xmri=0 os_xmrt=0 os_xmpd=0 os_xmpu1=0 os_xmum1=0

VSUP33 vdd33 0 {vdd33}
VSUP12 vdd12 0 {vdd}
IREF 0 ibias 5u
* keeper reset for the first 20 ns
VRST rst_src 0 PWL(0 0 20n 0 20.2n {vdd})
RRST rst_src rst_n 1k
.include $ROOT/benches/clock.inc

* slow differential ramp around the code-8 threshold, 20 to 80 mV over 2.4 us
* (0.625 mV a decision), through the tap resistance at ratio 14.9
VRAMP ramp 0 PWL(0 0.02 0.2u 0.02 2.6u 0.08)
BTAPH taph_src 0 V = v(ramp) / 2
BTAPL tapl_src 0 V = -v(ramp) / 2
RTAPH taph_src taph 4.1k
RTAPL tapl_src tapl 4.1k
CTAPH taph 0 15f
CTAPL tapl 0 15f

* rx_core with the positive latch and the buffer as offset copies, code 8 on both latches
VHYS3 hys3 0 {vdd}
XBUF taph tapl outp outn 0 buffer_offset
XLP outp outn sample 0 0 0 hys3 vbn vbnc rst_n hitp decp vdd12 0 latch_offset
XLN outn outp sample 0 0 0 hys3 vbn vbnc rst_n hitn decn vdd12 0 latch
CWOUTP outp 0 8f
CWOUTN outn 0 8f
CWSAMPLE sample 0 10f

XBIAS ibias outp outn vbn vbnc vdd33 vdd12 0 bias_offset
XCLK clk decp decn sample strobe vdd12 0 clockgen
.nodeset v(xclk.qb)={vdd}
CSTROBE strobe 0 20f
CHITP hitp 0 12f
CHITN hitn 0 12f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save taph tapl outp outn sample hitp

* one device of each matched pair, then the devices shared by both latches
set labels = ( nominal pair regen_n regen_p reset_out reset_int equalize tail dummy dac_unit3 dac_cascode3 dac_half sense_n follower rep_input rep_tail rep_diode rep_mirror ref_unit )
set params = ( none os_xm1 os_xm3 os_xm5 os_xp1 os_xp3 os_xpe os_xmt os_xmd1 os_xu3 os_xc3 os_xuh os_xsnp os_xmp1 os_xmri os_xmrt os_xmpd os_xmpu1 os_xmum1 )

let index = 1
foreach label $labels
  set param = $params[$&index]
  if index > 1
    alterparam $param = 0.01
    reset
  end
  tran 0.1n 2.6u 0 2n
  let vin = v(taph) - v(tapl)
  let vout = v(outp) - v(outn)
  let sample = v(sample)
  let hitp = v(hitp)
  wrdata sens_$label vin vout sample hitp
  if index > 1
    alterparam $param = 0
    reset
  end
  destroy all
  let index = index + 1
end
.endc
.end
