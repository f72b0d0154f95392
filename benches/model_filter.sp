lunartone model_filter: R_L, filter poles and followers for the channel model
.include $ROOT/benches/harness.spice

Vsup VDD 0 {vdd}
Ven ENS 0 {vdd}
Ren ENS EN 1k

* a DC current into IOUT, swept
Xbf VDD 0 EN VCMF VRYF VZ0F IBF_TIA IBF_RST IBF_FOLO IBF_FOLZ IBF_CORE FAST IB_TRIM_NC bias_ref
Xlf IBF_TIA IBF_RST NC_F1 NC_F2 IBF_CORE VDD 0 bias_loads
Iinf 0 IOUTF dc 0 ac 1
Xlpff IOUTF VZF LPOF 0 VDD 0 0 0 0 0 lpf
Xfollow_outf VDD 0 LPOF OUTF OUTF IBF_FOLO EN follower
Xfollow_vzf VDD 0 VZ0F VZF VZF IBF_FOLZ EN follower
Xload_outf OUTF 0 adc_load
Xload_vzf VZF 0 adc_load
Cwf_iout IOUTF 0 50f
Cwf_lpo LPOF 0 30f
Cwf_out OUTF 0 50f
Cwf_vz VZF 0 80f


.control
set wr_singlescale
set wr_vecnames

* Newton and stepping find a wrong point at -40 C (bias_ref not started),
* so the operating point comes from a 20 ms transient with EN high, long
* enough for R2 C2 at -40 C.
optran 0 0 0 1u 20m 0
op
let vz0_v = v(vz0f)
wrdata op.txt vz0_v
ac dec 20 10 1meg
let zf = v(lpof)
let zi = v(ioutf)
wrdata ac.txt zf zi
destroy all

* DC transfer with 0 to 0.4 uA into IOUT, point by point because a DC
* sweep does not take its first point from the transient
foreach na 0 100 200 400
  alter iinf dc = {$na}e-9
  op
  let rl_v = v(ioutf) - v(vzf)
  let lpo_v = v(lpof)
  let out_v = v(outf)
  let vz_v = v(vzf)
  let vz0_v = v(vz0f)
  wrdata dc_{$na}.txt rl_v lpo_v out_v vz_v vz0_v
end
.endc
.end
