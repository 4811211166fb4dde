* Bench clock: 20 MHz, rising edges centred on 50 ns, 100 ns, ...
* The source reaches CLK through two kit buffers on a supply of their own, so CLK has the edges
* of a real driver and the buffers stay out of the power figure.
* The 0.5 ns source ramps are drawn with corners at 40, 50 and 60% of the swing. ngspice takes a
* time point at each corner, so no step carries the first buffer through its switching point
* in one go. A plain PULSE let a 0.2 ns step do that, its Newton iterate diverged, and the run
* stopped with "timestep too small" (doc/failures.md).
* CLK is low at the operating point: a clock input at mid-rail left the operating point of the
* clock generator undecided.
VCKS vddck 0 {vdd}
VCLK clk_src 0 PWL(0 0 49.75n 0 49.95n {0.4*vdd} 50n {0.5*vdd} 50.05n {0.6*vdd} 50.25n {vdd}
+ 74.75n {vdd} 74.95n {0.6*vdd} 75n {0.5*vdd} 75.05n {0.4*vdd} 75.25n 0 99.75n 0) r=49.75n
RCLK clk_src clk_in 100
XCKB1 clk_mid clk_in vddck 0 sg13g2_buf_1
XCKB2 clk clk_mid vddck 0 sg13g2_buf_2
