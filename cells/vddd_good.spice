* vddd_good: holds OKB high while VDDD is low, EN is low or the bias is absent
.subckt vddd_good VDD VSS VDDD EN PB OKB

* PB diode on bias_ref's IB_TRIM sink, the gate line of every pull-up
XMd PB PB VDD VDD sg13_hv_pmos w=2u l=8u ng=1

* VDDD sense, S low once VDDD is good
* The threshold is Vt plus the overdrive that the PB current needs in this
* long device. The bias current falls at cold and rises when hot, so the
* overdrive offsets most of Vt's drift: 0.79 to 0.96 V over the corners and
* crossings, against 0.34 to 0.59 V for the shifters' inputs.
XMs S VDDD VSS VSS sg13_hv_nmos w=0.5u l=120u ng=1
XMsp S PB VDD VDD sg13_hv_pmos w=2u l=8u ng=1

* T high only with S low and the bias present
* an eighth of the diode, half the shifters' pull-up, so that T rises after
* their X nodes when the bias comes up
XMt T S VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMtp T PB VDD VDD sg13_hv_pmos w=0.5u l=16u ng=1

* OKB = NAND(T, EN), high with EN low whatever T does
XMpt OKB T VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMpe OKB EN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMnt OKB T N VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMne N EN VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1

* wire loads
Cw_s S VSS 5f
Cw_t T VSS 5f
Cw_n N VSS 2f
.ends
