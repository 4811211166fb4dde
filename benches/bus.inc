* Bench bus: three-switch transmitter on a lumped line, off-chip coupling to the pads
* Needs ctl_ch, ctl_fs, ctl_rf (0 to 1) and vs_bus, vref_fly from a pattern include, and the
* common-mode node cm from the deck.

* line with both 120 ohm terminations, 60 ohm differential, split around the bus supply
VSUPH bus_h cm {vs_bus/2}
VSUPL cm bus_l {vs_bus/2}
RLINEH bus_h BH 30
RLINEL bus_l BL 30

* flying capacitors
CS1 fly_d BL 1n
CS2 BH fly_s 1n

* switches, 10 ohm when on; the conductance follows the control ramp
BHSS BH fly_d I = v(BH,fly_d) * (1e-9 + 0.1 * v(ctl_ch))
BLSS fly_s BL I = v(fly_s,BL) * (1e-9 + 0.1 * v(ctl_ch))
BFS fly_d fly_s I = v(fly_d,fly_s) * (1e-9 + 0.1 * v(ctl_fs))

* The bare three-switch circuit leaves each capacitor at half the bus after a discharge, which
* would make the charge pulse half as high as the discharge pulse. The node supply therefore
* sets both capacitors to vref_fly before every charge state, so that both pulses peak at 2.2 V.
VREF1 ref_d BL {vref_fly}
BREF1 fly_d ref_d I = v(fly_d,ref_d) * (1e-9 + 0.5 * v(ctl_rf))
VREF2 BH ref_s {vref_fly}
BREF2 fly_s ref_s I = v(fly_s,ref_s) * (1e-9 + 0.5 * v(ctl_rf))

* off-chip coupling capacitors
CCH BH PADH 50p
CCL BL PADL 50p
