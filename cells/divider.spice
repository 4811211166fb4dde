* Aparx divider: both wires, tap select shifters and the gate rail

.subckt divider PADH PADL TAPH TAPL DIV0 DIV1 DIV2 DIV3 VDD33 VDD12 VSS

* gate rail one hv PMOS threshold below VDD33
* The bleed gate sits on VDD12, so the fast corner pulls the most current and drops the rail
* furthest, which is where the switch Vgs limit bites.
* 0.5u/2u: drop 1.0 to 1.2 V at 0.35 to 1.5 uA
XMD VDD33 RAIL RAIL VDD33 sg13_hv_pmos w=0.5u l=2u
* 0.5u/10u: bleed 0.35 uA at ss_cold, 1.5 uA at ff_cold
XMB RAIL VDD12 VSS VSS sg13_hv_nmos w=0.5u l=10u

* shifters
XL0 DIV0 D0 D0B RAIL VDD12 VSS level_shifter
XL1 DIV1 D1 D1B RAIL VDD12 VSS level_shifter
XL2 DIV2 D2 D2B RAIL VDD12 VSS level_shifter
XL3 DIV3 D3 D3B RAIL VDD12 VSS level_shifter

* wires
XSH PADH TAPH D0 D0B D1 D1B D2 D2B D3 D3B VSS divider_side
XSL PADL TAPL D0 D0B D1 D1B D2 D2B D3 D3B VSS divider_side

* wire load estimate
CWRAIL RAIL VSS 20f
CWD0 D0 VSS 20f
CWD0B D0B VSS 20f
CWD1 D1 VSS 20f
CWD1B D1B VSS 20f
CWD2 D2 VSS 20f
CWD2B D2B VSS 20f
CWD3 D3 VSS 20f
CWD3B D3B VSS 20f

.ends divider
