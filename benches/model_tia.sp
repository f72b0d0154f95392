lunartone model_tia: TIA transimpedance and input impedance for the channel model
.include $ROOT/benches/harness.spice
.param idc=2e-4

Vsup VDD 0 {vdd}
Ven ENS 0 {vdd}
Ren ENS EN 1k

* transimpedance TIAO minus VCMF and input impedance by AC
* The photocurrent's DC part leaves through an ideal sink, so the restore
* loop is absent and 10 Hz reads Rf itself. mult_core loads TIAO, and VCM
* through the channel's XP low-pass.
Xbt VDD 0 EN VCMT VRYT VZ0T IBT_TIA IBT_RST IBT_FOLO IBT_FOLZ IBT_CORE FAST IB_TRIM_NC bias_ref
Xlt NC_T1 IBT_RST IBT_FOLO IBT_FOLZ NC_T2 VDD 0 bias_loads
Xt VDD 0 IPDT TIAOT TIAOT VCMT IBT_TIA FAST EN tia
Xpdt IPDT VDDPD photodiode idc={idc} itone=0
Vcath VDD VDDPD 0
Isinkt IPDT 0 {idc}
Iact 0 IPDT dc 0 ac 1
Xmt VDD 0 VCMXT TIAOT VRYT VRYT IOUTT IBT_CORE mult_core
XRxpt VCMT VCMXT 0 rhigh w=0.5u l=270u b=9
XCxpt VCMXT 0 cap_cmim w=81.6u l=81.6u
Xlpft IOUTT VZT LPOT 0 VDD 0 0 0 0 0 lpf
Vzt VZT 0 0.6
Cwt_ipd IPDT 0 150f
Cwt_tiao TIAOT 0 100f
Cwt_vcm VCMT 0 150f
Cwt_vcmx VCMXT 0 30f


.control
set wr_singlescale
set wr_vecnames

* Newton and stepping find a wrong point at -40 C (bias_ref not started),
* so the operating point comes from a 1 ms transient with EN high.
optran 0 0 0 1u 1m 0
op
let vcm_v = v(vcmt)
let ipd_v = v(ipdt)
let tiao_v = v(tiaot)
wrdata op.txt vcm_v ipd_v tiao_v
ac dec 20 10 1meg
let zt = v(tiaot) - v(xt.vcmf)
let zin = v(ipdt)
wrdata ac.txt zt zin
.endc
.end
