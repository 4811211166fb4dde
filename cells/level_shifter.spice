* One DIV bit from VDD12 to the switch gate rail

.subckt level_shifter IN OUT OUTB RAIL VDD12 VSS

* input inverter
XMPI INB IN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* pull-downs, driven from VDD12
* 4u/0.45u: must overpower the load with 1.08 V on its gate at ss_cold
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=4u l=0.45u
XMN2 OUT INB VSS VSS sg13_hv_nmos w=4u l=0.45u

* cross-coupled loads on the rail
* 0.5u/4u: weak, so the flip needs little pull-down current
XMP1 OUTB OUT RAIL RAIL sg13_hv_pmos w=0.5u l=4u
XMP2 OUT OUTB RAIL RAIL sg13_hv_pmos w=0.5u l=4u

.ends level_shifter
