lunartone startup: bias currents into the blocks after EN rises and after a slow supply ramp
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-4 itone=0 ramp=0 vddd=1.2

* ramp=0: supply steady, EN edge at 20 us; ramp=1: supply and EN ramp together over 1 ms
Vsup VDD 0 pwl(0 {vdd*(1-ramp)} 1m {vdd})
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vpin VDD VDDC 0
Vcath VDD VDDPD 0
Xpd IPD VDDPD photodiode idc={idc} itone={itone}
Ven ENS ENR pwl(0 0 20u 0 20.1u {vdd*(1-ramp)})
Venr ENR 0 pwl(0 0 1m {vdd*ramp})
Ren ENS EN 1k
Vref REFS 0 sin(1.5 0.2 20k)
Rref REFS REF 10k
Xdut VDDC 0 EN IPD REF OUT VZ VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] detector
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

.control
set wr_singlescale
set wr_vecnames
save vdd en xdut.xchannel.fast
+ v.xdut.xchannel.vib_tia#branch v.xdut.xchannel.vib_rst#branch v.xdut.xchannel.vib_folo#branch
+ v.xdut.xchannel.vib_folz#branch v.xdut.xchannel.vib_core#branch vpin#branch
+ v.xdut.xchannel.vdd_bias#branch v.xdut.xchannel.vdd_tia#branch v.xdut.xchannel.vdd_rst#branch
+ v.xdut.xchannel.vdd_core#branch v.xdut.xchannel.vdd_folo#branch v.xdut.xchannel.vdd_folz#branch

* Each run goes on for some 0.5 ms after the VCM fast path lets go, which is
* 1.7 ms after EN, or 2.4 ms into the ramp, at ss_3v6_cold_wcs.
alterparam ramp=0
reset
tran 0.5u 2.2m 0 0.5u
let supply = v(vdd)
let enable = v(en)
let fast_path = v(xdut.xchannel.fast)
let ib_tia = i(v.xdut.xchannel.vib_tia)
let ib_rst = i(v.xdut.xchannel.vib_rst)
let ib_folo = i(v.xdut.xchannel.vib_folo)
let ib_folz = i(v.xdut.xchannel.vib_folz)
let ib_core = i(v.xdut.xchannel.vib_core)
wrdata startup_en.txt supply enable fast_path ib_tia ib_rst ib_folo ib_folz ib_core
destroy all

alterparam ramp=1
reset
tran 0.5u 3m 0 0.5u
let supply = v(vdd)
let enable = v(en)
let fast_path = v(xdut.xchannel.fast)
let ib_tia = i(v.xdut.xchannel.vib_tia)
let ib_rst = i(v.xdut.xchannel.vib_rst)
let ib_folo = i(v.xdut.xchannel.vib_folo)
let ib_folz = i(v.xdut.xchannel.vib_folz)
let ib_core = i(v.xdut.xchannel.vib_core)
let idd = i(vpin)
let idd_bias = i(v.xdut.xchannel.vdd_bias)
let idd_tia = i(v.xdut.xchannel.vdd_tia)
let idd_rst = i(v.xdut.xchannel.vdd_rst)
let idd_core = i(v.xdut.xchannel.vdd_core)
let idd_folo = i(v.xdut.xchannel.vdd_folo)
let idd_folz = i(v.xdut.xchannel.vdd_folz)
wrdata startup_ramp.txt supply enable fast_path ib_tia ib_rst ib_folo ib_folz ib_core
+ idd idd_bias idd_tia idd_rst idd_core idd_folo idd_folz
.endc
.end
