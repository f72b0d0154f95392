* follower: unity-gain buffer, two-stage Miller with class-AB output
.subckt follower VDD VSS INP INN OUT IB EN

* bias, 0.5 uA pulled from IB
XMb IB IB VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMtail TAIL IB VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMsn BN2 IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMtop XP IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1

* input pair near weak inversion, so that Vsg leaves room for 1.6 V at 3.0 V
* Long devices keep the random offset near 1 mV, which OUT and VZ both carry.
XM1 D1 INN TAIL TAIL sg13_hv_pmos w=16u l=8u ng=2
XM2 XN INP TAIL TAIL sg13_hv_pmos w=16u l=8u ng=2
XM3 D1 D1 VSS VSS sg13_hv_nmos w=6u l=18u ng=1
XM4 XN D1 VSS VSS sg13_hv_nmos w=6u l=18u ng=1

* class-AB bias stacks, 0.25 uA each
XMdn1 BN1 BN1 VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMdn2 BN2 BN2 BN1 VSS sg13_hv_nmos w=4u l=2u ng=1
XMsp BP1 BN1 VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMdp1 BP2 BP2 VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XMdp2 BP1 BP1 BP2 VDD sg13_hv_pmos w=4u l=2u ng=1
XMbot XN BN1 VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* floating class-AB control, 0.125 uA in each device at rest
XMfn XP BN2 XN VSS sg13_hv_nmos w=2u l=2u ng=1
XMfp XN BP1 XP VDD sg13_hv_pmos w=2u l=2u ng=1

* output stage, about 1.2 uA at rest
XMn OUT XN VSS VSS sg13_hv_nmos w=16u l=2u ng=2
XMp OUT XP VDD VDD sg13_hv_pmos w=16u l=2u ng=2

* output stage held off until the block's own bias is up
* With its bias absent (EN low, or the reference still down in a supply
* ramp) the class-AB control leaves XN and XP floating, and both output
* devices conducted, set by leakage alone. HOLD is set by EN low, and by the
* supply ramp through XCho and XChb; a copy of IB clears it. Once clear, its
* pull-up is off, so the hold costs only the copy's current.
* copy, 1/16 of IB, 31 nA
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
XCc1 CC1 OUT cap_cmim w=36u l=36u
XRz1 XN CC1 VSS rppd w=1u l=400u b=0
XCc2 CC2 OUT cap_cmim w=36u l=36u
XRz2 XP CC2 VSS rppd w=1u l=400u b=0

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
.ends
