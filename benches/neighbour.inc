* Shared part of the neighbour decks: supplies, bias, clock generator, code {code} on every
* latch present, and a slow ramp around the expected threshold of that code, from
* 5.3 mV x code - 15 mV to 40 mV above, positive from 0.2 to 2.6 us and negative from 2.7 to
* 5.1 us (0.42 mV a decision).
VSUP33 vdd33 0 {vdd33}
VSUP12 vdd12 0 {vdd}
IREF 0 ibias 5u
* keeper reset for the first 20 ns
VRST rst_src 0 PWL(0 0 20n 0 20.2n {vdd})
RRST rst_src rst_n 1k
.include $ROOT/benches/clock.inc

.param low = {5.3m * code - 15m}
.param high = {5.3m * code + 25m}
VRAMP ramp 0 PWL(0 {low} 0.2u {low} 2.6u {high} 2.65u {-low} 2.7u {-low} 5.1u {-high})
BTAPH taph_src 0 V = v(ramp) / 2
BTAPL tapl_src 0 V = -v(ramp) / 2
RTAPH taph_src taph 4.1k
RTAPL tapl_src tapl 4.1k
CTAPH taph 0 15f
CTAPL tapl 0 15f

VHYS0 hys0 0 {vdd * (code - 2 * floor(code / 2))}
VHYS1 hys1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VHYS2 hys2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VHYS3 hys3 0 {vdd * floor(code / 8)}

XBIAS ibias outp outn vbn vbnc vdd33 vdd12 0 bias
XCLK clk decp decn sample strobe vdd12 0 clockgen
.nodeset v(xclk.qb)={vdd}
CSTROBE strobe 0 20f
CHITP hitp 0 12f
CHITN hitn 0 12f
