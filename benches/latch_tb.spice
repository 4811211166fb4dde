Aparx latch testbench: thresholds at code 8, step per code and decision delay

.param vcm=0.75

VDD vdd 0 {vdd}
* keeper reset for the first 20 ns
VRST rst_src 0 PWL(0 0 20n 0 20.2n {vdd})
RRST rst_src rst_n 1k

* 20 MHz clock through 200 ohm, two clock generators so that each carries two latches
VCLK clks 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
RCLK clks clk 200
XCG clk decp decn sample strobe vdd 0 clockgen
XCG2 clk dec0 dec15 sample2 strobe2 vdd 0 clockgen
* state bits Q at 0 (QB high) at the operating point, which the search could otherwise fail to find
.nodeset v(xcg.qb)={vdd} v(xcg2.qb)={vdd}

* DAC reference, one reference unit of the bias block at tt into each diode
I1 vdd vbn 6.5u
XB1 vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
I2 vdd vbnc 6.5u
XB2 vbnc vbnc bx 0 sg13_lv_nmos w=1u l=0.5u
XB3 bx bx 0 0 sg13_lv_nmos w=1u l=2u
* decoupling as in the bias block, against the DAC cascodes' kickback
CDECN vbn 0 0.6p
CDECC vbnc 0 0.6p

* differential ramps at 21 mV/us from -5 mV, so one decision every 0.53 mV
* Code 0 sits within a millivolt of zero, so the ramps start below it.
* The negative latch gets its own pair of bus nodes, which ramp from +5 to -100 mV while the
* positive latches see -5 to +100 mV, so that one 5 us run covers both polarities.
VCM cm 0 {vcm}
VD vd 0 pwl(0 -5m 0.2u -5m 5.2u 0.1)
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5
EPB inpb cm vd 0 -0.5
ENB innb cm vd 0 0.5

* receiver pair at code 8, the negative latch with crossed inputs
XLP inp inn sample 0 0 0 vdd vbn vbnc rst_n hitp decp vdd 0 latch
XLN innb inpb sample 0 0 0 vdd vbn vbnc rst_n hitn decn vdd 0 latch

* positive latch at code 0 and code 15 for the step
XL0 inp inn sample2 0 0 0 0 vbn vbnc rst_n hit0 dec0 vdd 0 latch
XL15 inp inn sample2 vdd vdd vdd vdd vbn vbnc rst_n hit15 dec15 vdd 0 latch

* HIT loads, a flop D input and 10 fF of wiring each
XFP qp qnp strobe hitp vdd vdd 0 sg13g2_dfrbp_1
XFN qn qnn strobe hitn vdd vdd 0 sg13g2_dfrbp_1
XF0 q0 qn0 strobe2 hit0 vdd vdd 0 sg13g2_dfrbp_1
XF15 q15 qn15 strobe2 hit15 vdd vdd 0 sg13g2_dfrbp_1
CHP hitp 0 10f
CHN hitn 0 10f
CH0 hit0 0 10f
CH15 hit15 0 10f

.control
set num_threads=1
save v(vd) v(vdd) v(sample) v(hitp) v(hitn) v(hit0) v(hit15) v(xlp.op)
* trtol=1 avoids "timestep too small" at the ends of SAMPLE pulses.
tran 1n 5.3u 0 2n

let hp = v(hitp)/v(vdd)
let hn = v(hitn)/v(vdd)
let h0 = v(hit0)/v(vdd)
let h15 = v(hit15)/v(vdd)
let sn = v(sample)/v(vdd)

* A measure that finds nothing keeps an old value, so each one starts from a value that fails.
let vtp = 1
let vtn = 1
let vt0 = 1
let vt15 = 1
let t_hit = 0
meas tran vtp find v(vd) when hp=0.5 rise=1 from=0.1u to=5.2u
meas tran vtn find v(vd) when hn=0.5 rise=1 from=0.1u to=5.2u
meas tran vt0 find v(vd) when h0=0.5 rise=1 from=0.1u to=5.2u
meas tran vt15 find v(vd) when h15=0.5 rise=1 from=0.1u to=5.2u
meas tran t_hit when hp=0.5 rise=1 from=0.1u to=5.2u
let t_from = t_hit - 10n
meas tran t_sample when sn=0.5 rise=1 from=$&t_from

* decision six evaluations after the first hit, 3 mV past threshold
let opn = v(xlp.op)/v(vdd)
let t_op = 0
let t_sample6 = 0
let t_from = t_sample + 6*25n - 2n
meas tran t_sample6 when sn=0.5 rise=1 from=$&t_from
meas tran t_op when opn=0.5 fall=1 from=$&t_sample6

let vth_pos_mv = vtp*1000
let vth_neg_mv = vtn*1000
let vth_code0_mv = vt0*1000
let vth_code15_mv = vt15*1000
let step_mv = (vt15 - vt0)*1000/15
let hit_delay_ns = (t_hit - t_sample)*1e9
let decision_3mv_ns = (t_op - t_sample6)*1e9
print vth_pos_mv vth_neg_mv vth_code0_mv vth_code15_mv step_mv hit_delay_ns decision_3mv_ns
.endc

.end
