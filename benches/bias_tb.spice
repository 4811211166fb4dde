bias_tb: bias and buffer, tap at 0 V through 5 kOhm, 60 fF latch load

* supplies and reference
V33 VDD33 0 {vdd33}
V12 VDD12 0 {vdd}
IBIN 0 IBIAS 5u

XBIAS IBIAS ISFP ISFN VBN VBNC VDD33 VDD12 0 bias
VMP ISFP OUTP 0
VMN ISFN OUTN 0
XBUF INH INL OUTP OUTN 0 buffer

* taps, +-10 mV differential step at 100 ns
VTH TAPH 0 pwl(0 0 100n 0 100.1n 10m)
VTL TAPL 0 pwl(0 0 100n 0 100.1n -10m)
RTH TAPH INH 5k
RTL TAPL INL 5k

* latch load
CLP OUTP 0 60f
CLN OUTN 0 60f

* kickback, 1.2 V step through 20 fF into OUTP at 250 ns
VK KICK 0 pwl(0 0 250n 0 250.1n 1.2)
CK KICK OUTP 20f

* DAC unit cell, drain at 0.8 V
VUD UD 0 0.8
XMC UD VBNC UX 0 sg13_lv_nmos w=1u l=0.5u
XMM UX VBN 0 0 sg13_lv_nmos w=1u l=2u

* latch input pair at the replica common mode, +5 mV then -5 mV for gm
ECM GCM 0 XBIAS.CMREP 0 1
VGP GP GCM pwl(0 2.5m 150n 2.5m 150.1n -2.5m)
VGN GCM GN pwl(0 2.5m 150n 2.5m 150.1n -2.5m)
VDP DP VDD12 0
VDN DN VDD12 0
XLP DP GP TAIL 0 sg13_lv_nmos w=8u l=0.5u ng=4
XLN DN GN TAIL 0 sg13_lv_nmos w=8u l=0.5u ng=4
XLT TAIL VDD12 0 0 sg13_lv_nmos w=4u l=0.13u

.tran 0.05n 400n

.control
set num_threads=1
save v(OUTP) v(OUTN) v(INH) v(INL) v(XBIAS.CMREP) v(XBIAS.DREP) v(XBIAS.PCAS) v(XBIAS.NTURN) v(VBN) v(VBNC) v(UX) v(VDD33) v(VDD12) i(VMP) i(VMN) i(VUD) i(V33) i(V12) i(VDP) i(VDN)
run

* operating point, before the step
meas tran isfp avg i(VMP) from=50n to=90n
meas tran isfn avg i(VMN) from=50n to=90n
meas tran iunit avg i(VUD) from=50n to=90n
meas tran vcmp avg v(OUTP) from=50n to=90n
meas tran vcmn avg v(OUTN) from=50n to=90n
meas tran vbn avg v(VBN) from=50n to=90n
meas tran vbnc avg v(VBNC) from=50n to=90n
meas tran vux avg v(UX) from=50n to=90n
meas tran vdrep avg v(XBIAS.DREP) from=50n to=90n
meas tran vpcas avg v(XBIAS.PCAS) from=50n to=90n
meas tran vnturn avg v(XBIAS.NTURN) from=50n to=90n
meas tran i33 avg i(V33) from=50n to=90n
meas tran i12 avg i(V12) from=50n to=90n
meas tran idp avg i(VDP) from=50n to=90n
meas tran idn avg i(VDN) from=50n to=90n
meas tran idp2 avg i(VDP) from=300n to=340n
meas tran idn2 avg i(VDN) from=300n to=340n
meas tran v33 avg v(VDD33) from=50n to=90n
meas tran v12 avg v(VDD12) from=50n to=90n

let isfp_ua = isfp*1e6
let isfn_ua = isfn*1e6
let i_unit_ua = -iunit*1e6
let vcm_out_v = (vcmp + vcmn)/2
echo "isfp_ua = $&isfp_ua"
echo "isfn_ua = $&isfn_ua"
echo "i_unit_ua = $&i_unit_ua"
echo "vcm_out_v = $&vcm_out_v"
echo "vbn_v = $&vbn"
echo "vbnc_v = $&vbnc"
echo "unit_source_v = $&vux"
echo "replica_drain_v = $&vdrep"
let turn_cascode_vds_v = vpcas - vnturn
echo "turn_cascode_vds_v = $&turn_cascode_vds_v"

* supplies, the latch pair copy taken out of VDD12
let ipair = -(idp + idn)
let i_vdd33_ua = -i33*1e6
let i_vdd12_ua = (-i12 - ipair)*1e6
let replica_ua = i_vdd12_ua - 5*i_unit_ua
let bias_power_uw = v33*(-i33 - isfp - isfn)*1e6 + v12*(-i12 - ipair)*1e6
let buffer_power_uw = v33*(isfp + isfn)*1e6
echo "i_vdd33_ua = $&i_vdd33_ua"
echo "i_vdd12_ua = $&i_vdd12_ua"
echo "replica_ua = $&replica_ua"
echo "bias_power_uw = $&bias_power_uw"
echo "buffer_power_uw = $&buffer_power_uw"

* latch pair gm at the replica common mode, free of the pair's own offset
let gm_pair = ((idn - idp) - (idn2 - idp2))/10m
let latch_side_ua = ipair/2*1e6
let latch_gm_over_i = gm_pair/(ipair/2)
let unit_step_mv = -iunit/gm_pair*1e3
echo "latch_side_ua = $&latch_side_ua"
echo "latch_gm_over_i = $&latch_gm_over_i"
echo "unit_step_mv = $&unit_step_mv"

* gain
let vd = v(OUTP) - v(OUTN)
let vi = v(INH) - v(INL)
meas tran d0 avg vd from=80n to=99n
meas tran d1 avg vd from=230n to=249n
meas tran i0 avg vi from=80n to=99n
meas tran i1 avg vi from=230n to=249n
let gain = (d1 - d0)/(i1 - i0)
let buffer_offset_mv = d0*1e3
echo "gain = $&gain"
echo "buffer_offset_mv = $&buffer_offset_mv"

* step, 10 to 90 %
let lo = d0 + 0.1*(d1 - d0)
let hi = d0 + 0.9*(d1 - d0)
let t10 = -1
let t90 = -1
meas tran t10 when vd=$&lo rise=1 from=100n
meas tran t90 when vd=$&hi rise=1 from=100n
if (t10 < 0) or (t90 < t10)
  echo "step measure failed"
  quit 1
end
let rise_ns = (t90 - t10)*1e9
let bandwidth_mhz = 0.35/(t90 - t10)*1e-6
echo "rise_ns = $&rise_ns"
echo "bandwidth_mhz = $&bandwidth_mhz"

* kick, back within 1 mV
meas tran k0 avg v(OUTP) from=240n to=249n
meas tran kpk max v(OUTP) from=250n to=260n
let kick_peak_mv = (kpk - k0)*1e3
echo "kick_peak_mv = $&kick_peak_mv"
let kthr = k0 + 1m
let tk = -1
meas tran tk when v(OUTP)=$&kthr fall=last from=250n to=400n
if (tk < 250n)
  echo "kick measure failed"
  quit 1
end
let kick_settle_ns = (tk - 250n)*1e9
echo "kick_settle_ns = $&kick_settle_ns"
.endc

.end
