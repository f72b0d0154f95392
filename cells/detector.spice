* lunartone detector top: blocks and inter-block wire loads
.subckt detector VDD VSS EN IPD REF OUT VZ VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0]
Xchannel VDD VSS EN IPD REF OUT VZ TIAO TIAO TIAO RAMP RAMP VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0] channel
.ends

* the same channel with its two loops brought out: the TIA output AMP drives
* TIAO, and the restore integrator's output AMPO drives C_int's plate CINT;
* the loop benches open them with a probe, the top ties them
.subckt channel VDD VSS EN IPD REF OUT VZ AMP TIAO SENSE AMPO CINT VDDD OFFSET[5] OFFSET[4] OFFSET[3] OFFSET[2] OFFSET[1] OFFSET[0] GAIN[4] GAIN[3] GAIN[2] GAIN[1] GAIN[0]

Xbias VDD_BIAS VSS EN VCM VRY VZ0 BIAS_TIA BIAS_RST BIAS_FOLO BIAS_FOLZ BIAS_CORE FAST IB_TRIM bias_ref
Xtia VDD_TIA VSS IPD AMP TIAO VCM IB_TIA FAST EN tia
Xrestore VDD_RST VSS EN IPD SENSE VCM IB_RST AMPO CINT FAST restore
Xrefin REF VRY YP YN VSS refin
Xmult VDD_CORE VSS VCMX TIAO YP YN IOUT IB_CORE mult_core
Xlpf IOUT VZ LPO VSS VDD_TRIM GNS4 GNS3 GNS2 GNS1 GNS0 lpf
Xfollow_out VDD_FOLO VSS LPO OUT OUT IB_FOLO EN follower
Xfollow_vz VDD_FOLZ VSS VZ0 VZ VZ IB_FOLZ EN follower

* trim: VDDD-good, a level shifter a bit, offset DAC on IOUT, R_L trim in lpf
Xgood VDD_TRIM VSS VDDD EN IB_TRIM OKB vddd_good
Xshift_o5 VDD_TRIM VSS OFFSET[5] IB_TRIM OKB OFS5 level_up
Xshift_o4 VDD_TRIM VSS OFFSET[4] IB_TRIM OKB OFS4 level_up
Xshift_o3 VDD_TRIM VSS OFFSET[3] IB_TRIM OKB OFS3 level_up
Xshift_o2 VDD_TRIM VSS OFFSET[2] IB_TRIM OKB OFS2 level_up
Xshift_o1 VDD_TRIM VSS OFFSET[1] IB_TRIM OKB OFS1 level_up
Xshift_o0 VDD_TRIM VSS OFFSET[0] IB_TRIM OKB OFS0 level_up
Xshift_g4 VDD_TRIM VSS GAIN[4] IB_TRIM OKB GNS4 level_up
Xshift_g3 VDD_TRIM VSS GAIN[3] IB_TRIM OKB GNS3 level_up
Xshift_g2 VDD_TRIM VSS GAIN[2] IB_TRIM OKB GNS2 level_up
Xshift_g1 VDD_TRIM VSS GAIN[1] IB_TRIM OKB GNS1 level_up
Xshift_g0 VDD_TRIM VSS GAIN[0] IB_TRIM OKB GNS0 level_up
Xdac VDD_TRIM VSS IB_CORE IOUT OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 offset_dac

* supply current probes, read by the start and start-up benches
Vdd_bias VDD VDD_BIAS 0
Vdd_tia VDD VDD_TIA 0
Vdd_rst VDD VDD_RST 0
Vdd_core VDD VDD_CORE 0
Vdd_folo VDD VDD_FOLO 0
Vdd_folz VDD VDD_FOLZ 0
Vdd_trim VDD VDD_TRIM 0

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
* trim inputs, from the register at the edge of the block
Cw_offset5 OFFSET[5] VSS 50f
Cw_offset4 OFFSET[4] VSS 50f
Cw_offset3 OFFSET[3] VSS 50f
Cw_offset2 OFFSET[2] VSS 50f
Cw_offset1 OFFSET[1] VSS 50f
Cw_offset0 OFFSET[0] VSS 50f
Cw_gain4 GAIN[4] VSS 50f
Cw_gain3 GAIN[3] VSS 50f
Cw_gain2 GAIN[2] VSS 50f
Cw_gain1 GAIN[1] VSS 50f
Cw_gain0 GAIN[0] VSS 50f
Cw_vddd VDDD VSS 50f
Cw_ibtrim IB_TRIM VSS 100f
Cw_okb OKB VSS 60f
Cw_ofs5 OFS5 VSS 20f
Cw_ofs4 OFS4 VSS 20f
Cw_ofs3 OFS3 VSS 20f
Cw_ofs2 OFS2 VSS 20f
Cw_ofs1 OFS1 VSS 20f
Cw_ofs0 OFS0 VSS 20f
Cw_gns4 GNS4 VSS 20f
Cw_gns3 GNS3 VSS 20f
Cw_gns2 GNS2 VSS 20f
Cw_gns1 GNS1 VSS 20f
Cw_gns0 GNS0 VSS 20f

.ends
