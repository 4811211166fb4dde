Aparx clockgen testbench: SAMPLE width, STROBE delay, capture race, rail excursions, internal edges and supply current

.param vcm=0.75
.csparam supply={vdd}

* supplies, the clock generator on its own rail
VDD vdd 0 {vdd}
VDDCG vddcg 0 {vdd}
* keeper reset for the first 20 ns
VRST rst_src 0 PWL(0 0 20n 0 20.2n {vdd})
RRST rst_src rst_n 1k
.include $ROOT/benches/clock.inc

XCG clk decp decn sample strobe vddcg 0 clockgen
* state bit Q at 0 (QB high) at the operating point, which the search could otherwise fail to find
.nodeset v(xcg.qb)={vdd}

* latch load, both polarities at code 8
I1 vdd vbn 6.5u
XB1 vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
I2 vdd vbnc 6.5u
XB2 vbnc vbnc bx 0 sg13_lv_nmos w=1u l=0.5u
XB3 bx bx 0 0 sg13_lv_nmos w=1u l=2u
VINP inp 0 {vcm + 0.01}
VINN inn 0 {vcm - 0.01}
XLP inp inn sample 0 0 0 vdd vbn vbnc rst_n hitp decp vdd 0 latch
XLN inn inp sample 0 0 0 vdd vbn vbnc rst_n hitn decn vdd 0 latch

* decoder flops on STROBE, wiring is in the cell
XF1 q1 qn1 strobe hitp vdd vdd 0 sg13g2_dfrbp_1
XF2 q2 qn2 strobe hitn vdd vdd 0 sg13g2_dfrbp_1
XF3 q3 qn3 strobe q1 vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save all
tran 0.1n 250n 0 20p

let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply

* rising CLK edge at 200 ns, falling at 225 ns
meas tran t_clk_r when v(clk)=$&mid rise=4
meas tran t_s_r1 when v(sample)=$&mid rise=1 from=195n
meas tran t_s_f1 when v(sample)=$&mid fall=1 from=195n
meas tran t_s_r2 when v(sample)=$&mid rise=2 from=195n
meas tran t_s_f2 when v(sample)=$&mid fall=2 from=195n
meas tran t_st_r1 when v(strobe)=$&mid rise=1 from=195n
meas tran t_st_r2 when v(strobe)=$&mid rise=2 from=195n
meas tran t_s_low1 when v(sample)=$&lo fall=1 from=195n
meas tran t_st_low1 when v(strobe)=$&lo rise=1 from=195n
meas tran idd_avg avg i(vddcg) from=200n to=250n
meas tran sample_rise trig v(sample) val=$&lo rise=1 td=195n targ v(sample) val=$&hi rise=1 td=195n
meas tran sample_fall trig v(sample) val=$&hi fall=1 td=195n targ v(sample) val=$&lo fall=1 td=195n

* capture race: the hold copy QF of the state bit must have its new value before DONE falls
meas tran t_qf1 when v(xcg.qf)=$&mid cross=1 td=195n
meas tran t_qf2 when v(xcg.qf)=$&mid cross=2 td=195n
meas tran t_done_f1 when v(xcg.done)=$&mid fall=1 td=195n
meas tran t_done_f2 when v(xcg.done)=$&mid fall=2 td=195n

let sample_width_rise_ns = (t_s_f1 - t_s_r1)*1e9
let sample_width_fall_ns = (t_s_f2 - t_s_r2)*1e9
let sample_delay_ns = (t_s_r1 - t_clk_r)*1e9
let sample_rise_ns = sample_rise*1e9
let sample_fall_ns = sample_fall*1e9
let strobe_delay_rise_ns = (t_st_r1 - t_s_f1)*1e9
let strobe_delay_fall_ns = (t_st_r2 - t_s_f2)*1e9
let strobe_start_margin_ns = (t_st_low1 - t_s_low1)*1e9
let capture_margin_rise_ns = (t_done_f1 - t_qf1)*1e9
let capture_margin_fall_ns = (t_done_f2 - t_qf2)*1e9
let idd_clockgen_ua = -idd_avg*1e6
let power_clockgen_uw = idd_clockgen_ua*supply

* rail excursion over every circuit node of the block, whole run
let below_vss_mv = -1e3
let above_vdd_mv = -1e3
foreach node clkb decpb doneb done q qb qf qt sampleb strobeb strobed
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

* slowest 10-90% edge of every inner node and of SAMPLE, both CLK edges
* Each edge runs from the last sample below 10% before its first 50% crossing to the first sample
* above 90% after it (and the same falling), so the charge that a pass gate's output shares with
* its input node, which bumps that node without switching it, is not read as an edge.
* A crossing that is not found fails the run, because its name is used again below.
let slowest_edge_ns = 0
foreach node xcg.clkb xcg.decpb xcg.doneb xcg.done xcg.q xcg.qb xcg.qf xcg.qt xcg.sampleb xcg.strobeb xcg.strobed sample
  let wave = v($node)
  let window = time ge 195n
  meas tran up_mid when v($node)=$&mid rise=1 td=195n
  let before = window * (time le up_mid) * (wave lt lo)
  let after = (time ge up_mid) * (wave gt hi)
  let edge_up = vecmin(time * after + (1 - after)) - vecmax(time * before)
  meas tran down_mid when v($node)=$&mid fall=1 td=195n
  let before = window * (time le down_mid) * (wave gt hi)
  let after = (time ge down_mid) * (wave lt lo)
  let edge_down = vecmin(time * after + (1 - after)) - vecmax(time * before)
  if edge_up*1e9 > slowest_edge_ns
    let slowest_edge_ns = edge_up*1e9
    set slowest_node = $node
  end
  if edge_down*1e9 > slowest_edge_ns
    let slowest_edge_ns = edge_down*1e9
    set slowest_node = $node
  end
end

print sample_width_rise_ns sample_width_fall_ns sample_delay_ns sample_rise_ns sample_fall_ns
print strobe_delay_rise_ns strobe_delay_fall_ns strobe_start_margin_ns
print capture_margin_rise_ns capture_margin_fall_ns
print below_vss_mv above_vdd_mv slowest_edge_ns
print idd_clockgen_ua power_clockgen_uw
echo "lowest at $below_node, highest at $above_node, slowest edge at $slowest_node"
.endc

.end
