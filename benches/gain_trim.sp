lunartone gain_trim: gain search at 5 uA, the trimmed gain, and the offset DAC's reach at the trimmed gain
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-4 vddd=1.2
.param gain_target=43m gain_step=0.009595

Vsup VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vpin VDD VDDC 0
Vcath VDD VDDPD 0
* 5 uA in phase with REF from 10.1 ms in every run
Xpd IPD VDDPD photodiode idc={idc} itone=5u tonedelay=10.1m
Ven ENS 0 pwl(0 0 100u 0 100.1u {vdd})
Ren ENS EN 1k
Vref REFS 0 sin(1.5 0.2 20k)
Rref REFS REF 10k
Xdut VDDC 0 EN IPD REF OUT VZ VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] detector
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load
* search constants as node voltages, since .control cannot read a .param
Vtarget TARGET 0 {gain_target}
Vstep STEP 0 {gain_step}

.control
set wr_singlescale
set wr_vecnames
save out vz vddd target step
* Each run starts afresh with its codes on the trim inputs, as a part would
* power up after its trim. Codes stepped inside one run stopped it with
* "timestep too small" at the step.

* code 0: no tone until 10.1 ms, 5 uA until 16.1 ms
tran 2u 16.1m 0 2u
let vo = v(out) - v(vz)
wrdata gain_code0.txt vo
meas tran zero avg vo from=10.05m to=10.1m
meas tran tone avg vo from=16.05m to=16.1m
let gain = (tone - zero) / 5
let target = v(target)[0]
let lsb = v(step)[0]
let code = floor((target / gain - 1) / lsb + 0.5)
if code > 15
  let code = 15
end
if code < -16
  let code = -16
end
let word = code
if code < 0
  let word = code + 32
end
let high = v(vddd)[length(v(vddd)) - 1]
let g4 = (floor(word / 16) - 2 * floor(word / 32)) * high
let g3 = (floor(word / 8) - 2 * floor(word / 16)) * high
let g2 = (floor(word / 4) - 2 * floor(word / 8)) * high
let g1 = (floor(word / 2) - 2 * floor(word / 4)) * high
let g0 = (word - 2 * floor(word / 2)) * high
print code lsb gain > gain_code.txt
alter @v.xtrim.vg4[pwl] = [ 0 $&g4 1 $&g4 ]
alter @v.xtrim.vg3[pwl] = [ 0 $&g3 1 $&g3 ]
alter @v.xtrim.vg2[pwl] = [ 0 $&g2 1 $&g2 ]
alter @v.xtrim.vg1[pwl] = [ 0 $&g1 1 $&g1 ]
alter @v.xtrim.vg0[pwl] = [ 0 $&g0 1 $&g0 ]

* the trimmed gain
tran 2u 16.1m 0 2u
let vo = v(out) - v(vz)
wrdata gain_trimmed.txt vo

* the offset DAC at +31, then at -32, no tone
let high = v(vddd)[length(v(vddd)) - 1]
alter @v.xtrim.vo4[pwl] = [ 0 $&high 1 $&high ]
alter @v.xtrim.vo3[pwl] = [ 0 $&high 1 $&high ]
alter @v.xtrim.vo2[pwl] = [ 0 $&high 1 $&high ]
alter @v.xtrim.vo1[pwl] = [ 0 $&high 1 $&high ]
alter @v.xtrim.vo0[pwl] = [ 0 $&high 1 $&high ]
tran 2u 10.1m 0 2u
let vo = v(out) - v(vz)
wrdata gain_offset_up.txt vo
let high = v(vddd)[length(v(vddd)) - 1]
alter @v.xtrim.vo5[pwl] = [ 0 $&high 1 $&high ]
alter @v.xtrim.vo4[pwl] = [ 0 0 1 0 ]
alter @v.xtrim.vo3[pwl] = [ 0 0 1 0 ]
alter @v.xtrim.vo2[pwl] = [ 0 0 1 0 ]
alter @v.xtrim.vo1[pwl] = [ 0 0 1 0 ]
alter @v.xtrim.vo0[pwl] = [ 0 0 1 0 ]
tran 2u 10.1m 0 2u
let vo = v(out) - v(vz)
wrdata gain_offset_down.txt vo
.endc
.end
