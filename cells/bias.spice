* bias: buffer current sources and the DAC unit reference

.subckt bias IBIAS ISFP ISFN VBN VBNC VDD33 VDD12 VSS

* reference input
* hv cascode diode: matches the turn-around cascode, so both lv mirror drains sit alike
XMNC0 IBIAS IBIAS NREFC VSS sg13_hv_nmos w=8u l=1u ng=8
* 8u/2u: moderate inversion at 5 uA, long for ro
XMN0 NREFC NREFC VSS VSS sg13_lv_nmos w=8u l=2u ng=8

* turn-around leg, 3/8 of IBIAS
* 3 of the 8 input fingers
XMN1 NTURN NREFC VSS VSS sg13_lv_nmos w=3u l=2u ng=3
* The cascode drain hangs on the VDD33 stack, so it must be hv.
XMNC1 PCAS IBIAS NTURN VSS sg13_hv_nmos w=3u l=1u ng=3

* PMOS cascode mirror on VDD33, 1.875 uA per unit
* 2u/4u unit: strong inversion, so the two buffer sources match to 0.4 % sigma
XMP0 PMIR PMIR VDD33 VDD33 sg13_hv_pmos w=2u l=4u ng=1
* The cascodes sit in their own wells. Without the body effect the stack is 0.5 V shorter,
* which leaves the turn-around cascode 0.58 V at ss_cold instead of 0.09 V.
XMPC0 PCAS PCAS PMIR PMIR sg13_hv_pmos w=8u l=0.5u ng=2

* buffer sources, 8 units each, cascodes short for headroom
XMP1 SP1 PMIR VDD33 VDD33 sg13_hv_pmos w=16u l=4u ng=8
XMPC1 ISFP PCAS SP1 SP1 sg13_hv_pmos w=32u l=0.5u ng=8
XMP2 SP2 PMIR VDD33 VDD33 sg13_hv_pmos w=16u l=4u ng=8
XMPC2 ISFN PCAS SP2 SP2 sg13_hv_pmos w=32u l=0.5u ng=8

* replica follower source, 1 unit
XMP3 SP3 PMIR VDD33 VDD33 sg13_hv_pmos w=2u l=4u ng=1
XMPC3 CMREP PCAS SP3 SP3 sg13_hv_pmos w=4u l=0.5u ng=1

* replica follower
* 6u/1u at 1.875 uA: the buffer's current density and finger
XMFR VSS VSS CMREP CMREP sg13_hv_pmos w=6u l=1u ng=1

* replica of one latch input side, 1/32 scale
* The tail copy is at the minimum width, 0.15u against an ideal 0.125u.
XMRI DREP CMREP TREP VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMRT TREP VDD12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* replica current down to the unit, 3.3 to 1 per unit
* No PMOS cascode: it does not fit under 1.08 V, and both drains sit near one |Vgs| below VDD12.
* 2u fingers: 6 in the diode, 8 for the four reference units, 2 for the cascode gate
XMPD DREP DREP VDD12 VDD12 sg13_lv_pmos w=12u l=1u ng=6
XMPU1 VBN DREP VDD12 VDD12 sg13_lv_pmos w=16u l=1u ng=8
XMPU2 VBNC DREP VDD12 VDD12 sg13_lv_pmos w=4u l=1u ng=2

* unit reference, four copies of the DAC cell
* Four separate units halve the reference's share of the step error, which every DAC unit inherits.
XMUC1 VBN VBNC XUNIT1 VSS sg13_lv_nmos w=1u l=0.5u
XMUM1 XUNIT1 VBN VSS VSS sg13_lv_nmos w=1u l=2u
XMUC2 VBN VBNC XUNIT2 VSS sg13_lv_nmos w=1u l=0.5u
XMUM2 XUNIT2 VBN VSS VSS sg13_lv_nmos w=1u l=2u
XMUC3 VBN VBNC XUNIT3 VSS sg13_lv_nmos w=1u l=0.5u
XMUM3 XUNIT3 VBN VSS VSS sg13_lv_nmos w=1u l=2u
XMUC4 VBN VBNC XUNIT4 VSS sg13_lv_nmos w=1u l=0.5u
XMUM4 XUNIT4 VBN VSS VSS sg13_lv_nmos w=1u l=2u

* cascode gate
* The long device under the cascode copy runs in triode and gives the unit's lower device
* 0.16 to 0.22 V over the corners, most when hot where its saturation voltage is highest.
XMBC VBNC VBNC YCAS VSS sg13_lv_nmos w=1u l=0.5u
XMBT YCAS VBNC VSS VSS sg13_lv_nmos w=1u l=8u

* decoupling against latch kickback, 0.6 pF each
XCN VBN VSS cap_cmim w=20u l=20u
XCC VBNC VSS cap_cmim w=20u l=20u

* wire load estimate
CW1 VBN VSS 40f
CW2 VBNC VSS 40f

.ends bias
