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

* the closed restore loop defeats Newton and stepping, so the operating
* point comes from an 8 ms transient, which ngspice repeats for the tail and
* each AC run. Its 0.5 us step: with the IPD clamp, 1 us stops at fast_hot in
* its first step at the photodiode junction, while 0.5 us runs at the three
* corners and the four crossings with the same margin as 1 us wherever both
* ran. 6 ms gave the margins of 20 ms within 0.02 degrees at the three
* corners and both DC levels, with 15 uV of drift along the tail at slow_cold.
optran 0 0 0 0.5u 8m 0

* This tail starts from the operating point that the AC runs use. The post
* fails if that point is off or still drifts along the tail.
tran 1u 1m
let vdd_v = v(vdd)
let tiao_v = v(tiao)
let vcm_v = v(xdut.vcm)
let ampo_v = v(ramp)
let gate_v = v(xdut.xrestore.gate)
wrdata op_tail.txt vdd_v tiao_v vcm_v ampo_v gate_v

* mode 0 drives the probe voltage, mode 1 injects the current
ac dec 20 100 100meg
let vf = v(tiao)
let vr = v(amp)
let ip = i(vprobe)
wrdata lg_v.txt vf vr ip

alterparam mode=1
reset
ac dec 20 100 100meg
let vf = v(tiao)
let vr = v(amp)
let ip = i(vprobe)
wrdata lg_i.txt vf vr ip
.endc
.end
