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
* 5 uA from 10.1 to 22.1 ms: the second source cancels the first
Xpd IPD VDDPD photodiode idc={idc} itone=5u tonedelay=10.1m
Xoff IPD VDDPD photodiode idc=0 itone=-5u tonedelay=22.1m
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

* code 0: no tone until 10.1 ms, 5 uA until 16.1 ms
stop when time > 16.1m
tran 2u 38.1m 0 2u
let vo = v(out) - v(vz)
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
alter v.xtrim.vg4 dc = $&g4
alter v.xtrim.vg3 dc = $&g3
alter v.xtrim.vg2 dc = $&g2
alter v.xtrim.vg1 dc = $&g1
alter v.xtrim.vg0 dc = $&g0

* trimmed: 5 uA until 22.1 ms, no tone until 28.1 ms, then the offset
* DAC at +31 until 33.1 ms and at -32 until 38.1 ms
delete all
stop when time > 28.1m
resume
alter v.xtrim.vo4 dc = $&high
alter v.xtrim.vo3 dc = $&high
alter v.xtrim.vo2 dc = $&high
alter v.xtrim.vo1 dc = $&high
alter v.xtrim.vo0 dc = $&high
delete all
stop when time > 33.1m
resume
alter v.xtrim.vo5 dc = $&high
alter v.xtrim.vo4 dc = 0
alter v.xtrim.vo3 dc = 0
alter v.xtrim.vo2 dc = 0
alter v.xtrim.vo1 dc = 0
alter v.xtrim.vo0 dc = 0
delete all
resume

let vo = v(out) - v(vz)
wrdata gain_trim.txt vo
.endc
.end
