* bench sources and loads shared by the channel benches

* photodiode: DC plus tone, 5 pF, junction and shunt
.subckt photodiode A K params: idc=2e-4 itone=0 ftone=20k tonedelay=0
Idc K A {idc}
Itone K A sin(0 {itone} {ftone} {tonedelay})
Cj A K 5p
Dj A K pd_junction
Rsh A K 100meg
* junction of a monitor photodiode of some 0.01 mm2; its capacitance is Cj.
* No series resistance: its internal node stopped transients with "timestep
* too small" at the ns edges of FAST and of restore's PRE, and the junction
* never conducts forward in any bench.
.model pd_junction D(is=1e-12 n=1.2 cjo=0)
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

* trim register outputs, each bit a source behind a standard cell's output
* resistance; every bit at level, so code 0 unless a bench alters the sources.
* PWL, so that a bench can ramp a bit from where a stopped run stands.
.subckt trim_inputs O5 O4 O3 O2 O1 O0 G4 G3 G2 G1 G0 VSS params: level=0
Vo5 SO5 VSS pwl(0 {level} 1 {level})
Ro5 SO5 O5 2k
Vo4 SO4 VSS pwl(0 {level} 1 {level})
Ro4 SO4 O4 2k
Vo3 SO3 VSS pwl(0 {level} 1 {level})
Ro3 SO3 O3 2k
Vo2 SO2 VSS pwl(0 {level} 1 {level})
Ro2 SO2 O2 2k
Vo1 SO1 VSS pwl(0 {level} 1 {level})
Ro1 SO1 O1 2k
Vo0 SO0 VSS pwl(0 {level} 1 {level})
Ro0 SO0 O0 2k
Vg4 SG4 VSS pwl(0 {level} 1 {level})
Rg4 SG4 G4 2k
Vg3 SG3 VSS pwl(0 {level} 1 {level})
Rg3 SG3 G3 2k
Vg2 SG2 VSS pwl(0 {level} 1 {level})
Rg2 SG2 G2 2k
Vg1 SG1 VSS pwl(0 {level} 1 {level})
Rg1 SG1 G1 2k
Vg0 SG0 VSS pwl(0 {level} 1 {level})
Rg0 SG0 G0 2k
.ends
