* lpf: multiplier load R_L with its gain trim, and 200 Hz output filter
.subckt lpf IOUT VZ LPO VSS VDD G4 G3 G2 G1 G0

* R_L in rppd like Rf, so the gain tracks one resistor type (DR1)
* Code 0 is today's 1.49 Mohm (one rppd, w=0.5u l=366.7u b=7, at tt). The
* trim is a two's complement code, R_L = R0 (1 + 0.0096 code): segments of
* 1, 2, 4 and 8 steps are shorted while their bit is low, and the 16-step
* segment while G4 is high. All segments keep w=0.5u and legs near 56 um so
* that their ratio to the fixed part holds over process and temperature.
* fixed part: R0 less the 16-step segment and the four switches on at code 0
* (about 4 x 45 ohm at tt with VZ near 0.6 V)
XRl IOUT S4 VSS rppd w=0.5u l=354.65u b=6
XRs4 S4 S3 VSS rppd w=0.5u l=55.76u b=7
XRs3 S3 S2 VSS rppd w=0.5u l=55.81u b=3
XRs2 S2 S1 VSS rppd w=0.5u l=55.92u b=1
XRs1 S1 S0 VSS rppd w=0.5u l=56.15u b=0
XRs0 S0 VZ VSS rppd w=0.5u l=27.94u b=0

* The segments sit at the VZ end, within some 0.15 V of VZ at a full reading,
* so NMOS switches with their gates at VDD have 2 V or more of drive. PMOS
* halves were tried and dropped: with the gate at VDD an off PMOS leaked
* 0.16 nA into the chain at fast_hot.
XMs4 S4 G4 S3 VSS sg13_hv_nmos w=40u l=0.45u ng=8
XMs3 S3 G3B S2 VSS sg13_hv_nmos w=40u l=0.45u ng=8
XMs2 S2 G2B S1 VSS sg13_hv_nmos w=40u l=0.45u ng=8
XMs1 S1 G1B S0 VSS sg13_hv_nmos w=40u l=0.45u ng=8
XMs0 S0 G0B VZ VSS sg13_hv_nmos w=40u l=0.45u ng=8

* bit complements
XMi3p G3B G3 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMi3n G3B G3 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMi2p G2B G2 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMi2n G2B G2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMi1p G1B G1 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMi1n G1B G1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMi0p G0B G0 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMi0n G0B G0 VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* C1 stays fixed, so the IOUT pole moves with the code (5.5, 4.6 and
* 3.9 kHz at codes -16, 0 and +15, lpf alone at tt). Nothing needs it to
* hold: the reading is the DC part of IOUT, the 200 Hz filter sets settling
* and bandwidth, and at 40 kHz C1 alone sets IOUT's impedance (within 0.3%
* over the codes), so the product term at OUT does not move.
XC1 IOUT VSS cap_cmim w=118.3u l=118.3u

* 200 Hz at typical, about 125 Hz at slow and cold
XR2 IOUT LPO VSS rhigh w=0.5u l=385u b=15
XC2 LPO VSS cap_cmim w=163u l=163u

* wire loads
Cw_s4 S4 VSS 10f
Cw_s3 S3 VSS 10f
Cw_s2 S2 VSS 10f
Cw_s1 S1 VSS 10f
Cw_s0 S0 VSS 10f
Cw_g3b G3B VSS 10f
Cw_g2b G2B VSS 10f
Cw_g1b G1B VSS 10f
Cw_g0b G0B VSS 10f

.ends
