* Two-device cell for the gate offset copies
.subckt pair A B OUT VDD VSS
XM1 OUT A T VSS sg13_lv_nmos w=1u l=1u
XM2 VDD B T VSS sg13_lv_nmos w=1u l=1u
XP1 OUT VSS VDD VDD sg13_lv_pmos w=1u l=1u
.ends pair
