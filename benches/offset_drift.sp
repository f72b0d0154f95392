lunartone offset_drift: offset code found at 27 C, then the offset with that code at -40 and 85 C
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-4 vddd=1.2
.param offset_step=3.95m

Vsup VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vpin VDD VDDC 0
Vcath VDD VDDPD 0
* 5 uA in phase with REF from 10.1 ms, for each temperature's own gain
Xpd IPD VDDPD photodiode idc={idc} itone=5u tonedelay=10.1m
* EN rises after the operating point: with EN high the closed restore loop has
* no DC solution that ngspice finds reliably
Ven ENS 0 pwl(0 0 100u 0 100.1u {vdd})
Ren ENS EN 1k
Vref REFS 0 sin(1.5 0.2 20k)
Rref REFS REF 10k
Xdut VDDC 0 EN IPD REF OUT VZ VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] detector
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load
* the offset DAC's step at OUT at tt, which the trim search divides by
Vstep STEP 0 {offset_step}

.control
set wr_singlescale
set wr_vecnames
save out vz vddd step
* Every run restarts from an operating point at its temperature. reset would
* draw the mismatch afresh, so the runs follow each other without it.

* search at 27 C, as production would trim
set temp=27
tran 2u 10.1m 0 2u
let vo = v(out) - v(vz)
meas tran zero avg vo from=10.05m to=10.1m
let lsb = v(step)[0]
let code = floor(-zero / lsb + 0.5)
if code > 31
  let code = 31
end
if code < -32
  let code = -32
end
let word = code
if code < 0
  let word = code + 64
end
let high = v(vddd)[length(v(vddd)) - 1]
let o5 = (floor(word / 32) - 2 * floor(word / 64)) * high
let o4 = (floor(word / 16) - 2 * floor(word / 32)) * high
let o3 = (floor(word / 8) - 2 * floor(word / 16)) * high
let o2 = (floor(word / 4) - 2 * floor(word / 8)) * high
let o1 = (floor(word / 2) - 2 * floor(word / 4)) * high
let o0 = (word - 2 * floor(word / 2)) * high
print code lsb zero > offset_code.txt
let vo = v(out) - v(vz)
wrdata offset_27.txt vo
alter @v.xtrim.vo5[pwl] = [ 0 $&o5 1 $&o5 ]
alter @v.xtrim.vo4[pwl] = [ 0 $&o4 1 $&o4 ]
alter @v.xtrim.vo3[pwl] = [ 0 $&o3 1 $&o3 ]
alter @v.xtrim.vo2[pwl] = [ 0 $&o2 1 $&o2 ]
alter @v.xtrim.vo1[pwl] = [ 0 $&o1 1 $&o1 ]
alter @v.xtrim.vo0[pwl] = [ 0 $&o0 1 $&o0 ]

* the same code, cold and hot
set temp=-40
tran 2u 16.1m 0 2u
let vo = v(out) - v(vz)
wrdata offset_cold.txt vo
set temp=85
tran 2u 16.1m 0 2u
let vo = v(out) - v(vz)
wrdata offset_hot.txt vo
.endc
.end
