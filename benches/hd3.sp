lunartone hd3: multiplier core alone, 150 mV peak on X, fixed 100 mV on Y
.include $ROOT/benches/harness.spice
.include $ROOT/cells/bias_ref.spice
.include $ROOT/cells/lpf.spice
.include $ROOT/cells/follower.spice
.param vx=0.15 vy=0.1

Vsup VDD 0 {vdd}
Ven ENS 0 {vdd}
Ren ENS EN 1k
Xbias VDD 0 EN VCM VRY VZ0 IB_TIA IB_RST IB_FOLO IB_FOLZ IB_CORE FAST IB_TRIM_NC bias_ref

* bias outputs of the blocks left out, loaded as those blocks load them
XMload_tia IB_TIA IB_TIA VDD VDD sg13_hv_pmos w=2u l=4u
XMload_rst IB_RST IB_RST VDD VDD sg13_hv_pmos w=2u l=4u
XMload_fo IB_FOLO IB_FOLO VDD VDD sg13_hv_pmos w=2u l=4u

* X from a TIA-like 1 kohm source around VCM, Y split evenly about VRY
Vx XS VCM sin(0 {vx} 20k)
Rx XS XN 1k
Vyp YP VRY {vy/2}
Vyn VRY YN {vy/2}
Xmult VDD 0 VCM XN YP YN IOUT IB_CORE mult_core

* next stage: the output filter returning to the VZ follower
Vmeas IOUT IOUTL 0
Xlpf IOUTL VZ LPO 0 VDD 0 0 0 0 0 lpf
Xfollow_vz VDD 0 VZ0 VZ VZ IB_FOLZ EN follower
Xload_vz VZ 0 adc_load

.control
set wr_singlescale
set wr_vecnames
save vmeas#branch
tran 0.1u 0.6m 0 0.1u
let iout = i(vmeas)
wrdata hd3.txt iout
.endc
.end
