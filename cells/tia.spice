* tia: two-stage Miller transimpedance amplifier with class-AB output
.subckt tia VDD VSS IN OUT FB VCM IB FAST EN

* bias, 1 uA pulled from IB
XMb IB IB VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMtail TAIL IB VDD VDD sg13_hv_pmos w=4u l=4u ng=2
XMsn BN2 IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMtop XP IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1

* input pair, IN on the diode side so that OUT falls as current enters IN
XM1 D1 IN TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
XM2 XN VCMF TAIL TAIL sg13_hv_pmos w=4u l=2u ng=1
XM3 D1 D1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM4 XN D1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* class-AB bias stacks, 0.5 uA each
XMdn1 BN1 BN1 VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMdn2 BN2 BN2 BN1 VSS sg13_hv_nmos w=4u l=2u ng=1
XMsp BP1 BN1 VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMdp1 BP2 BP2 VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMdp2 BP1 BP1 BP2 VDD sg13_hv_pmos w=4u l=2u ng=1
XMbot XN BN1 VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* floating class-AB control, 0.25 uA in each device at rest
XMfn XP BN2 XN VSS sg13_hv_nmos w=2u l=2u ng=1
XMfp XN BP1 XP VDD sg13_hv_pmos w=2u l=2u ng=1

* output stage near weak inversion, about 3.5 uA at rest
* The output resistance 1/gm must stay well below Rf, because it feeds
* through Rf and adds phase lag at 20 kHz beyond that of the loop gain.
XMn OUT XN VSS VSS sg13_hv_nmos w=24u l=2u ng=4
XMp OUT XP VDD VDD sg13_hv_pmos w=24u l=2u ng=4

* output stage held off until the block's own bias is up
* With its bias absent (EN low, or the reference still down in a supply
* ramp) the class-AB control leaves XN and XP floating, and both output
* devices conducted, set by leakage alone. HOLD is set by EN low, and by the
* supply ramp through XCho and XChb; a copy of IB clears it. Once clear, its
* pull-up is off, so the hold costs only the copy's current.
* copy, 1/16 of IB, 62 nA
XMhc HC IB VDD VDD sg13_hv_pmos w=0.5u l=16u ng=1
XMhd HC HC VSS VSS sg13_hv_nmos w=1u l=8u ng=1
* 32 times the copy against at most 0.4 uA through XRhp at bcs and 3.6 V
XMhm HOLD HC VSS VSS sg13_hv_nmos w=8u l=2u ng=1
XRhp VDD HR VSS rhigh w=0.5u l=328u b=10
XMhr HOLD HOLDB HR VDD sg13_hv_pmos w=1u l=1u ng=1
XMhe HOLD EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMhip HOLDB HOLD VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XMhin HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XCho HOLD VDD cap_cmim w=8u l=8u
XChb HOLDB VSS cap_cmim w=8u l=8u
XMhn XN HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMhp XP HOLDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
* the floating pair's gates too, else XMfp conducts from XP to XN
XMhbp BP1 HOLDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMhbn BN2 HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* Miller compensation on both output gates
* Rz (150 kohm) is well above 1/gm of the output stage, so its zero gives
* lead near the 1 MHz crossover instead of only cancelling the RHP zero.
XCc1 CC1 OUT cap_cmim w=19u l=19u
XRz1 XN CC1 VSS rppd w=1u l=580u b=0
XCc2 CC2 OUT cap_cmim w=19u l=19u
XRz2 XP CC2 VSS rppd w=1u l=580u b=0

* VCM through a 2 kHz low-pass: VCM carries some 5 mV of tone from the
* mult_core input gates, and IPD would follow it, so the sink's output
* conductance, which grows with the DC current, would add tone current (DR10)
XRcm VCM VCMF VSS rhigh w=0.5u l=270u b=9
XCcm VCMF VSS cap_cmim w=81.6u l=81.6u
* VCM comes up in a few us while bias_ref's fast path holds it; without the
* bypass VCMF lagged by 80 us and the TIA woke railed, so the acquisition
* overdrove the sink
XScm VCM FAST VCMF VSS sg13_hv_nmos w=1u l=1u ng=1

* IN clamp and standby path
* Nothing else takes the photocurrent while the restore sink is off (EN low,
* wake-up, or a large DC step before the sink catches up), and IN would rise
* onto the photodiode's forward junction above VDD. The clamp conducts from
* about 1.1 V above VCMF, so with EN low (VCMF near VSS) it holds IN at 0.6 to
* 1.8 V at 20 and 400 uA, and through a 400 uA step at 2.43 V at most. The body at VDD adds
* threshold, so at rest it leaks 10 pA at fast_hot and adds no tone or noise.
XMcl VSS VCMF IN VDD sg13_hv_pmos w=40u l=0.5u ng=4

* feedback, Rf = 18 kohm
* Most of the untrimmed offset is the mismatch of mult_core's signal pairs,
* a current at IOUT that does not scale with Rf, so the offset referred to the
* tone falls as Rf rises. 15 kohm left the 30-sample offset at tt at 1.35 to
* 1.53 uA of 1.5 from one draw to the next; 18 kohm takes a sixth off, and R_L
* is cut to keep the gain. The 10 uA tone is then 180 mV at XN.
XRf FB IN VSS rppd w=1u l=69.6u b=0
XCf FB IN cap_cmim w=12u l=12u

* wire loads
Cw_tail TAIL VSS 10f
Cw_d1 D1 VSS 10f
Cw_xn XN VSS 20f
Cw_xp XP VSS 20f
Cw_cc1 CC1 VSS 10f
Cw_cc2 CC2 VSS 10f
Cw_bn1 BN1 VSS 10f
Cw_bn2 BN2 VSS 5f
Cw_bp1 BP1 VSS 5f
Cw_bp2 BP2 VSS 5f
Cw_ib IB VSS 10f
Cw_out OUT VSS 20f
Cw_hc HC VSS 5f
Cw_hold HOLD VSS 10f
Cw_holdb HOLDB VSS 10f
Cw_hr HR VSS 5f
Cw_vcmf VCMF VSS 5f
.ends
