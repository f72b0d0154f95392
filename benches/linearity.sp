lunartone linearity: detected output against tone amplitude at 200 uA DC
.include $ROOT/cells/detector.spice
.include $ROOT/benches/harness.spice
.param idc=2e-4 itone=0 vddd=1.2

Vsup VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Xtrim OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] 0 trim_inputs
Vpin VDD VDDC 0
Vcath VDD VDDPD 0
Xpd IPD VDDPD photodiode idc={idc} itone={itone}
* EN rises after the operating point: with EN high the closed restore loop has
* no DC solution that ngspice finds reliably
Ven ENS 0 pwl(0 0 100u 0 100.1u {vdd})
Ren ENS EN 1k
Vref REFS 0 sin(1.5 0.2 20k)
Rref REFS REF 10k
* the top cell's channel with a 0 V source between the TIA output stage and
* TIAO, so that the current into Rf and the TIAO load can be saved
Xdut VDDC 0 EN IPD REF OUT VZ AMP TIAO TIAO RAMP RAMP VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] channel
Vtia AMP TIAO 0
Xload_out OUT 0 adc_load
Xload_vz VZ 0 adc_load

.control
set wr_singlescale
set wr_vecnames
save out vz vtia#branch
* tone in nA peak; 10 ms lets the 200 Hz filter settle at slow and cold
foreach na 0 500 1000 2000 5000 10000
  alterparam itone = {$na}e-9
  reset
  tran 2u 10.1m 0 2u
  let vo = v(out) - v(vz)
  let itia = i(vtia)
  wrdata lin_{$na}.txt vo itia
  destroy all
end
.endc
.end
