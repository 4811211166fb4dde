power_seq: bias and buffer through both supply orders, largest voltage on any lv device

* supplies
* VDD33 first: VDD33, VDD12, IBIAS up, then VDD12 off, IBIAS off, VDD33 off.
* VDD12 first: VDD12, IBIAS up, VDD33 up, then VDD33 off, IBIAS off, VDD12 off.
V33 VDD33 0 pwl(0 0 1u {vdd33} 11u {vdd33} 12u 0 16u 0 17u {vdd33} 19u {vdd33} 20u 0)
V12 VDD12 0 pwl(0 0 2u 0 3u {vdd} 7u {vdd} 8u 0 13u 0 14u {vdd} 22u {vdd} 23u 0)
IBIN 0 IBIAS pwl(0 0 4u 0 5u 5u 9u 5u 10u 0 14.5u 0 15.5u 5u 21u 5u 22u 0)

XBIAS IBIAS OUTP OUTN VBN VBNC VDD33 VDD12 0 bias
XBUF INH INL OUTP OUTN 0 buffer
RTH INH 0 5k
RTL INL 0 5k
CLP OUTP 0 60f
CLN OUTN 0 60f

.tran 10n 24u

.control
set num_threads=1
save v(INH) v(VDD33) v(VDD12) v(IBIAS) v(OUTP) v(OUTN) v(VBN) v(VBNC) v(XBIAS.NREFC) v(XBIAS.NTURN) v(XBIAS.DREP) v(XBIAS.CMREP) v(XBIAS.TREP) v(XBIAS.XUNIT) v(XBIAS.YCAS) v(XBIAS.PMIR) v(XBIAS.PCAS) v(XBIAS.SP1) v(XBIAS.SP2) v(XBIAS.SP3)
run

* lv devices in bias, gate-source, gate-drain, drain-source
let vmax = 0
let vmax = max(vmax, vecmax(abs(v(XBIAS.NREFC) - 0)))
let vmax = max(vmax, vecmax(abs(v(XBIAS.NREFC) - v(XBIAS.NTURN))))
let vmax = max(vmax, vecmax(abs(v(XBIAS.NTURN) - 0)))
let vmax = max(vmax, vecmax(abs(v(XBIAS.CMREP) - v(XBIAS.TREP))))
let vmax = max(vmax, vecmax(abs(v(XBIAS.CMREP) - v(XBIAS.DREP))))
let vmax = max(vmax, vecmax(abs(v(XBIAS.DREP) - v(XBIAS.TREP))))
let vmax = max(vmax, vecmax(abs(v(VDD12) - 0)))
let vmax = max(vmax, vecmax(abs(v(VDD12) - v(XBIAS.TREP))))
let vmax = max(vmax, vecmax(abs(v(XBIAS.TREP) - 0)))
let vmax = max(vmax, vecmax(abs(v(XBIAS.DREP) - v(VDD12))))
let vmax = max(vmax, vecmax(abs(v(XBIAS.DREP) - v(VBN))))
let vmax = max(vmax, vecmax(abs(v(VBN) - v(VDD12))))
let vmax = max(vmax, vecmax(abs(v(XBIAS.DREP) - v(VBNC))))
let vmax = max(vmax, vecmax(abs(v(VBNC) - v(VDD12))))
let vmax = max(vmax, vecmax(abs(v(VBNC) - v(XBIAS.XUNIT))))
let vmax = max(vmax, vecmax(abs(v(VBNC) - v(VBN))))
let vmax = max(vmax, vecmax(abs(v(VBN) - v(XBIAS.XUNIT))))
let vmax = max(vmax, vecmax(abs(v(VBN) - 0)))
let vmax = max(vmax, vecmax(abs(v(XBIAS.XUNIT) - 0)))
let vmax = max(vmax, vecmax(abs(v(VBNC) - v(XBIAS.YCAS))))
let vmax = max(vmax, vecmax(abs(v(VBNC) - 0)))
let vmax = max(vmax, vecmax(abs(v(XBIAS.YCAS) - 0)))

* lv latch gates outside the IP: OUTP, OUTN, VBN, VBNC
let vmax = max(vmax, max(max(vecmax(abs(v(OUTP))), vecmax(abs(v(OUTN)))), max(vecmax(abs(v(VBN))), vecmax(abs(v(VBNC))))))
echo "lv_vmax_v = $&vmax"

* hv gate-source, mirror and followers
let hmax = vecmax(abs(v(XBIAS.PMIR) - v(VDD33)))
let hmax = max(hmax, vecmax(abs(v(XBIAS.PCAS) - v(XBIAS.PMIR))))
let hmax = max(hmax, vecmax(abs(v(XBIAS.PCAS) - v(XBIAS.SP1))))
let hmax = max(hmax, vecmax(abs(v(IBIAS) - v(XBIAS.NTURN))))
let hmax = max(hmax, vecmax(abs(v(OUTP) - v(INH))))
let hmax = max(hmax, vecmax(abs(v(XBIAS.CMREP))))
echo "hv_vgs_max_v = $&hmax"
.endc

.end
