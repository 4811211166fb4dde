Aparx divider: ratio per code, string resistance and tap settling

.include cells/divider.spice

* supplies
VDD33 VDD33 0 {vdd33}
VDD12 VDD12 0 {vdd}

* bus through the coupling capacitors
* One 1 V differential step per 5 us window, up in even windows and down in odd ones.
VBH BH 0 PWL(0 0 2.5u 0 2.50002u 0.5 7.5u 0.5 7.50002u 0 12.5u 0 12.50002u 0.5 17.5u 0.5 17.50002u 0)
VBL BL 0 PWL(0 0 2.5u 0 2.50002u -0.5 7.5u -0.5 7.50002u 0 12.5u 0 12.50002u -0.5 17.5u -0.5 17.50002u 0)
CCH BH PADH 50p
CCL BL PADL 50p

* codes 0, 5, 10, 15 in the four windows
VDIV0 S0 0 PWL(0 0 5u 0 5.01u {vdd} 10u {vdd} 10.01u 0 15u 0 15.01u {vdd})
VDIV1 S1 0 PWL(0 0 10u 0 10.01u {vdd})
VDIV2 S2 0 PWL(0 0 5u 0 5.01u {vdd} 10u {vdd} 10.01u 0 15u 0 15.01u {vdd})
VDIV3 S3 0 PWL(0 0 10u 0 10.01u {vdd})
RDIV0 S0 DIV0 1k
RDIV1 S1 DIV1 1k
RDIV2 S2 DIV2 1k
RDIV3 S3 DIV3 1k

XDUT PADH PADL TAPH TAPL DIV0 DIV1 DIV2 DIV3 VDD33 VDD12 0 divider

* buffer gates with their wiring
CGH TAPH 0 40f
CGL TAPL 0 40f

.save v(PADH) v(PADL) v(TAPH) v(TAPL) v(xdut.rail) i(VDD33) i(VDD12)

.control
set num_threads=1
tran 0.2n 20u

let pad = v(PADH) - v(PADL)
let tap = v(TAPH) - v(TAPL)

* ratio per window, from the change across the step
foreach window 0 1 2 3
  let t_step = 2.5e-6 + $window * 5e-6
  let t_before = t_step - 10e-9
  let t_after = t_step + 200e-9
  let t_window = t_step + 100e-9
  meas tran pad_before find pad at=$&t_before
  meas tran pad_after find pad at=$&t_after
  meas tran tap_before find tap at=$&t_before
  meas tran tap_after find tap at=$&t_after
  let ratio_w{$window} = (pad_after - pad_before) / (tap_after - tap_before)
  let error_w{$window} = ((pad - pad_before) - ratio_w{$window} * (tap - tap_before)) / (pad_after - pad_before)
  meas tran settle_w{$window} when error_w{$window}=0.01 fall=last from=$&t_step to=$&t_window
  meas tran lag_w{$window} when error_w{$window}=0.368 fall=last from=$&t_step to=$&t_window
  unlet pad_before pad_after tap_before tap_after
end

let ratio_div0 = ratio_w0
let ratio_div5 = ratio_w1
let ratio_div10 = ratio_w2
let ratio_div15 = ratio_w3
print ratio_div0 ratio_div5 ratio_div10 ratio_div15
let rel_w0 = ratio_w0 / 4.9
let rel_w1 = ratio_w1 / 9.9
let rel_w2 = ratio_w2 / 14.9
let rel_w3 = ratio_w3 / 19.9
compose rel values $&rel_w0 $&rel_w1 $&rel_w2 $&rel_w3
let ratio_error_pct = 100 * vecmax(abs(rel - 1))
print ratio_error_pct

* string resistance from the pad decay through the coupling capacitor
meas tran decay_a find pad at=2.7e-6
meas tran decay_b find pad at=4.7e-6
let tau = 2e-6 / ln(decay_a / decay_b)
let string_kohm = tau / 50e-12 / 1e3
let hp_corner_khz = 1 / (2 * pi * tau) / 1e3
print string_kohm hp_corner_khz

* tap settling after the step, to 1% and to 63%
let settle_div0_ns = 1e9 * (settle_w0 - 2.5e-6)
let settle_div15_ns = 1e9 * (settle_w3 - 17.5e-6)
let t63_div0_ns = 1e9 * (lag_w0 - 2.5e-6)
let t63_div15_ns = 1e9 * (lag_w3 - 17.5e-6)
print settle_div0_ns settle_div15_ns t63_div0_ns t63_div15_ns

* gate rail and static supply current at code 15
meas tran rail_v find v(xdut.rail) at=19.9e-6
meas tran i33 avg i(VDD33) from=19e-6 to=19.9e-6
meas tran i12 avg i(VDD12) from=19e-6 to=19.9e-6
let idd33_ua = -1e6 * i33
let idd12_na = -1e9 * i12
print rail_v idd33_ua idd12_na
.endc
.end
