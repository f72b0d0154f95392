* bias_ref: beta-multiplier reference, constant-overdrive core bias and reference taps
.subckt bias_ref VDD VSS EN VCM VRY VZ0 IB_TIA IB_RST IB_FOLO IB_FOLZ IB_CORE FAST IB_TRIM

* enable inverter
XMen_p ENB EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMen_n ENB EN VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* beta multiplier, 0.25 uA a branch, 4:1 NMOS pair
XM1 VN VN VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XM2 VP VN SR VSS sg13_hv_nmos w=8u l=8u ng=4
XM3 VP VP VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XM4 VN VP VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XRb SR VSS VSS rppd w=0.5u l=644u b=0

* start-up inverter on VN, supplied from VCM so that it draws nothing once VN is up
XMsu_p SU VN VCM VCM sg13_hv_pmos w=1u l=8u ng=1
XMsu_n SU VN VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMst VP SU VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* bias off while EN is low
XMoff_p VP EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff_n VN ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* sink outputs, ratios 4, 1, 2, 2 to XM1
XMtia IB_TIA VN VSS VSS sg13_hv_nmos w=8u l=8u ng=4
XMrst IB_RST VN VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMfolo IB_FOLO VN VSS VSS sg13_hv_nmos w=4u l=8u ng=2
XMfolz IB_FOLZ VN VSS VSS sg13_hv_nmos w=4u l=8u ng=2
* about 13 nA at tt for the level shifters' pull-ups, a sixteenth of a branch by W/L
XMtrim IB_TRIM VN VSS VSS sg13_hv_nmos w=0.5u l=32u ng=1

* sink outputs to VDD while EN is low
* Left floating, they came out of the supply ramp partly on and decayed over
* milliseconds, with every mirror in the blocks still conducting.
XMoff_tia IB_TIA EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff_rst IB_RST EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff_folo IB_FOLO EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff_folz IB_FOLZ EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff_trim IB_TRIM EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1

* reference divider, 0.5 uA, gated at the top; VCM is ratiometric to VDD
XMdiv DT ENB VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XRd1 DT VCM VSS rhigh w=0.5u l=1570u b=0
XRd2 VCM VZ0 VSS rhigh w=0.5u l=270.5u b=0
XRd3 VZ0 VOV VSS rhigh w=0.5u l=182.1u b=0
XRd4 VOV VSS VSS rhigh w=0.5u l=223.7u b=0
XCcm VCM VSS cap_cmim w=58u l=58u

* VCM fast path
* In the channel VCM carries restore's C_ref and C_int while restore is
* asleep, some 53 pF behind the divider's 1.3 Mohm, and the core bias follows
* VCM. We drive VCM from a replica divider of an eighteenth of the resistance
* until the timer runs out, then let go, so that VCM keeps its own impedance
* and filtering once started. With the TIA and XP low-passes bypassed while
* FAST is high, its 77 kohm settles VCM in a few us. A fiftieth drew 25 uA at
* tt and 37 uA at fast_hot, more than half of the supply ramp's peak.
* XMvt's current into VOV lifts VCM 1.5% above the bare ratio, so the replica
* tap sits at 0.3055 of FT instead of 0.3011. A 50x copy of XMvt_i into the
* replica did the same, but its gate on VP kicked every sink at the switching.
* XMdiv scaled by 18, so that both tops drop alike
XMfs_p FT FASTB VDD VDD sg13_hv_pmos w=36u l=1u ng=4
XRf1 FT FTAP VSS rhigh w=2u l=369.28u b=0
XRf2 FTAP VSS VSS rhigh w=2u l=162.47u b=0
* well under the replica's 77 kohm at slow_cold
XMfs_n FTAP FAST VCM VSS sg13_hv_nmos w=4u l=1u ng=1

* fast-path timer
* TM is held at VSS while EN is low and charged by a copy of the bias, so the
* timer runs from the moment the reference is up, 0.8 to 1.7 ms. With EN tied
* to VDD the reference is up 0.4 ms into a 1 ms supply ramp at fast_hot, and
* the fast path must still hold VCM when the ramp ends.
* 12.5 nA, a twentieth of a branch
XMtc TM VP VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1
XMtr TM ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XCtm TM VSS cap_cmim w=70u l=70u

* Schmitt inverter on the slow timer ramp
* Long channels, eight times the usual: TM rises at about 2 V/ms, and with
* l of 1 and 2 um XMtn3 and XMtn1 drew up to 40 uA from VDD on the way to the
* threshold. The ratios, and so the thresholds, are those of the short cell.
XMtp1 TX TM VDD VDD sg13_hv_pmos w=1u l=16u ng=1
XMtp2 RUN TM TX VDD sg13_hv_pmos w=1u l=16u ng=1
XMtp3 VSS RUN TX VDD sg13_hv_pmos w=1u l=8u ng=1
XMtn1 TY TM VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1
XMtn2 RUN TM TY VSS sg13_hv_nmos w=0.5u l=16u ng=1
XMtn3 VDD RUN TY VSS sg13_hv_nmos w=0.5u l=8u ng=1

* FAST = EN and RUN
* long channels too, since RUN still crosses the middle in about 2 us
XMfa_p1 FASTB RUN VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMfa_p2 FASTB EN VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMfa_n1 FASTB RUN FN VSS sg13_hv_nmos w=1u l=4u ng=1
XMfa_n2 FN EN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMfb_p FAST FASTB VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMfb_n FAST FASTB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1

* VRY rides on two thresholds, so it follows the tail-pair Vgs rather than VDD
* and holds mult_core's tail node near 0.53 V at every corner.
XRy1 DT VRY VSS rhigh w=0.5u l=2918u b=0
XRy2 VRY ND VSS rhigh w=0.5u l=802u b=0
XMry1 ND ND NM VSS sg13_hv_nmos w=40u l=4u ng=4
XMry2 NM NM VSS VSS sg13_hv_nmos w=40u l=4u ng=4

* constant overdrive
* G sits one threshold (XMvt, 25 nA) above VOV, so XMov and the mult_core input
* diode run near 0.35 V of overdrive whatever uCox and Vt do. VOV itself follows VDD.
XMvt_i G VP VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
XMvt G G VOV VSS sg13_hv_nmos w=20u l=8u ng=2
XMov PC G VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMpc PC PC VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XMcore IB_CORE PC VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XMoff_g G ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMoff_pc PC EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1

* wire loads
Cw_enb ENB VSS 10f
Cw_vn VN VSS 30f
Cw_vp VP VSS 20f
Cw_sr SR VSS 10f
Cw_su SU VSS 5f
Cw_dt DT VSS 10f
Cw_vov VOV VSS 10f
Cw_nd ND VSS 10f
Cw_nm NM VSS 10f
Cw_g G VSS 15f
Cw_pc PC VSS 10f
Cw_ft FT VSS 20f
Cw_ftap FTAP VSS 10f
Cw_tm TM VSS 5f
Cw_tx TX VSS 5f
Cw_ty TY VSS 5f
Cw_run RUN VSS 5f
Cw_fn FN VSS 5f
Cw_fastb FASTB VSS 10f
Cw_fast FAST VSS 10f
.ends
