lunartone restore_loop: DC-restore loop gain at the sense pin and around C_int
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-5 mode=0 outer=1

Vsup VDD 0 {vdd}
Vcath VDD VDDPD 0
Xpd IPD VDDPD photodiode idc={idc} itone=0
Ven ENS 0 {vdd}
Ren ENS EN 1k
Vref REFS 0 1.5
Rref REFS REF 10k

* channel with both restore loops open
Xdut VDD 0 EN IPD REF OUT VZ TIAO TIAO SENSE AMPO CINT channel
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

* outer loop: TIA output TIAO returns, restore SENSE is the forward side
Vpo SENSE TIAO dc 0 ac {outer*(1-mode)}
Ipo 0 SENSE dc 0 ac {outer*mode}

* integrator loop: OTA output AMPO returns, C_int plate CINT is the forward side
Vpi CINT AMPO dc 0 ac {(1-outer)*(1-mode)}
Ipi 0 CINT dc 0 ac {(1-outer)*mode}

.control
set wr_singlescale
set wr_vecnames
save vdd sense tiao cint ampo xdut.vcm xdut.xrestore.gate vpo#branch vpi#branch

* Plain Newton and stepping fail on this loop (integrator gain times the
* TIA and the sink), so the operating point comes from a 20 ms transient.
optran 0 0 0 1u 20m 0

* This tail starts from the operating point that the AC runs use. The post
* fails if that point is off or still drifts along the tail.
tran 0.5u 1m
let vdd_v = v(vdd)
let tiao_v = v(tiao)
let vcm_v = v(xdut.vcm)
let ampo_v = v(ampo)
let gate_v = v(xdut.xrestore.gate)
wrdata op_tail.txt vdd_v tiao_v vcm_v ampo_v gate_v

* mode 0 drives the probe voltage, mode 1 injects the current
ac dec 20 0.1 10meg
let vf = v(sense)
let vr = v(tiao)
let ip = i(vpo)
wrdata lg_v.txt vf vr ip

alterparam mode=1
reset
ac dec 20 0.1 10meg
let vf = v(sense)
let vr = v(tiao)
let ip = i(vpo)
wrdata lg_i.txt vf vr ip

alterparam outer=0
alterparam mode=0
reset
ac dec 20 0.1 10meg
let vf = v(cint)
let vr = v(ampo)
let ip = i(vpi)
wrdata lgint_v.txt vf vr ip

alterparam mode=1
reset
ac dec 20 0.1 10meg
let vf = v(cint)
let vr = v(ampo)
let ip = i(vpi)
wrdata lgint_i.txt vf vr ip
.endc
.end
