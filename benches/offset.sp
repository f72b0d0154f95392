lunartone offset: output with no tone, then with 5 uA, and again with no tone at the sample's own offset code
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-4 vddd=1.2
.param offset_step=3.95m

Vsup VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vpin VDD VDDC 0
Vcath VDD VDDPD 0
* The no-tone reading ends at 8.1 ms, 8 ms after EN, when it is within
* 0.05 mV (0.0012 uA) of the reading at 10.1 ms in every sample. The tone
* starts then, in phase with REF; its reading 5 ms later is 0.23% under the
* one 6 ms later, and with it the 30 samples' offset moved by at most 0.003 uA
* (mean -/+ 3 sigma, read from the 30 samples of a scratch .ci/run of 59f6b94
* with pivtol=1e-18), for a fifth of the bench's time; in the CI run of
* c25a0af the offset was -0.878 to +1.066 uA with these windows.
Xpd IPD VDDPD photodiode idc={idc} itone=5u tonedelay=8.1m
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
* At most 2 us a step: the nominal run at tt reads within 0.0001 uA of the
* offset and 0.05% of the gain of a 1 us run.
tran 2u 13.1m 0 2u
let vo = v(out) - v(vz)
wrdata offset.txt vo

* the production search: the code that cancels the no-tone reading
let vo = v(out) - v(vz)
meas tran zero avg vo from=8.05m to=8.1m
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

* The trimmed run starts afresh with the code on the trim inputs, as a part
* would power up after its trim. Stepping the code inside the first run
* stopped a third of the samples with "timestep too small" at the step.
alter @v.xtrim.vo5[pwl] = [ 0 $&o5 1 $&o5 ]
alter @v.xtrim.vo4[pwl] = [ 0 $&o4 1 $&o4 ]
alter @v.xtrim.vo3[pwl] = [ 0 $&o3 1 $&o3 ]
alter @v.xtrim.vo2[pwl] = [ 0 $&o2 1 $&o2 ]
alter @v.xtrim.vo1[pwl] = [ 0 $&o1 1 $&o1 ]
alter @v.xtrim.vo0[pwl] = [ 0 $&o0 1 $&o0 ]
tran 2u 8.1m 0 2u
let vo = v(out) - v(vz)
wrdata offset_trimmed.txt vo
.endc
.end
