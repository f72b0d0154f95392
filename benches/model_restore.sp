lunartone model_restore: integrator, sink gate and sink law for the channel model
.include $ROOT/benches/harness.spice
.param idc=2e-4

Vsup VDD 0 {vdd}
Ven ENS 0 {vdd}
Ren ENS EN 1k

* The TIA is ideal here (IN held at VCM, SENSE = VCM - Rf i), so
* the loop has a DC solution and the AC ratios give the integrator, the
* gate low-pass and the sink transconductance at each DC current. SENSE is
* limited to 0.5 V either way of VCM because Newton otherwise finds a point
* with SENSE at -14 V and every junction on it forward.
Xbr VDD 0 EN VCMR VRYR VZ0R IBR_TIA IBR_RST IBR_FOLO IBR_FOLZ IBR_CORE FAST IB_TRIM_NC bias_ref
Xlr IBR_TIA NC_R1 IBR_FOLO IBR_FOLZ IBR_CORE VDD 0 bias_loads
Xr VDD 0 EN SINKR SENSER VCMR IBR_RST AMPOR AMPOR FAST restore
Idcr VDD INR {idc}
Vsinkr INR SINKR 0
Ebufr VCMRB 0 VCMR 0 1
Vtiar INR VCMRB 0
Btiar SENSEH 0 v = v(VCMRB) - 0.5 * tanh(3e4 * i(Vtiar))
Vinjr SENSEH SENSER dc 0 ac 1
Cwr_ampo AMPOR 0 20f


.control
set wr_singlescale
set wr_vecnames

* Newton and stepping find a wrong point at -40 C (bias_ref not started),
* so the operating point comes from a 10 ms transient with EN high. Its
* 1 us step: with the timed VCM start in bias_ref, 0.5 us stops at tt and
* -40 C, while 1 us and 0.25 us reach the same sink currents at every pair
* of corner and temperature that the model and the sweeps use.
optran 0 0 0 1u 10m 0
foreach na 20000 200000 400000
  alterparam idc = {$na}e-9
  reset
  op
  let isink = i(vsinkr)
  let sense_v = v(senser)
  let ampo_v = v(ampor)
  wrdata restore_op_{$na}.txt isink sense_v ampo_v
  ac dec 10 10 100k
  let ampo = v(ampor)
  let sense = v(senser)
  let gate = v(xr.gate)
  let isink = i(vsinkr)
  wrdata restore_ac_{$na}.txt ampo sense gate isink
  destroy all
end
.endc
.end
