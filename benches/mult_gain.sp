lunartone mult_gain: product constant of the multiplier core from four DC points
.include $ROOT/benches/harness.spice
.include $ROOT/cells/bias_ref.spice
.include $ROOT/cells/lpf.spice
.include $ROOT/cells/follower.spice

Vsup VDD 0 {vdd}
Ven ENS 0 {vdd}
Ren ENS EN 1k
Xbias VDD 0 EN VCM VRY VZ0 IB_TIA IB_RST IB_FOLO IB_FOLZ IB_CORE FAST IB_TRIM_NC bias_ref

* bias outputs of the blocks left out, loaded as those blocks load them
XMload_tia IB_TIA IB_TIA VDD VDD sg13_hv_pmos w=2u l=4u
XMload_rst IB_RST IB_RST VDD VDD sg13_hv_pmos w=2u l=4u
XMload_fo IB_FOLO IB_FOLO VDD VDD sg13_hv_pmos w=2u l=4u

* X (TIAO minus VCM) swept over +-50 mV at Y of +-50 mV split about VRY
Vx XN VCM 0
Vyp YP VRY 0
Vyn VRY YN 0
Xmult VDD 0 VCM XN YP YN IOUT IB_CORE mult_core

Vmeas IOUT IOUTL 0
Xlpf IOUTL VZ LPO 0 VDD 0 0 0 0 0 lpf
Xfollow_vz VDD 0 VZ0 VZ VZ IB_FOLZ EN follower
Xload_vz VZ 0 adc_load

.control
set wr_singlescale
set wr_vecnames
let half = 0.025
let mhalf = -0.025
alter vyp dc = half
alter vyn dc = half
dc vx -0.05 0.05 0.1
let iout_yp = i(vmeas)
alter vyp dc = mhalf
alter vyn dc = mhalf
dc vx -0.05 0.05 0.1
let iout_yn = i(vmeas)
let iout_yp = dc1.iout_yp
wrdata mult_gain.txt iout_yp iout_yn
.endc
.end
