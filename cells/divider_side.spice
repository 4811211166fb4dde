* One wire of the Aparx divider

.subckt divider_side PAD TAP D0 D0B D1 D1B D2 D2B D3 D3B VSS

* string, taps T0 to T15 at 65k/(4.9+code)
* Every leg is built from 0.5u strips of about 1400 ohm, in series or in parallel,
* and each strip length is set for its share less the 140 ohm of its two contacts. Contacts
* then make up a similar share of every leg, so the ratio holds although their resistance
* follows neither the sheet resistance corner nor its temperature coefficient.
XR0_0 R0_1 VSS VSS rppd w=0.5u l=2.940u
XR0_1 T15 R0_1 VSS rppd w=0.5u l=2.940u
XR1 T14 T15 VSS rppd w=0.5u l=2.445u m=8
XR2 T13 T14 VSS rppd w=0.5u l=2.375u m=7
XR3 T12 T13 VSS rppd w=0.5u l=2.685u m=7
XR4 T11 T12 VSS rppd w=0.5u l=2.580u m=6
XR5 T10 T11 VSS rppd w=0.5u l=2.425u m=5
XR6 T9 T10 VSS rppd w=0.5u l=2.195u m=4
XR7 T8 T9 VSS rppd w=0.5u l=2.580u m=4
XR8 T7 T8 VSS rppd w=0.5u l=2.225u m=3
XR9 T6 T7 VSS rppd w=0.5u l=2.685u m=3
XR10 T5 T6 VSS rppd w=0.5u l=2.095u m=2
XR11 T4 T5 VSS rppd w=0.5u l=2.630u m=2
XR12 T3 T4 VSS rppd w=0.5u l=3.365u m=2
XR13 T2 T3 VSS rppd w=0.5u l=2.075u
XR14 T1 T2 VSS rppd w=0.5u l=2.870u
XR15_0 R15_1 T1 VSS rppd w=0.5u l=1.940u
XR15_1 T0 R15_1 VSS rppd w=0.5u l=1.940u
XRT_0 RT_1 T0 VSS rppd w=0.5u l=2.480u
XRT_1 RT_2 RT_1 VSS rppd w=0.5u l=2.480u
XRT_2 RT_3 RT_2 VSS rppd w=0.5u l=2.480u
XRT_3 RT_4 RT_3 VSS rppd w=0.5u l=2.480u
XRT_4 RT_5 RT_4 VSS rppd w=0.5u l=2.480u
XRT_5 RT_6 RT_5 VSS rppd w=0.5u l=2.480u
XRT_6 RT_7 RT_6 VSS rppd w=0.5u l=2.480u
XRT_7 RT_8 RT_7 VSS rppd w=0.5u l=2.480u
XRT_8 RT_9 RT_8 VSS rppd w=0.5u l=2.480u
XRT_9 RT_10 RT_9 VSS rppd w=0.5u l=2.480u
XRT_10 RT_11 RT_10 VSS rppd w=0.5u l=2.480u
XRT_11 RT_12 RT_11 VSS rppd w=0.5u l=2.480u
XRT_12 RT_13 RT_12 VSS rppd w=0.5u l=2.480u
XRT_13 RT_14 RT_13 VSS rppd w=0.5u l=2.480u
XRT_14 RT_15 RT_14 VSS rppd w=0.5u l=2.480u
XRT_15 RT_16 RT_15 VSS rppd w=0.5u l=2.480u
XRT_16 RT_17 RT_16 VSS rppd w=0.5u l=2.480u
XRT_17 RT_18 RT_17 VSS rppd w=0.5u l=2.480u
XRT_18 RT_19 RT_18 VSS rppd w=0.5u l=2.480u
XRT_19 RT_20 RT_19 VSS rppd w=0.5u l=2.480u
XRT_20 RT_21 RT_20 VSS rppd w=0.5u l=2.480u
XRT_21 RT_22 RT_21 VSS rppd w=0.5u l=2.480u
XRT_22 RT_23 RT_22 VSS rppd w=0.5u l=2.480u
XRT_23 RT_24 RT_23 VSS rppd w=0.5u l=2.480u
XRT_24 RT_25 RT_24 VSS rppd w=0.5u l=2.480u
XRT_25 RT_26 RT_25 VSS rppd w=0.5u l=2.480u
XRT_26 RT_27 RT_26 VSS rppd w=0.5u l=2.480u
XRT_27 RT_28 RT_27 VSS rppd w=0.5u l=2.480u
XRT_28 RT_29 RT_28 VSS rppd w=0.5u l=2.480u
XRT_29 RT_30 RT_29 VSS rppd w=0.5u l=2.480u
XRT_30 RT_31 RT_30 VSS rppd w=0.5u l=2.480u
XRT_31 RT_32 RT_31 VSS rppd w=0.5u l=2.480u
XRT_32 RT_33 RT_32 VSS rppd w=0.5u l=2.480u
XRT_33 RT_34 RT_33 VSS rppd w=0.5u l=2.480u
XRT_34 RT_35 RT_34 VSS rppd w=0.5u l=2.480u
XRT_35 RT_36 RT_35 VSS rppd w=0.5u l=2.480u
XRT_36 PAD RT_36 VSS rppd w=0.5u l=2.480u

* tap select, level 1 on D0
* Every tree node hangs on a tap through an on switch and is charged through the top leg,
* so the switches are kept small. Their gates come from the rail, never from VDD33.
* 1u/0.45u: small load on the string taps
XS0_0 T0 D0B N1_0 VSS sg13_hv_nmos w=1u l=0.45u
XS0_1 T1 D0 N1_0 VSS sg13_hv_nmos w=1u l=0.45u
XS0_2 T2 D0B N1_1 VSS sg13_hv_nmos w=1u l=0.45u
XS0_3 T3 D0 N1_1 VSS sg13_hv_nmos w=1u l=0.45u
XS0_4 T4 D0B N1_2 VSS sg13_hv_nmos w=1u l=0.45u
XS0_5 T5 D0 N1_2 VSS sg13_hv_nmos w=1u l=0.45u
XS0_6 T6 D0B N1_3 VSS sg13_hv_nmos w=1u l=0.45u
XS0_7 T7 D0 N1_3 VSS sg13_hv_nmos w=1u l=0.45u
XS0_8 T8 D0B N1_4 VSS sg13_hv_nmos w=1u l=0.45u
XS0_9 T9 D0 N1_4 VSS sg13_hv_nmos w=1u l=0.45u
XS0_10 T10 D0B N1_5 VSS sg13_hv_nmos w=1u l=0.45u
XS0_11 T11 D0 N1_5 VSS sg13_hv_nmos w=1u l=0.45u
XS0_12 T12 D0B N1_6 VSS sg13_hv_nmos w=1u l=0.45u
XS0_13 T13 D0 N1_6 VSS sg13_hv_nmos w=1u l=0.45u
XS0_14 T14 D0B N1_7 VSS sg13_hv_nmos w=1u l=0.45u
XS0_15 T15 D0 N1_7 VSS sg13_hv_nmos w=1u l=0.45u

* level 2 on D1
XS1_0 N1_0 D1B N2_0 VSS sg13_hv_nmos w=1u l=0.45u
XS1_1 N1_1 D1 N2_0 VSS sg13_hv_nmos w=1u l=0.45u
XS1_2 N1_2 D1B N2_1 VSS sg13_hv_nmos w=1u l=0.45u
XS1_3 N1_3 D1 N2_1 VSS sg13_hv_nmos w=1u l=0.45u
XS1_4 N1_4 D1B N2_2 VSS sg13_hv_nmos w=1u l=0.45u
XS1_5 N1_5 D1 N2_2 VSS sg13_hv_nmos w=1u l=0.45u
XS1_6 N1_6 D1B N2_3 VSS sg13_hv_nmos w=1u l=0.45u
XS1_7 N1_7 D1 N2_3 VSS sg13_hv_nmos w=1u l=0.45u

* level 3 on D2
* 2u/0.45u: lower on-resistance towards the buffer gate
XS2_0 N2_0 D2B N3_0 VSS sg13_hv_nmos w=2u l=0.45u
XS2_1 N2_1 D2 N3_0 VSS sg13_hv_nmos w=2u l=0.45u
XS2_2 N2_2 D2B N3_1 VSS sg13_hv_nmos w=2u l=0.45u
XS2_3 N2_3 D2 N3_1 VSS sg13_hv_nmos w=2u l=0.45u

* level 4 on D3
XS3_0 N3_0 D3B TAP VSS sg13_hv_nmos w=2u l=0.45u
XS3_1 N3_1 D3 TAP VSS sg13_hv_nmos w=2u l=0.45u

* wire load estimate
CW1_0 N1_0 VSS 1f
CW1_1 N1_1 VSS 1f
CW1_2 N1_2 VSS 1f
CW1_3 N1_3 VSS 1f
CW1_4 N1_4 VSS 1f
CW1_5 N1_5 VSS 1f
CW1_6 N1_6 VSS 1f
CW1_7 N1_7 VSS 1f
CW2_0 N2_0 VSS 2f
CW2_1 N2_1 VSS 2f
CW2_2 N2_2 VSS 2f
CW2_3 N2_3 VSS 2f
CW3_0 N3_0 VSS 3f
CW3_1 N3_1 VSS 3f
CWTAP TAP VSS 5f
CWPAD PAD VSS 20f

.ends divider_side
