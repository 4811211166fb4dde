Aparx divider: switch gate-source voltage at ff_cold (review R4)

.include cells/divider.spice

* supplies
VDD33 VDD33 0 {vdd33}
VDD12 VDD12 0 {vdd}

* bus: 2.2 V pulses of both signs, at ratio 4.9 and then at ratio 9.9 on the tone
* Pulses rise with 1 ns and decay with 35 ns (positive) and 130 ns (negative). The second pair
* sits on troughs of the 2 Vpp 1 MHz common-mode tone, so one pad reaches -2.1 V.
VPH PH 0 EXP(0 1.1 1u 1n 1.005u 35n)
VNH NH PH EXP(0 -1.1 2u 1n 2.005u 130n)
VQH QH NH EXP(0 -1.1 5.75u 1n 5.755u 130n)
VRH BT QH EXP(0 1.1 6.75u 1n 6.755u 35n)
VPL PL 0 EXP(0 -1.1 1u 1n 1.005u 35n)
VNL NL PL EXP(0 1.1 2u 1n 2.005u 130n)
VQL QL NL EXP(0 1.1 5.75u 1n 5.755u 130n)
VRL BU QL EXP(0 -1.1 6.75u 1n 6.755u 35n)
VTONEH BH BT SIN(0 1 1MEG 3u)
VTONEL BL BU SIN(0 1 1MEG 3u)
CCH BH PADH 50p
CCL BL PADL 50p

* code 0, then code 5 from 3 us
VDIV0 S0 0 PWL(0 0 3u 0 3.01u {vdd})
VDIV2 S2 0 PWL(0 0 3u 0 3.01u {vdd})
RDIV0 S0 DIV0 1k
RDIV1 0 DIV1 1k
RDIV2 S2 DIV2 1k
RDIV3 0 DIV3 1k

XDUT PADH PADL TAPH TAPL DIV0 DIV1 DIV2 DIV3 VDD33 VDD12 0 divider

* buffer gates with their wiring
CGH TAPH 0 40f
CGL TAPL 0 40f

.save v(xdut.xsh.t0) v(xdut.xsh.t1) v(xdut.xsh.t2) v(xdut.xsh.t3) v(xdut.xsh.t4) v(xdut.xsh.t5)
+ v(xdut.xsh.t6) v(xdut.xsh.t7) v(xdut.xsh.t8) v(xdut.xsh.t9) v(xdut.xsh.t10) v(xdut.xsh.t11)
+ v(xdut.xsh.t12) v(xdut.xsh.t13) v(xdut.xsh.t14) v(xdut.xsh.t15) v(xdut.xsh.n1_0)
+ v(xdut.xsh.n1_1) v(xdut.xsh.n1_2) v(xdut.xsh.n1_3) v(xdut.xsh.n1_4) v(xdut.xsh.n1_5)
+ v(xdut.xsh.n1_6) v(xdut.xsh.n1_7) v(xdut.xsh.n2_0) v(xdut.xsh.n2_1) v(xdut.xsh.n2_2)
+ v(xdut.xsh.n2_3) v(xdut.xsh.n3_0) v(xdut.xsh.n3_1) v(xdut.xsl.t0) v(xdut.xsl.t1)
+ v(xdut.xsl.t2) v(xdut.xsl.t3) v(xdut.xsl.t4) v(xdut.xsl.t5) v(xdut.xsl.t6) v(xdut.xsl.t7)
+ v(xdut.xsl.t8) v(xdut.xsl.t9) v(xdut.xsl.t10) v(xdut.xsl.t11) v(xdut.xsl.t12) v(xdut.xsl.t13)
+ v(xdut.xsl.t14) v(xdut.xsl.t15) v(xdut.xsl.n1_0) v(xdut.xsl.n1_1) v(xdut.xsl.n1_2)
+ v(xdut.xsl.n1_3) v(xdut.xsl.n1_4) v(xdut.xsl.n1_5) v(xdut.xsl.n1_6) v(xdut.xsl.n1_7)
+ v(xdut.xsl.n2_0) v(xdut.xsl.n2_1) v(xdut.xsl.n2_2) v(xdut.xsl.n2_3) v(xdut.xsl.n3_0)
+ v(xdut.xsl.n3_1) v(xdut.d0) v(xdut.d0b) v(xdut.d1) v(xdut.d1b) v(xdut.d2) v(xdut.d2b)
+ v(xdut.d3) v(xdut.d3b) v(PADH) v(PADL) v(TAPH) v(TAPL) v(xdut.rail) v(xdut.xl0.inb)
+ v(xdut.xl1.inb) v(xdut.xl2.inb) v(xdut.xl3.inb) v(DIV0) v(DIV1) v(DIV2) v(DIV3) v(VDD12)

.control
set num_threads=1
tran 0.5n 7.5u

* Each switch pairs its gate line with the two nodes it joins, so the largest Vgs is the
* largest gate voltage less the lowest node over every gate and node that share a switch.
let vgs_max_v = 0
foreach node xdut.xsh.t0 xdut.xsh.t2 xdut.xsh.t4 xdut.xsh.t6 xdut.xsh.t8 xdut.xsh.t10 xdut.xsh.t12 xdut.xsh.t14 xdut.xsl.t0 xdut.xsl.t2 xdut.xsl.t4 xdut.xsl.t6 xdut.xsl.t8 xdut.xsl.t10 xdut.xsl.t12 xdut.xsl.t14
  foreach gate d0b
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.t1 xdut.xsh.t3 xdut.xsh.t5 xdut.xsh.t7 xdut.xsh.t9 xdut.xsh.t11 xdut.xsh.t13 xdut.xsh.t15 xdut.xsl.t1 xdut.xsl.t3 xdut.xsl.t5 xdut.xsl.t7 xdut.xsl.t9 xdut.xsl.t11 xdut.xsl.t13 xdut.xsl.t15
  foreach gate d0
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.n1_0 xdut.xsh.n1_1 xdut.xsh.n1_2 xdut.xsh.n1_3 xdut.xsh.n1_4 xdut.xsh.n1_5 xdut.xsh.n1_6 xdut.xsh.n1_7 xdut.xsl.n1_0 xdut.xsl.n1_1 xdut.xsl.n1_2 xdut.xsl.n1_3 xdut.xsl.n1_4 xdut.xsl.n1_5 xdut.xsl.n1_6 xdut.xsl.n1_7
  foreach gate d0 d0b
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.n1_0 xdut.xsh.n1_2 xdut.xsh.n1_4 xdut.xsh.n1_6 xdut.xsl.n1_0 xdut.xsl.n1_2 xdut.xsl.n1_4 xdut.xsl.n1_6
  foreach gate d1b
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.n1_1 xdut.xsh.n1_3 xdut.xsh.n1_5 xdut.xsh.n1_7 xdut.xsl.n1_1 xdut.xsl.n1_3 xdut.xsl.n1_5 xdut.xsl.n1_7
  foreach gate d1
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.n2_0 xdut.xsh.n2_1 xdut.xsh.n2_2 xdut.xsh.n2_3 xdut.xsl.n2_0 xdut.xsl.n2_1 xdut.xsl.n2_2 xdut.xsl.n2_3
  foreach gate d1 d1b
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.n2_0 xdut.xsh.n2_2 xdut.xsl.n2_0 xdut.xsl.n2_2
  foreach gate d2b
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.n2_1 xdut.xsh.n2_3 xdut.xsl.n2_1 xdut.xsl.n2_3
  foreach gate d2
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.n3_0 xdut.xsh.n3_1 xdut.xsl.n3_0 xdut.xsl.n3_1
  foreach gate d2 d2b
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.n3_0 xdut.xsl.n3_0
  foreach gate d3b
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node xdut.xsh.n3_1 xdut.xsl.n3_1
  foreach gate d3
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
foreach node tapH tapL
  foreach gate d3 d3b
    let vgs = vecmax(v(xdut.$gate) - v($node))
    if vgs > vgs_max_v
      let vgs_max_v = vgs
    end
  end
end
print vgs_max_v

* excursions behind it
let pad_min_v = vecmin(v(padh))
let low = vecmin(v(padl))
if low < pad_min_v
  let pad_min_v = low
end
let tap_min_v = vecmin(v(xdut.xsh.t0))
let low = vecmin(v(xdut.xsl.t0))
if low < tap_min_v
  let tap_min_v = low
end
let rail_max_v = vecmax(v(xdut.rail))
print pad_min_v tap_min_v rail_max_v

* lv devices sit only in the input inverters, between VDD12 and VSS
let lv_max_v = vecmax(v(vdd12))
foreach node xdut.xl0.inb xdut.xl1.inb xdut.xl2.inb xdut.xl3.inb div0 div1 div2 div3
  let swing = vecmax(abs(v($node)))
  if swing > lv_max_v
    let lv_max_v = swing
  end
end
print lv_max_v
.endc
.end
