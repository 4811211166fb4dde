Aparx clockgen testbench: SAMPLE width, STROBE delay, rail excursions, internal edges and supply current

.param vcm=0.75
.csparam supply={vdd}

* supplies, the clock generator on its own rail
VDD vdd 0 {vdd}
VDDCG vddcg 0 {vdd}

* 20 MHz clock through 200 ohm
VCLK clks 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
RCLK clks clk 200

XCG clk decp decn sample strobe vddcg 0 clockgen
* SAMPLE latch reset at the operating point, which the search could otherwise fail to find
.nodeset v(xcg.sq)=0

* latch load, both polarities at code 8
I1 vdd vbn 2.5u
XB1 vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
I2 vdd vbnc 2.5u
XB2 vbnc vbnc bx 0 sg13_lv_nmos w=1u l=0.5u
XB3 bx bx 0 0 sg13_lv_nmos w=1u l=2u
VINP inp 0 {vcm + 0.01}
VINN inn 0 {vcm - 0.01}
XLP inp inn sample 0 0 0 vdd vbn vbnc hitp decp vdd 0 latch
XLN inn inp sample 0 0 0 vdd vbn vbnc hitn decn vdd 0 latch

* decoder flops on STROBE, wiring is in the cell
XF1 q1 qn1 strobe hitp vdd vdd 0 sg13g2_dfrbp_1
XF2 q2 qn2 strobe hitn vdd vdd 0 sg13g2_dfrbp_1
XF3 q3 qn3 strobe q1 vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save all
tran 0.1n 260n 0 2n

let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply

* rising CLK edge at 210 ns, falling at 235 ns
meas tran t_clk_r when v(clk)=$&mid rise=5
meas tran t_s_r1 when v(sample)=$&mid rise=1 from=205n
meas tran t_s_f1 when v(sample)=$&mid fall=1 from=205n
meas tran t_s_r2 when v(sample)=$&mid rise=2 from=205n
meas tran t_s_f2 when v(sample)=$&mid fall=2 from=205n
meas tran t_st_r1 when v(strobe)=$&mid rise=1 from=205n
meas tran t_st_r2 when v(strobe)=$&mid rise=2 from=205n
meas tran t_s_low1 when v(sample)=$&lo fall=1 from=205n
meas tran t_st_low1 when v(strobe)=$&lo rise=1 from=205n
meas tran idd_avg avg i(vddcg) from=210n to=260n

let sample_width_rise_ns = (t_s_f1 - t_s_r1)*1e9
let sample_width_fall_ns = (t_s_f2 - t_s_r2)*1e9
let sample_delay_ns = (t_s_r1 - t_clk_r)*1e9
let strobe_delay_rise_ns = (t_st_r1 - t_s_f1)*1e9
let strobe_delay_fall_ns = (t_st_r2 - t_s_f2)*1e9
let strobe_start_margin_ns = (t_st_low1 - t_s_low1)*1e9
let idd_clockgen_ua = -idd_avg*1e6
let power_clockgen_uw = idd_clockgen_ua*supply

* rail excursion over every circuit node of the block, whole run
let below_vss_mv = -1e3
let above_vdd_mv = -1e3
foreach node clkb clkt t2 t3 t5 t6 xch1.net1 xch1.net2 xch1.net3 rnor rstb snor setb doneb resetb sq sqb sampleb sampled xsb.net1
  let low = -vecmin(v(xcg.$node))*1e3
  let high = (vecmax(v(xcg.$node)) - supply)*1e3
  if low > below_vss_mv
    let below_vss_mv = low
    set below_node = $node
  end
  if high > above_vdd_mv
    let above_vdd_mv = high
    set above_node = $node
  end
end
foreach node sample strobe
  let low = -vecmin(v($node))*1e3
  let high = (vecmax(v($node)) - supply)*1e3
  if low > below_vss_mv
    let below_vss_mv = low
    set below_node = $node
  end
  if high > above_vdd_mv
    let above_vdd_mv = high
    set above_node = $node
  end
end

* slowest 10-90% edge at an inner gate input, both CLK edges
* A crossing that is not found fails the run, because its name is used again below.
let slowest_edge_ns = 0
foreach node clkb clkt t2 t3 t5 t6 xch1.net1 xch1.net2 xch1.net3 rnor snor doneb resetb sq sqb xsb.net1 sampleb sampled
  meas tran edge_up trig v(xcg.$node) val=$&lo rise=1 td=205n targ v(xcg.$node) val=$&hi rise=1 td=205n
  meas tran edge_down trig v(xcg.$node) val=$&hi fall=1 td=205n targ v(xcg.$node) val=$&lo fall=1 td=205n
  if edge_up*1e9 > slowest_edge_ns
    let slowest_edge_ns = edge_up*1e9
    set slowest_node = $node
  end
  if edge_down*1e9 > slowest_edge_ns
    let slowest_edge_ns = edge_down*1e9
    set slowest_node = $node
  end
end

print sample_width_rise_ns sample_width_fall_ns sample_delay_ns
print strobe_delay_rise_ns strobe_delay_fall_ns strobe_start_margin_ns
print below_vss_mv above_vdd_mv slowest_edge_ns
print idd_clockgen_ua power_clockgen_uw
echo "lowest at $below_node, highest at $above_node, slowest edge at $slowest_node"
.endc

.end
