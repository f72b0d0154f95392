* level_up: single-ended shifter from VDDD to VDD, output held low while OKB is high
.subckt level_up VDD VSS IN PB OKB OUT

* input pull-down against a weak pull-up
* IN drives a gate only. At 1.08 V of gate drive (ss, 3.6 V, -40 C) XMin
* carries some 14 uA, over 4000 times the pull-up, so X sits within 0.1 mV
* of VSS with the bit set.
XMin X IN VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* a quarter of vddd_good's PB diode, 3.4 to 5.4 nA over the corners
XMpu X PB VDD VDD sg13_hv_pmos w=0.5u l=8u ng=1

* OUT = NOR(X, OKB)
* XMpo cuts the pull-up path at VDD, so an X left floating (EN low, IN low)
* finds no path from VDD to VSS. Long channels keep the crowbar small while
* X crosses the middle at a few nA.
XMpo M OKB VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMpx OUT X M VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMnx OUT X VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMno OUT OKB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1

* wire loads
Cw_x X VSS 5f
Cw_m M VSS 2f
.ends
