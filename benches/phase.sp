lunartone phase: readings with no tone, 5 uA with REF in phase and 90 degrees ahead, and no tone with 10 mV of supply ripple
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-4 itone=0 refphase=0 ripple=0 vddd=1.2

* 20 kHz on VDD in phase with REF; the photodiode cathode rides on it too
Vsup VDD 0 sin({vdd} {ripple} 20k)
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vcath VDD VDDPD 0
Xpd IPD VDDPD photodiode idc={idc} itone={itone}
* EN rises after the operating point: with EN high the closed restore loop has
* no DC solution that ngspice finds reliably
Ven ENS 0 pwl(0 0 100u 0 100.1u {vdd})
Ren ENS EN 1k
Vref REFS 0 sin(1.5 0.2 20k 0 0 {refphase})
Rref REFS REF 10k
Xdut VDD 0 EN IPD REF OUT VZ VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] detector
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

.control
set wr_singlescale
set wr_vecnames
save out vz

* Each reading is taken 10.1 ms after a fresh start, so the offset's own slow
* settling is the same in all four and drops out of the differences.
alterparam itone = 0
reset
tran 2u 10.1m 0 2u
let vo = v(out) - v(vz)
wrdata phase_off.txt vo
destroy all

alterparam itone = 5e-6
reset
tran 2u 10.1m 0 2u
let vo = v(out) - v(vz)
wrdata phase_in.txt vo
destroy all

alterparam refphase = 90
reset
tran 2u 10.1m 0 2u
let vo = v(out) - v(vz)
wrdata phase_quad.txt vo
destroy all

alterparam itone = 0
alterparam refphase = 0
alterparam ripple = 10m
reset
tran 2u 10.1m 0 2u
let vo = v(out) - v(vz)
wrdata ripple_on.txt vo
.endc
.end
