lunartone dcstep: 5 uA reading and node tones before and after a 20 to 400 uA DC step
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-5 itone=5e-6 vddd=1.2

Vsup VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vpin VDD VDDC 0
Vcath VDD VDDPD 0
Xpd IPD VDDPD photodiode idc={idc} itone={itone}
* 380 uA more at 14 ms with a 1 us edge, once the reading has settled after EN
Istep VDDPD IPD pwl(0 0 14m 0 14.001m 380u)
* EN rises after the operating point: with EN high the closed restore loop has
* no DC solution that ngspice finds reliably
Ven ENS 0 pwl(0 0 100u 0 100.1u {vdd})
Ren ENS EN 1k
Vref REFS 0 sin(1.5 0.2 20k)
Rref REFS REF 10k
Xdut VDDC 0 EN IPD REF OUT VZ VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] detector
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

.control
set wr_singlescale
set wr_vecnames
save vdd out vz ipd xdut.tiao xdut.xchannel.vcm xdut.xchannel.xtia.vcmf xdut.xchannel.xrestore.gate
tran 2u 24m 0 2u
let vo = v(out) - v(vz)
let supply = v(vdd)
let ipd_v = v(ipd)
let tiao = v(xdut.tiao)
let vcm = v(xdut.xchannel.vcm)
let vcmf = v(xdut.xchannel.xtia.vcmf)
let gate = v(xdut.xchannel.xrestore.gate)
wrdata dcstep.txt vo supply ipd_v tiao vcm vcmf gate
.endc
.end
