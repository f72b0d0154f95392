lunartone tia_loop: TIA loop gain by injection at the amplifier output, 400 uA DC
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=4e-4 mode=0 vddd=1.2

Vsup VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vcath VDD VDDPD 0
Xpd IPD VDDPD photodiode idc={idc} itone=0
Ven ENS 0 {vdd}
Ren ENS EN 1k
Vref REFS 0 1.5
Rref REFS REF 10k

* channel with the TIA loop opened between its output AMP and TIAO
Xdut VDD 0 EN IPD REF OUT VZ AMP TIAO TIAO RAMP RAMP VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] channel
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

Vprobe TIAO AMP dc 0 ac {1-mode}
Iprobe 0 TIAO dc 0 ac {mode}

.control
set wr_singlescale
set wr_vecnames
save vdd tiao amp ramp xdut.vcm xdut.xrestore.gate vprobe#branch

* the closed restore loop defeats Newton and stepping, so each AC run takes
* its operating point from a transient of its own (optran; a reset turns
* Newton and both steppings back on, so optran follows it). Its 1 us step:
* with the IPD clamp, 1 us once stopped at fast_hot in its first step at the
* photodiode junction and 0.5 us was taken; with pivtol=1e-18 and these
* optran settings 1 us ran at the three corners and both DC levels, with
* the margins of 0.5 us to 0.02 degrees (not rerun at the crossings), and in
* the CI run of c25a0af; signoff's options now carry pivtol=1e-15. 6 ms
* gave the margins of 20 ms within 0.02 degrees at the three corners and
* both DC levels. keepopinfo keeps each run's operating point; the second run's
* transient is 1 ms longer, and the post fails if the first point is off or
* the two differ (the drift along 1 ms).
option keepopinfo
optran 0 0 0 1u 8m 0

* mode 0 drives the probe voltage, mode 1 injects the current
ac dec 20 100 100meg
let vf = v(tiao)
let vr = v(amp)
let ip = i(vprobe)
wrdata lg_v.txt vf vr ip

alterparam mode=1
reset
option keepopinfo
optran 0 0 0 1u 9m 0
ac dec 20 100 100meg
let vf = v(tiao)
let vr = v(amp)
let ip = i(vprobe)
wrdata lg_i.txt vf vr ip

* the two operating points, by the length of their transient
setplot new
let optran_ms = vector(2)
let optran_ms[0] = 8
let optran_ms[1] = 9
let vdd_v = vector(2)
let tiao_v = vector(2)
let vcm_v = vector(2)
let ampo_v = vector(2)
let gate_v = vector(2)
let vdd_v[0] = op1.v(vdd)
let vdd_v[1] = op2.v(vdd)
let tiao_v[0] = op1.v(tiao)
let tiao_v[1] = op2.v(tiao)
let vcm_v[0] = op1.v(xdut.vcm)
let vcm_v[1] = op2.v(xdut.vcm)
let ampo_v[0] = op1.v(ramp)
let ampo_v[1] = op2.v(ramp)
let gate_v[0] = op1.v(xdut.xrestore.gate)
let gate_v[1] = op2.v(xdut.xrestore.gate)
wrdata op_tail.txt vdd_v tiao_v vcm_v ampo_v gate_v
.endc
.end
