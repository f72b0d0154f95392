* mult_core: four-quadrant multiplier of two cross-coupled PMOS OTAs
.subckt mult_core VDD VSS XP XN YP YN IOUT IB

* tail bias, 1.25 uA in, 2.5 uA out to each side
XMbias IB IB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMtail1 TSP IB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMtail2 TSP IB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMtail3 TSN IB VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMtail4 TSN IB VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* tail transconductor, I0 = 2.5 uA each side, degenerated (DR11): the split
* current per volt of (YP - YN) is 1/(2 Rd + 2/gm); without Rd it was all
* 2/gm, weak-inversion and proportional to T, and the channel gain fell
* 35% from -40 to 85 C. Rd of 36 kohm carries about 60% of the drive at
* 27 C; w60 keeps 1/gm small, and l1 is enough since both drains sit on
* fold diodes that do not move with the signal
XMyp FP YP TSP VSS sg13_hv_nmos w=60u l=1u ng=1
XMyn FN YN TSN VSS sg13_hv_nmos w=60u l=1u ng=1
* Rd, 140 squares of rppd (36 kohm, +170 ppm/K) each, one layer for both
XRdp TSP TM VSS rppd w=0.5u l=70u b=0
XRdn TSN TM VSS rppd w=0.5u l=70u b=0

* fold mirrors into the OTA tails
XMfp_d FP FP VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XMfp_o T1 FP VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XMfn_d FN FN VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XMfn_o T2 FN VDD VDD sg13_hv_pmos w=2u l=8u ng=1

* signal pairs, cross-coupled drains; 1.25 uA each, Vov about 0.45 V;
* 160 um2 a device, since their Vos difference is the largest offset term
XM1a A XP T1 T1 sg13_hv_pmos w=8u l=20u ng=1
XM1b IOUT XN T1 T1 sg13_hv_pmos w=8u l=20u ng=1
XM2a IOUT XP T2 T2 sg13_hv_pmos w=8u l=20u ng=1
XM2b A XN T2 T2 sg13_hv_pmos w=8u l=20u ng=1

* output mirror, wide-swing cascode so that A near 0.8 V and IOUT near 0.6 V
* still copy within 0.02% (DR7); the cascode gates share the tail-bias diode
* bottom pair at 1150 um2 each, for 0.1% copy error at 1 sigma
XMoa NA A VSS VSS sg13_hv_nmos w=48u l=24u ng=1
XMca A IB NA VSS sg13_hv_nmos w=16u l=2u ng=1
XMob NB A VSS VSS sg13_hv_nmos w=48u l=24u ng=1
XMcb IOUT IB NB VSS sg13_hv_nmos w=16u l=2u ng=1
.ends
