* Breakpoint comb: step control for the decisions after each CLK edge, bench only
* Four dummy sources put a breakpoint every 0.2 ns from 0.65 to 3.45 ns after each CLK edge
* and one at 0.25 ns (edges every 25 ns from 49.75 ns), on nodes that touch nothing else. The
* clock source's own breakpoints at 0 and 0.5 ns cover the start of the edge. ngspice restarts
* with a short step at every breakpoint, so no step grows past about 0.15 ns while the clock
* inputs switch and the latches, the SAMPLE latch and the decoder decide (until about 2.7 ns
* after the edge at ss_cold and ss_hot). A longer step into such an event let a Newton iterate
* of a latch diverge to kilovolts and NaN, and ngspice, which evaluates the kit's OSDI models at
* the failed iterate, then stopped with "timestep too small" (doc/failures.md, "Stops in the
* solver").
VBP0 bp0 0 PULSE(0 1 50.0n 0.4n 0.2n 0.2n 25n)
VBP1 bp1 0 PULSE(0 1 51.0n 0.2n 0.2n 0.2n 25n)
VBP2 bp2 0 PULSE(0 1 51.8n 0.2n 0.2n 0.2n 25n)
VBP3 bp3 0 PULSE(0 1 52.6n 0.2n 0.2n 0.2n 25n)
RBP0 bp0 0 1k
RBP1 bp1 0 1k
RBP2 bp2 0 1k
RBP3 bp3 0 1k
