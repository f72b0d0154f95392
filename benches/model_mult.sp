lunartone model_mult: product constant, cubic term, offset and reference coupling for the channel model
.include $ROOT/benches/harness.spice

Vsup VDD 0 {vdd}
Ven ENS 0 {vdd}
Ren ENS EN 1k

* XN driven as the TIA drives it, from VCM through a copy of the TIA's
* VCM low-pass, plus a 20 kHz tone against REF at amplitude ax and phase px;
* XP takes VCM through a copy of the channel's own low-pass
.subckt mult_fixture VDD VSS EN REF IOUT IOUTL params: ax=0 px=0
Xbm VDD VSS EN VCM VRY VZ0 IB_TIA IB_RST IB_FOLO IB_FOLZ IB_CORE FAST IB_TRIM_NC bias_ref
Xlm NC_1 IB_RST IB_FOLO NC_2 NC_3 VDD VSS bias_loads
* an idle TIA, since its VCM input low-pass loads VCM, which carries a tone
* from the XP gates
Xtia VDD VSS TIN TOUT TOUT VCM IB_TIA FAST EN tia
Ctin TIN VSS 5p
* The buffer keeps the copy off VCM, so a fault in the TIA's own low-pass
* changes the channel and not this fixture.
Ebuf VCMB VSS VCM VSS 1
XRcmf VCMB VCMF VSS rhigh w=0.5u l=270u b=9
XCcmf VCMF VSS cap_cmim w=81.6u l=81.6u
Cw_vcmf VCMF VSS 5f
XRxp VCM VCMX VSS rhigh w=0.5u l=270u b=9
XCxp VCMX VSS cap_cmim w=81.6u l=81.6u
Cw_vcmx VCMX VSS 30f
* The tone ramps in over the first period: a drive that starts at full
* amplitude (fixture 4) stopped the operating point at fast_hot.
Bxn XN VSS v = v(VCMF) - {ax} * sin(2 * pi * 2e4 * time + {px}) * min(time / 50e-6, 1)
Xrefin REF VRY YP YN VSS refin
Xmult VDD VSS VCMX XN YP YN IOUT IB_CORE mult_core
Xlpf IOUTL VZ LPO VSS VDD VSS VSS VSS VSS VSS lpf
Xfollow_vz VDD VSS VZ0 VZ VZ IB_FOLZ EN follower
Xload_vz VZ VSS adc_load
Cw_vcm VCM VSS 150f
Cw_yp YP VSS 30f
Cw_yn YN VSS 30f
Cw_iout IOUT VSS 50f
Cw_vz VZ VSS 80f
.ends
Vrefm REFSM 0 dc 1.5 ac 1 sin(1.5 0.2 20k)
Rrefm REFSM REFM 10k
Xm0 VDD 0 EN REFM IOUTM0 IOUTL0 mult_fixture ax=0
Vmeas0 IOUTM0 IOUTL0 0
Xm1 VDD 0 EN REFM IOUTM1 IOUTL1 mult_fixture ax=15m
Vmeas1 IOUTM1 IOUTL1 0
Xm2 VDD 0 EN REFM IOUTM2 IOUTL2 mult_fixture ax=75m
Vmeas2 IOUTM2 IOUTL2 0
Xm3 VDD 0 EN REFM IOUTM3 IOUTL3 mult_fixture ax=150m
Vmeas3 IOUTM3 IOUTL3 0
* X 90 degrees ahead, for the phase of the product
Xm4 VDD 0 EN REFM IOUTM4 IOUTL4 mult_fixture ax=75m px=1.5707963
Vmeas4 IOUTM4 IOUTL4 0


.control
set wr_singlescale
set wr_vecnames

* Newton and stepping find a wrong point at -40 C (bias_ref not started),
* so the operating point comes from a 1 ms transient with EN high.
optran 0 0 0 1u 1m 0
* reference coupling by AC, from fixture 0
ac dec 20 10 1meg
let hy = v(xm0.yp) - v(xm0.yn)
wrdata ac.txt hy
destroy all

* 2.6 ms, the last 4 periods are measured. The 16 pF refin high-pass
* (0.29 ms) turns on with the reference and moves the tails, and the XP gates
* carry that start on VCMX: at 0.6 ms fixture 0 read -0.67 nA against
* +0.47 nA at 2.6 ms and 3 ms (tt). 0.5 us gives the product constant,
* the cubic term and the offset within 0.05% of 0.25 us.
save xm0.vcm refm xm0.yp xm0.yn xm1.yp xm1.yn xm2.yp xm2.yn xm3.yp xm3.yn refsm vmeas0#branch vmeas1#branch vmeas2#branch vmeas3#branch xm1.xn xm1.vcmf xm2.xn xm2.vcmf xm3.xn xm3.vcmf xm4.yp xm4.yn xm4.xn xm4.vcmf vmeas4#branch
tran 0.5u 2.6m 0 0.5u
let refs = v(refsm)
let vcm0 = v(xm0.vcm)
let y0 = v(xm0.yp) - v(xm0.yn)
let y1 = v(xm1.yp) - v(xm1.yn)
let y2 = v(xm2.yp) - v(xm2.yn)
let y3 = v(xm3.yp) - v(xm3.yn)
let y4 = v(xm4.yp) - v(xm4.yn)
let x1 = v(xm1.xn) - v(xm1.vcmf)
let x2 = v(xm2.xn) - v(xm2.vcmf)
let x3 = v(xm3.xn) - v(xm3.vcmf)
let x4 = v(xm4.xn) - v(xm4.vcmf)
let i0 = i(vmeas0)
let i1 = i(vmeas1)
let i2 = i(vmeas2)
let i3 = i(vmeas3)
let i4 = i(vmeas4)
wrdata mult.txt vcm0 refs y0 y1 y2 y3 y4 x1 x2 x3 x4 i0 i1 i2 i3 i4
.endc
.end
