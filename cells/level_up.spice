* level_up: single-ended shifter from VDDD to VDD, output held low while OKB is high
.subckt level_up VDD VSS IN PB OKB OUT

* input pull-down against a pull-up of a quarter of vddd_good's PB diode
XMin X IN VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMpu X PB VDD VDD sg13_hv_pmos w=0.5u l=8u ng=1

* OUT = NOR(X, OKB)
* OKB cuts the pull-up path at VDD, so an X left floating (EN low, IN low)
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
