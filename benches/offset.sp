lunartone offset: output with no tone, then with 5 uA, for the sample's own gain
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-4

Vsup VDD 0 {vdd}
Vpin VDD VDDC 0
Vcath VDD VDDPD 0
* the tone starts at 10.1 ms, in phase with REF; the reading 6 ms later is
* within 0.12% of its final value, far closer than the gain needs
Xpd IPD VDDPD photodiode idc={idc} itone=5u tonedelay=10.1m
* EN rises after the operating point: with EN high the closed restore loop has
* no DC solution that ngspice finds reliably
Ven ENS 0 pwl(0 0 100u 0 100.1u {vdd})
Ren ENS EN 1k
Vref REFS 0 sin(1.5 0.2 20k)
Rref REFS REF 10k
Xdut VDDC 0 EN IPD REF OUT VZ detector
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

.control
set wr_singlescale
set wr_vecnames
save out vz
* Written every 2 us, at most 1 us a step. A 2 us step read three mismatch
* samples at tt within 0.0003 uA of their 1 us offsets, but one sample of 30
* stopped with "timestep too small" 20 us after the VCM fast path let go.
tran 2u 16.1m 0 1u
let vo = v(out) - v(vz)
wrdata offset.txt vo
.endc
.end
