* buffer: hv PMOS source-follower pair

.subckt buffer INH INL OUTP OUTN VSS

* followers, each in its own n-well tied to its source
* 48u/1u: 0.65 mV sigma each, |Vgs| 0.75 to 0.9 V at 15 uA
XMP1 VSS INH OUTP OUTP sg13_hv_pmos w=48u l=1u ng=8
XMP2 VSS INL OUTN OUTN sg13_hv_pmos w=48u l=1u ng=8

* wire load estimate
* The well of each follower hangs on its output, so about 30 fF of n-well to substrate is
* included here until the drawn cross-quad is extracted.
CW1 OUTP VSS 40f
CW2 OUTN VSS 40f

.ends buffer
