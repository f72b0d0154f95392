lunartone tonepath: 5 uA tone at the TIA and restore nodes, 20 uA then 400 uA
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-5 itone=5e-6

Vsup VDD 0 {vdd}
Vpin VDD VDDC 0
Vcath VDD VDDPD 0
Xpd IPD VDDPD photodiode idc={idc} itone={itone}
Istep VDDPD IPD pwl(0 0 5m 0 5.001m 380u)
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
save ipd xdut.tiao xdut.xchannel.vcm xdut.xchannel.xtia.vcmf xdut.xchannel.xrestore.gate
tran 0.5u 11.5m 0 0.5u
let tiao = v(xdut.tiao)
let ipd = v(ipd)
let vcm = v(xdut.xchannel.vcm)
let vcmf = v(xdut.xchannel.xtia.vcmf)
let gate = v(xdut.xchannel.xrestore.gate)
wrdata tonepath.txt tiao ipd vcm vcmf gate
.endc
.end
