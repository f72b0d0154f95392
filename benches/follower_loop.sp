lunartone follower_loop: follower loop gain by injection at the output, OUT and VZ operating points
.include $ROOT/benches/harness.spice
.param mode=0

Vsup VDD 0 {vdd}

* bias from the reference, enabled through 1 kohm
Ven ENS 0 {vdd}
Ren ENS EN 1k
Xbias VDD 0 EN VCM VRY VZ0B IB_TIA IB_RST IB_OUT IB_VZ IB_CORE FAST IB_TRIM_NC bias_ref
XMload_tia IB_TIA IB_TIA VDD VDD sg13_hv_pmos w=2u l=4u
XMload_rst IB_RST IB_RST VDD VDD sg13_hv_pmos w=2u l=8u
XMload_core IB_CORE IB_CORE 0 0 sg13_hv_nmos w=2u l=8u

* OUT follower near 0.85 V, amplifier output AMP, inverting input OUT
Vin_out LPO 0 0.85
Xfollow_out VDD 0 LPO OUT AMP IB_OUT EN follower
Vprobe OUT AMP dc 0 ac {1-mode}
Iprobe 0 OUT dc 0 ac {mode}
Xload_out AMP 0 adc_load
Cw_out AMP 0 50f

* VZ follower at 0.6 V
Vin_vz VZ0 0 0.6
Xfollow_vz VDD 0 VZ0 VZ AMPZ IB_VZ EN follower
Vprobez VZ AMPZ dc 0 ac {1-mode}
Iprobez 0 VZ dc 0 ac {mode}
Xload_vz AMPZ 0 adc_load
Cw_vz AMPZ 0 80f

.control
set wr_singlescale
set wr_vecnames
save vdd out amp lpo vz ampz vz0 xfollow_out.xn xfollow_out.xp xfollow_vz.xn xfollow_vz.xp vprobe#branch vprobez#branch

* When stepping fails, ngspice quietly takes the end of a 10 us transient as
* the operating point, so a short tail is written here as well.
tran 0.5u 100u
let vdd_v = v(vdd)
let lpo_v = v(lpo)
let out_v = v(amp)
let vz0_v = v(vz0)
let vz_v = v(ampz)
let out_xn_v = v(xfollow_out.xn)
let out_xp_v = v(xfollow_out.xp)
let vz_xn_v = v(xfollow_vz.xn)
let vz_xp_v = v(xfollow_vz.xp)
wrdata op_tail.txt vdd_v lpo_v out_v vz0_v vz_v out_xn_v out_xp_v vz_xn_v vz_xp_v

* mode 0 drives the probe voltage, mode 1 injects the current
ac dec 20 1 100meg
let vf = v(out)
let vr = v(amp)
let ip = i(vprobe)
wrdata lg_v.txt vf vr ip
let vf = v(vz)
let vr = v(ampz)
let ip = i(vprobez)
wrdata lgz_v.txt vf vr ip

alterparam mode=1
reset
ac dec 20 1 100meg
let vf = v(out)
let vr = v(amp)
let ip = i(vprobe)
wrdata lg_i.txt vf vr ip
let vf = v(vz)
let vr = v(ampz)
let ip = i(vprobez)
wrdata lgz_i.txt vf vr ip
.endc
.end
