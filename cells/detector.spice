* lunartone detector top: blocks and inter-block wire loads
.subckt detector VDD VSS EN IPD REF OUT VZ
Xchannel VDD VSS EN IPD REF OUT VZ TIAO TIAO TIAO RAMP RAMP channel
.ends

* the same channel with its two loops brought out: the TIA output AMP drives
* TIAO, and the restore integrator's output AMPO drives C_int's plate CINT;
* the loop benches open them with a probe, the top ties them
.subckt channel VDD VSS EN IPD REF OUT VZ AMP TIAO SENSE AMPO CINT

Xbias VDD_BIAS VSS EN VCM VRY VZ0 BIAS_TIA BIAS_RST BIAS_FOLO BIAS_FOLZ BIAS_CORE FAST IB_TRIM bias_ref
Xtia VDD_TIA VSS IPD AMP TIAO VCM IB_TIA FAST EN tia
Xrestore VDD_RST VSS EN IPD SENSE VCM IB_RST AMPO CINT FAST restore
Xrefin REF VRY YP YN VSS refin
Xmult VDD_CORE VSS VCMX TIAO YP YN IOUT IB_CORE mult_core
Xlpf IOUT VZ LPO VSS VDD VSS VSS VSS VSS VSS lpf
Xfollow_out VDD_FOLO VSS LPO OUT OUT IB_FOLO EN follower
Xfollow_vz VDD_FOLZ VSS VZ0 VZ VZ IB_FOLZ EN follower

* supply current probes, read by the start and start-up benches
Vdd_bias VDD VDD_BIAS 0
Vdd_tia VDD VDD_TIA 0
Vdd_rst VDD VDD_RST 0
Vdd_core VDD VDD_CORE 0
Vdd_folo VDD VDD_FOLO 0
Vdd_folz VDD VDD_FOLZ 0

* bias current probes, read by the start-up bench
Vib_tia BIAS_TIA IB_TIA 0
Vib_rst BIAS_RST IB_RST 0
Vib_folo BIAS_FOLO IB_FOLO 0
Vib_folz BIAS_FOLZ IB_FOLZ 0
Vib_core BIAS_CORE IB_CORE 0

* XP takes VCM through a copy of the TIA's own VCM low-pass, so supply ripple
* on VCM reaches both multiplier inputs alike and cancels (DR23). Taking XP
* from VCMF instead would put the XP gates' tone on the TIA reference (DR10).
XRxp VCM VCMX VSS rhigh w=0.5u l=270u b=9
XCxp VCMX VSS cap_cmim w=81.6u l=81.6u
XSxp VCM FAST VCMX VSS sg13_hv_nmos w=1u l=1u ng=1

* wire loads, estimated from a 300 um by 300 um floorplan
Cw_ipd IPD VSS 150f
Cw_tiao TIAO VSS 100f
Cw_vcm VCM VSS 150f
Cw_vcmx VCMX VSS 30f
Cw_fast FAST VSS 30f
Cw_vry VRY VSS 50f
Cw_yp YP VSS 30f
Cw_yn YN VSS 30f
Cw_iout IOUT VSS 50f
Cw_lpo LPO VSS 30f
Cw_ampo AMPO VSS 20f
Cw_out OUT VSS 50f
Cw_vz VZ VSS 80f
Cw_vz0 VZ0 VSS 50f
Cw_ibt IB_TIA VSS 30f
Cw_ibr IB_RST VSS 30f
Cw_ibo IB_FOLO VSS 30f
Cw_ibz IB_FOLZ VSS 30f
Cw_ibc IB_CORE VSS 30f

.ends
