lunartone level_up: eleven shifters and vddd_good through both supply orders and with VDDD absent
.include $ROOT/benches/harness.spice
.include $ROOT/cells/bias_ref.spice
.include $ROOT/cells/level_up.spice
.include $ROOT/cells/vddd_good.spice
.param vddd=1.2

* supplies of each run, set by alterparam: a flag holds a supply up from
* t = 0, otherwise it ramps from its start time (VDD over 1 ms, VDDD over
* 100 us). VDDD passes 0.65 V, below vddd_good's threshold and above the
* shifters', and stays there for vddd_hold.
.param vdd_up=0 vdd_start=10u vddd_up=0 vddd_start=1.4m vddd_hold=1n flip=10m

Vsup VDD 0 pwl(0 {vdd*vdd_up} {vdd_start} {vdd*vdd_up} {vdd_start+1m} {vdd})
Ren VDD EN 1k
Vlogic VDDD 0 pwl(0 {vddd*vddd_up} {vddd_start} {vddd*vddd_up} {vddd_start+50u} 0.65
+ {vddd_start+50u+vddd_hold} 0.65 {vddd_start+100u+vddd_hold} {vddd})

* bias_ref with EN tied to VDD, its IB_TRIM sink on PB
Xbias VDD 0 EN VCM VRY VZ0 IB_TIA IB_RST IB_FOLO IB_FOLZ IB_CORE FAST PB bias_ref
Xloads IB_TIA IB_RST IB_FOLO IB_FOLZ IB_CORE VDD 0 bias_loads
Xgood VDD 0 VDDD EN PB OKB vddd_good

* inputs: a standard cell's output, 2 kohm to VDDD or to VSS, so that any
* current out of an input pin shows in the VDDD supply. The off switches
* leak 1.2 pA each, more than the cells draw from VDDD once settled.
.model drive_up sw(vt=0.5 ron=2k roff=1e12)
.model drive_down sw(vt=-0.5 ron=2k roff=1e12)
* the pattern flips to its complement at flip
Vbit0 P0 0 pwl(0 1 {flip} 1 {flip+1u} 0)
Vbit1 P1 0 pwl(0 0 {flip} 0 {flip+1u} 1)
Vbit2 P2 0 pwl(0 1 {flip} 1 {flip+1u} 0)
Vbit3 P3 0 pwl(0 1 {flip} 1 {flip+1u} 0)
Vbit4 P4 0 pwl(0 0 {flip} 0 {flip+1u} 1)
Vbit5 P5 0 pwl(0 0 {flip} 0 {flip+1u} 1)
Vbit6 P6 0 pwl(0 1 {flip} 1 {flip+1u} 0)
Vbit7 P7 0 pwl(0 0 {flip} 0 {flip+1u} 1)
Vbit8 P8 0 pwl(0 1 {flip} 1 {flip+1u} 0)
Vbit9 P9 0 pwl(0 1 {flip} 1 {flip+1u} 0)
Vbit10 P10 0 pwl(0 0 {flip} 0 {flip+1u} 1)

* bit 0 takes VDDD through Vthr, swept in the DC run to find the input threshold
Vthr VDDD DRV0 0
Sup0 DRV0 IN0 P0 0 drive_up
Sdown0 IN0 0 0 P0 drive_down
Sup1 VDDD IN1 P1 0 drive_up
Sdown1 IN1 0 0 P1 drive_down
Sup2 VDDD IN2 P2 0 drive_up
Sdown2 IN2 0 0 P2 drive_down
Sup3 VDDD IN3 P3 0 drive_up
Sdown3 IN3 0 0 P3 drive_down
Sup4 VDDD IN4 P4 0 drive_up
Sdown4 IN4 0 0 P4 drive_down
Sup5 VDDD IN5 P5 0 drive_up
Sdown5 IN5 0 0 P5 drive_down
Sup6 VDDD IN6 P6 0 drive_up
Sdown6 IN6 0 0 P6 drive_down
Sup7 VDDD IN7 P7 0 drive_up
Sdown7 IN7 0 0 P7 drive_down
Sup8 VDDD IN8 P8 0 drive_up
Sdown8 IN8 0 0 P8 drive_down
Sup9 VDDD IN9 P9 0 drive_up
Sdown9 IN9 0 0 P9 drive_down
Sup10 VDDD IN10 P10 0 drive_up
Sdown10 IN10 0 0 P10 drive_down

* shifters, the supply of shifter 0 through an ammeter
Vsh0 VDD VDD_SH0 0
Xshift0 VDD_SH0 0 IN0 PB OKB OUT0 level_up
Xshift1 VDD 0 IN1 PB OKB OUT1 level_up
Xshift2 VDD 0 IN2 PB OKB OUT2 level_up
Xshift3 VDD 0 IN3 PB OKB OUT3 level_up
Xshift4 VDD 0 IN4 PB OKB OUT4 level_up
Xshift5 VDD 0 IN5 PB OKB OUT5 level_up
Xshift6 VDD 0 IN6 PB OKB OUT6 level_up
Xshift7 VDD 0 IN7 PB OKB OUT7 level_up
Xshift8 VDD 0 IN8 PB OKB OUT8 level_up
Xshift9 VDD 0 IN9 PB OKB OUT9 level_up
Xshift10 VDD 0 IN10 PB OKB OUT10 level_up
Cw_pb PB 0 100f
Cw_okb OKB 0 100f

.control
set wr_singlescale
set wr_vecnames

* thresholds with both supplies steady: bit 0's input swept down from VDDD, then VDDD
alterparam vdd_up=1
alterparam vddd_up=1
reset
dc vthr 0 1.4 2m
wrdata level_up_input.txt in0 out0 vdd
destroy all
dc vlogic 0 1.4 2m
wrdata level_up_vddd.txt okb vdd
destroy all

* VDD ramp, then VDDD 0.4 ms after its end
alterparam vdd_up=0
alterparam vddd_up=0
alterparam vdd_start=10u
alterparam vddd_start=1.4m
reset
save vdd vddd okb vlogic#branch vsh0#branch out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
tran 1u 1.8m 0 1u
let ilogic = i(vlogic)
let ishift = i(vsh0)
wrdata level_up_vdd_first.txt vdd vddd okb ilogic ishift
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
destroy all

* VDDD ramp, then VDD 0.1 ms after its end
alterparam vddd_start=10u
alterparam vdd_start=0.2m
reset
save vdd vddd okb vlogic#branch vsh0#branch out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
tran 1u 1.6m 0 1u
let ilogic = i(vlogic)
let ishift = i(vsh0)
wrdata level_up_vddd_first.txt vdd vddd okb ilogic ishift
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
destroy all

* VDDD absent with VDD up, then held at 0.65 V, then up, then the pattern flips
alterparam vdd_up=1
alterparam vddd_start=0.3m
alterparam vddd_hold=0.2m
alterparam flip=0.9m
reset
save vdd vddd okb vlogic#branch vsh0#branch out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
tran 1u 1.15m 0 1u
let ilogic = i(vlogic)
let ishift = i(vsh0)
wrdata level_up_vddd_absent.txt vdd vddd okb ilogic ishift
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10
destroy all
.endc
.end
