* Bench clock: 20 MHz, rising edges centred on 50 ns, 100 ns, ...
* The source reaches CLK through two kit buffers on a supply of their own, so CLK has the edges
* of a real driver and the buffers stay out of the power figure. A source edge straight on the
* clock input let one time step span the whole edge, and the solver stopped there.
* CLK is low at the operating point: a clock input at mid-rail left the operating point of the
* clock generator undecided.
VCKS vddck 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 49.75n 0.5n 0.5n 24.5n 50n)
RCLK clk_src clk_in 100
XCKB1 clk_mid clk_in vddck 0 sg13g2_buf_1
XCKB2 clk clk_mid vddck 0 sg13g2_buf_2
