lunartone phase: readings of a 5 uA tone with REF in phase and 90 degrees ahead, and the offset
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-4 itone=0 refphase=0

Vsup VDD 0 {vdd}
Vcath VDD VDDPD 0
Xpd IPD VDDPD photodiode idc={idc} itone={itone}
* EN rises after the operating point: with EN high the closed restore loop has
* no DC solution that ngspice finds reliably
Ven ENS 0 pwl(0 0 100u 0 100.1u {vdd})
Ren ENS EN 1k
Vref REFS 0 sin(1.5 0.2 20k 0 0 {refphase})
Rref REFS REF 10k
Xdut VDD 0 EN IPD REF OUT VZ detector
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

.control
set wr_singlescale
set wr_vecnames
save out vz

* Written every 2 us, at most 1 us a step: with a 2 us step the ripple run
* at slow_cold stopped with "timestep too small" as the TIA's output stage
* was released 19 us after EN, and ran through at 1 us.
* Each reading is taken 10.1 ms after a fresh start, so the offset's own slow
* settling is the same in all three and drops out of the differences.
alterparam itone = 0
reset
tran 2u 10.1m 0 1u
let vo = v(out) - v(vz)
wrdata phase_off.txt vo
destroy all

alterparam itone = 5e-6
reset
tran 2u 10.1m 0 1u
let vo = v(out) - v(vz)
wrdata phase_in.txt vo
destroy all

alterparam refphase = 90
reset
tran 2u 10.1m 0 1u
let vo = v(out) - v(vz)
wrdata phase_quad.txt vo
.endc
.end
