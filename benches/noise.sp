lunartone noise: TIA input noise near 20 kHz and output noise below 200 Hz, and the gain that refers it
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-4 vddd=1.2

Vsup VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vpin VDD VDDC 0
Vcath VDD VDDPD 0
* the 5 uA tone starts at 1 ms of the gain transient; the operating point and
* the noise analyses see the DC values of both sines
Xpd IPD VDDPD photodiode idc={idc} itone=5u tonedelay=1m
* noise input: a zero-value current in parallel with the photodiode
Iin VDDPD IPD dc 0 ac 1
Ven ENS 0 {vdd}
Ren ENS EN 1k
Vref REFS 0 sin(1.5 0.2 20k)
Rref REFS REF 10k
Xdut VDDC 0 EN IPD REF OUT VZ VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] detector
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

.control
set wr_singlescale
set wr_vecnames

* the closed restore loop defeats Newton and stepping, so the operating
* point comes from an 8 ms transient, which ngspice repeats for each of the
* three analyses; 20 ms gave the same noise and gain to three digits
optran 0 0 0 1u 8m 0
noise v(xdut.tiao) Iin lin 41 19k 21k
setplot noise1
let tia_in = inoise_spectrum
wrdata noise_tia.txt tia_in
noise v(out, vz) Iin dec 20 1 250
setplot noise3
let out_v = onoise_spectrum
wrdata noise_out.txt out_v

* gain from the settled operating point: no tone, then 5 uA from 1 ms
tran 1u 7m 0 1u
let vo = v(out) - v(vz)
wrdata noise_gain.txt vo
.endc
.end
