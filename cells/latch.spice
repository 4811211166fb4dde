* Aparx StrongArm latch with hysteresis DAC and set-reset latch
.subckt latch INP INN SAMPLE HYS0 HYS1 HYS2 HYS3 VBN VBNC RST_N HIT DEC VDD12 VSS

* input pair
* 16u/0.5u ng=8: 1.9 mV sigma for the pair
XM1 DP INP TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=8
XM2 DN INN TAIL VSS sg13_lv_nmos w=16u l=0.5u ng=8

* kickback dummies
* Source and drain on the other side's node, so each input couples to both integration nodes and
* a decision kicks OUTP and OUTN more alike. Both latches share the followers, and half the
* pair's width left the neighbour moving the code-8 threshold by 7.8 mV at ss_cold. 20u brought
* that under 1 mV (doc/design_review.rst, F3).
XMD1 DN INP DN VSS sg13_lv_nmos w=20u l=0.5u ng=10
XMD2 DP INN DP VSS sg13_lv_nmos w=20u l=0.5u ng=10

* tail
* 4u/0.13u: copied by the bias replica
XMT TAIL SAMPLE VSS VSS sg13_lv_nmos w=4u l=0.13u

* regeneration
* 4u/0.5u: 3.9 mV pair sigma, divided by the pair's integration gain
XM3 OP ON DP VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM4 ON OP DN VSS sg13_lv_nmos w=4u l=0.5u ng=2
* 1u/0.13u: holds the losing output, small load on OP and ON
XM5 OP ON VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
XM6 ON OP VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u

* precharge
* 0.5u: resets OP and ON well inside the 19 ns precharge
XP1 OP SAMPLE VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XP2 ON SAMPLE VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
* 2u: carries the DAC current during reset
XP3 DP SAMPLE VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
XP4 DN SAMPLE VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u
* The DAC current would leave DN lower than DP after reset, by an amount that follows the
* PMOS strength over corners, so both nodes are shorted while SAMPLE is low.
* 4u: DN ends the reset 12 mV under DP at code 8 at tt, against 29 mV with 1u
XPE DP SAMPLE DN VDD12 sg13_lv_pmos w=4u l=0.13u

* hysteresis DAC on the INN-side integration node
* DN is the node that must win at zero input, so INP has to overcome the DAC current.
* Each bit is k fingers of 0.9u/2u under k fingers of 0.9u/0.5u (6.8 uA a unit at tt, about
* 5.6 mV a code). Single wide devices were not linear: the model's narrow-width effect gave a
* 7.2u device 1.5 times the current of eight 0.9u units.
* 0.5u/0.13u gate switches and inverters: static code pins, minimum size
* Each on bit passes VBNC through a full transmission gate. An NMOS alone is barely on with
* VBNC at 0.62 V at ss_cold, and the cascode gate it fed was pumped to 1.24 V by the
* evaluations.
* A bit is turned off at the cascode gate, which goes to VSS, so DN sees the same drains at
* every code and an off cascode cannot conduct back into DN late in the evaluation.
XC0 DN G0 DX0 VSS sg13_lv_nmos w=0.9u l=0.5u
XU0 DX0 VBN VSS VSS sg13_lv_nmos w=0.9u l=2u
XT0 VBNC HYS0 G0 VSS sg13_lv_nmos w=0.5u l=0.13u
XTP0 VBNC HYSB0 G0 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XD0 G0 HYSB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP0 HYSB0 HYS0 VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XIN0 HYSB0 HYS0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC1 DN G1 DX1 VSS sg13_lv_nmos w=1.8u l=0.5u ng=2
XU1 DX1 VBN VSS VSS sg13_lv_nmos w=1.8u l=2u ng=2
XT1 VBNC HYS1 G1 VSS sg13_lv_nmos w=0.5u l=0.13u
XTP1 VBNC HYSB1 G1 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XD1 G1 HYSB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP1 HYSB1 HYS1 VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XIN1 HYSB1 HYS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC2 DN G2 DX2 VSS sg13_lv_nmos w=3.6u l=0.5u ng=4
XU2 DX2 VBN VSS VSS sg13_lv_nmos w=3.6u l=2u ng=4
XT2 VBNC HYS2 G2 VSS sg13_lv_nmos w=0.5u l=0.13u
XTP2 VBNC HYSB2 G2 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XD2 G2 HYSB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP2 HYSB2 HYS2 VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XIN2 HYSB2 HYS2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC3 DN G3 DX3 VSS sg13_lv_nmos w=7.2u l=0.5u ng=8
XU3 DX3 VBN VSS VSS sg13_lv_nmos w=7.2u l=2u ng=8
XT3 VBNC HYS3 G3 VSS sg13_lv_nmos w=0.5u l=0.13u
XTP3 VBNC HYSB3 G3 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XD3 G3 HYSB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP3 HYSB3 HYS3 VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XIN3 HYSB3 HYS3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* always-on half unit
XCH DN VBNC DXH VSS sg13_lv_nmos w=0.45u l=0.5u
XUH DXH VBN VSS VSS sg13_lv_nmos w=0.45u l=2u

* DAC load copy on DP
* One off device of the same total cascode width and fingers gives DP the drain load that the
* DAC puts on DN.
XCD DP VSS VSS VSS sg13_lv_nmos w=13.95u l=0.5u ng=16

* set-reset latch, HIT set when OP falls
* Single pull-downs under a keeper, so no node hangs between two series devices when OP or ON
* falls. A NAND latch left its stack node floating at that edge whenever it already held the
* same decision, a Newton iterate threw the node below VSS, and the run stopped.
* 0.5u/0.13u sense inverters: the same small load on OP and ON
XSPP OPB OP VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XSNP OPB OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSPN ONB ON VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XSNN ONB ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* 2u/0.13u pull-downs: about 10 times the keeper PMOS
XPDS HITB OPB VSS VSS sg13_lv_nmos w=2u l=0.13u
XPDR HITR ONB VSS VSS sg13_lv_nmos w=2u l=0.13u
* keeper
* The PMOS are the active pull-ups: a clear raises HITB through XKPB once XPDR has pulled HITR
* down, and with the 0.3u/0.5u keeper of the first cut HIT fell 0.3 to 0.65 ns after the
* decision against 0.03 to 0.14 ns for a set. 0.5u/0.13u: a clear within one gate delay of a set
* The NMOS stay weak so that the reset device below wins over them.
XKPB HITB HITR VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XKNB HITB HITR VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XKPR HITR HITB VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XKNR HITR HITB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* keeper start
* RST_N low holds HITB high, so the keeper has one state at the operating point and the latch
* reports no hit until reset ends. A .nodeset cannot do this once rx_core is extracted.
* 0.5u/0.13u: about 5 times the 0.3u/0.5u keeper NMOS
XRST HITB RST_N VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
* 1u/0.13u: drives a flop input and 10 fF
XHP HIT HITB VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
XHN HIT HITB VSS VSS sg13_lv_nmos w=1u l=0.13u

* decision flag for the clock generator: DEC high once OP or ON has fallen (NAND of both)
* Two series stacks with the order swapped and a PMOS each, so that OP and ON see the same
* gate load; 0.5u/0.13u, one gate input of the clock generator and wiring, about 3 fF.
XNC1 DEC OP NC1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNC2 NC1 ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNC3 DEC ON NC2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNC4 NC2 OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPC1 DEC OP VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u
XPC2 DEC ON VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u

* wire load estimate
CWDP DP VSS 1f
CWDN DN VSS 1f
CWOP OP VSS 1f
CWON ON VSS 1f
CWTAIL TAIL VSS 1f
CWHIT HIT VSS 1f
CWHITB HITB VSS 1f
CWHITR HITR VSS 0.5f
CWOPB OPB VSS 0.5f
CWONB ONB VSS 0.5f
CWDX0 DX0 VSS 0.5f
CWDX1 DX1 VSS 0.5f
CWDX2 DX2 VSS 0.5f
CWDX3 DX3 VSS 0.5f
CWDXH DXH VSS 0.5f
CWNC1 NC1 VSS 0.5f
CWNC2 NC2 VSS 0.5f
CWDEC DEC VSS 2f
.ends latch
