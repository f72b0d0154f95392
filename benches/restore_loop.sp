lunartone restore_loop: DC-restore loop gain at the sense pin and around C_int
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-5 mode=0 outer=1 acq=0 vddd=1.2

Vsup VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vcath VDD VDDPD 0
Xpd IPD VDDPD photodiode idc={idc} itone=0
Ven ENS 0 {vdd}
Ren ENS EN 1k
Vref REFS 0 1.5
Rref REFS REF 10k

* channel with both restore loops open
Xdut VDD 0 EN IPD REF OUT VZ TIAO TIAO SENSE AMPO CINT VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] channel
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

* Acquisition hold: 10 kohm from VDD onto the one-shot's timing node keeps
* DLYB low and PRE high. It exists only in the acquisition runs, because
* even 1e15 ohm there moved the steady runs' transient operating point enough
* to stop it with "timestep too small" at tt.
.if (acq == 1)
Rhold VDD xdut.xrestore.dly 10k
.endif

* outer loop: TIA output TIAO returns, restore SENSE is the forward side
Vpo SENSE TIAO dc 0 ac {outer*(1-mode)}
Ipo 0 SENSE dc 0 ac {outer*mode}

* integrator loop: OTA output AMPO returns, C_int plate CINT is the forward side
Vpi CINT AMPO dc 0 ac {(1-outer)*(1-mode)}
Ipi 0 CINT dc 0 ac {(1-outer)*mode}

.control
set wr_singlescale
set wr_vecnames
save vdd sense tiao cint ampo xdut.vcm xdut.xrestore.gate xdut.xrestore.pre vpo#branch vpi#branch

* Plain Newton and stepping fail on this loop (integrator gain times the
* TIA and the sink), so each AC run takes its operating point from an 8 ms
* transient of its own (optran; a reset turns Newton and both steppings back
* on, so optran follows every reset). 20 ms gave the same corner and margins
* at the three corners and both DC levels. keepopinfo keeps each run's
* operating point; the last run's transient is 1 ms longer, and the post fails
* if the first point is off or the two differ (the drift along 1 ms).
option keepopinfo
optran 0 0 0 1u 8m 0

* mode 0 drives the probe voltage, mode 1 injects the current
ac dec 20 0.1 10meg
let vf = v(sense)
let vr = v(tiao)
let ip = i(vpo)
wrdata lg_v.txt vf vr ip

alterparam mode=1
reset
option keepopinfo
optran 0 0 0 1u 8m 0
ac dec 20 0.1 10meg
let vf = v(sense)
let vr = v(tiao)
let ip = i(vpo)
wrdata lg_i.txt vf vr ip

alterparam outer=0
alterparam mode=0
reset
option keepopinfo
optran 0 0 0 1u 8m 0
ac dec 20 0.1 10meg
let vf = v(cint)
let vr = v(ampo)
let ip = i(vpi)
wrdata lgint_v.txt vf vr ip

alterparam mode=1
reset
option keepopinfo
optran 0 0 0 1u 9m 0
ac dec 20 0.1 10meg
let vf = v(cint)
let vr = v(ampo)
let ip = i(vpi)
wrdata lgint_i.txt vf vr ip

* the steady state's operating points, by the length of their transient
setplot new
let optran_ms = vector(2)
let optran_ms[0] = 8
let optran_ms[1] = 9
let vdd_v = vector(2)
let tiao_v = vector(2)
let vcm_v = vector(2)
let ampo_v = vector(2)
let gate_v = vector(2)
let pre_v = vector(2)
let vdd_v[0] = op1.v(vdd)
let vdd_v[1] = op4.v(vdd)
let tiao_v[0] = op1.v(tiao)
let tiao_v[1] = op4.v(tiao)
let vcm_v[0] = op1.v(xdut.vcm)
let vcm_v[1] = op4.v(xdut.vcm)
let ampo_v[0] = op1.v(ampo)
let ampo_v[1] = op4.v(ampo)
let gate_v[0] = op1.v(xdut.xrestore.gate)
let gate_v[1] = op4.v(xdut.xrestore.gate)
let pre_v[0] = op1.v(xdut.xrestore.pre)
let pre_v[1] = op4.v(xdut.xrestore.pre)
wrdata op_tail.txt vdd_v tiao_v vcm_v ampo_v gate_v pre_v

* Acquisition state, PRE held high. Its loop is about 22 times faster, so
* 3 ms of transient reaches the operating point once VCM's fast path has
* let go (1.7 ms at most); the last run's is again 1 ms longer.
alterparam acq=1
alterparam outer=1
alterparam mode=0
reset
option keepopinfo
optran 0 0 0 1u 3m 0
ac dec 20 0.1 10meg
let vf = v(sense)
let vr = v(tiao)
let ip = i(vpo)
wrdata lgacq_v.txt vf vr ip

alterparam mode=1
reset
option keepopinfo
optran 0 0 0 1u 3m 0
ac dec 20 0.1 10meg
let vf = v(sense)
let vr = v(tiao)
let ip = i(vpo)
wrdata lgacq_i.txt vf vr ip

alterparam outer=0
alterparam mode=0
reset
option keepopinfo
optran 0 0 0 1u 3m 0
ac dec 20 0.1 10meg
let vf = v(cint)
let vr = v(ampo)
let ip = i(vpi)
wrdata lgacqint_v.txt vf vr ip

alterparam mode=1
reset
option keepopinfo
optran 0 0 0 1u 4m 0
ac dec 20 0.1 10meg
let vf = v(cint)
let vr = v(ampo)
let ip = i(vpi)
wrdata lgacqint_i.txt vf vr ip

* the acquisition state's operating points
setplot new
let optran_ms = vector(2)
let optran_ms[0] = 3
let optran_ms[1] = 4
let vdd_v = vector(2)
let tiao_v = vector(2)
let vcm_v = vector(2)
let ampo_v = vector(2)
let gate_v = vector(2)
let pre_v = vector(2)
let vdd_v[0] = op5.v(vdd)
let vdd_v[1] = op8.v(vdd)
let tiao_v[0] = op5.v(tiao)
let tiao_v[1] = op8.v(tiao)
let vcm_v[0] = op5.v(xdut.vcm)
let vcm_v[1] = op8.v(xdut.vcm)
let ampo_v[0] = op5.v(ampo)
let ampo_v[1] = op8.v(ampo)
let gate_v[0] = op5.v(xdut.xrestore.gate)
let gate_v[1] = op8.v(xdut.xrestore.gate)
let pre_v[0] = op5.v(xdut.xrestore.pre)
let pre_v[1] = op8.v(xdut.xrestore.pre)
wrdata op_tail_acq.txt vdd_v tiao_v vcm_v ampo_v gate_v pre_v
.endc
.end
