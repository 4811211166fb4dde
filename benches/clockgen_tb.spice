Aparx clockgen testbench: SAMPLE width, STROBE delay and supply current with the receiver load

.param vcm=0.75
.option method=gear reltol=1e-4

* supplies, the clock generator on its own rail
VDD vdd 0 {vdd}
VDDCG vddcg 0 {vdd}

* 20 MHz clock through 200 ohm
VCLK clks 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
RCLK clks clk 200

XCG clk sample strobe vddcg 0 clockgen

* latch load, both polarities at code 8
I1 vdd vbn 2.5u
XB1 vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
I2 vdd vbnc 2.5u
XB2 vbnc vbnc bx 0 sg13_lv_nmos w=1u l=0.5u
XB3 bx bx 0 0 sg13_lv_nmos w=1u l=2u
VINP inp 0 {vcm + 0.01}
VINN inn 0 {vcm - 0.01}
XLP inp inn sample 0 0 0 vdd vbn vbnc hitp vdd 0 latch
XLN inn inp sample 0 0 0 vdd vbn vbnc hitn vdd 0 latch

* decoder flops on STROBE
XF1 q1 qn1 strobe hitp vdd vdd 0 sg13g2_dfrbp_1
XF2 q2 qn2 strobe hitn vdd vdd 0 sg13g2_dfrbp_1
XF3 q3 qn3 strobe q1 vdd vdd 0 sg13g2_dfrbp_1
CSTROBE strobe 0 5f

.control
set num_threads=1
save v(clk) v(sample) v(strobe) v(vddcg) i(vddcg)
tran 0.2n 260n 0 0.5n

let vh = v(vddcg)/2
let c = v(clk) - vh
let s = v(sample) - vh
let st = v(strobe) - vh

* rising CLK edge at 210 ns, falling at 235 ns
meas tran t_clk_r when c=0 rise=5
meas tran t_s_r1 when s=0 rise=1 from=205n
meas tran t_s_f1 when s=0 fall=1 from=205n
meas tran t_s_r2 when s=0 rise=2 from=205n
meas tran t_s_f2 when s=0 fall=2 from=205n
meas tran t_st_r when st=0 rise=1 from=205n
meas tran idd_avg avg i(vddcg) from=210n to=260n

let sample_width_rise_ns = (t_s_f1 - t_s_r1)*1e9
let sample_width_fall_ns = (t_s_f2 - t_s_r2)*1e9
let sample_delay_ns = (t_s_r1 - t_clk_r)*1e9
let strobe_delay_ns = (t_st_r - t_s_f1)*1e9
let idd_clockgen_ua = -idd_avg*1e6
let power_clockgen_uw = idd_clockgen_ua*v(vddcg)[0]
print sample_width_rise_ns sample_width_fall_ns sample_delay_ns strobe_delay_ns
print idd_clockgen_ua power_clockgen_uw
.endc

.end
