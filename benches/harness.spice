* bench sources and loads shared by the channel benches

* photodiode: DC plus tone, 5 pF, junction and shunt
.subckt photodiode A K params: idc=2e-4 itone=0 ftone=20k tonedelay=0
Idc K A {idc}
Itone K A sin(0 {itone} {ftone} {tonedelay})
Cj A K 5p
Dj A K pd_junction
Rsh A K 100meg
* junction of a monitor photodiode of some 0.01 mm2; its capacitance is Cj
.model pd_junction D(is=1e-12 n=1.2 rs=20 cjo=0)
.ends

* ADC input on OUT and VZ
.subckt adc_load IN VSS
C1 IN VSS 10p
R1 IN VSS 10meg
.ends

* input diodes of the blocks that a block bench leaves out, on their bias lines
.subckt bias_loads IB_TIA IB_RST IB_FOLO IB_FOLZ IB_CORE VDD VSS
XMtia IB_TIA IB_TIA VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMrst IB_RST IB_RST VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMfolo IB_FOLO IB_FOLO VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMfolz IB_FOLZ IB_FOLZ VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMcore IB_CORE IB_CORE VSS VSS sg13_hv_nmos w=2u l=8u ng=1
.ends
