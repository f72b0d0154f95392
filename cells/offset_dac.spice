* offset_dac: 6-bit two's complement trim current into mult_core's IOUT
.subckt offset_dac VDD VSS IB IOUT B5 B4 B3 B2 B1 B0

* copy of the core bias
* Gate load only on IB. The copy sets the LSB, a sixteenth of its current,
* and follows mult_core's tail current over process and temperature.
XMcopy1 G IB C1 VSS sg13_hv_nmos w=1.1u l=16u ng=1
XMcopy2 C1 IB C2 VSS sg13_hv_nmos w=1.1u l=16u ng=1
XMcopy3 C2 IB C3 VSS sg13_hv_nmos w=1.1u l=16u ng=1
XMcopy4 C3 IB C4 VSS sg13_hv_nmos w=1.1u l=16u ng=1
XMcopy5 C4 IB C5 VSS sg13_hv_nmos w=1.1u l=16u ng=1
XMcopy6 C5 IB C6 VSS sg13_hv_nmos w=1.1u l=16u ng=1
XMcopy7 C6 IB C7 VSS sg13_hv_nmos w=1.1u l=16u ng=1
XMcopy8 C7 IB VSS VSS sg13_hv_nmos w=1.1u l=16u ng=1

* ladder reference, one unit
* The ladder is two units against it, so it carries twice the copy, 32 LSB.
XMref G G VDD VDD sg13_hv_pmos w=2u l=32u ng=1

* M-2M ladder, one unit a leg, two in parallel a rung
* After Bult and Geelen, an inherently linear and compact MOST-only current
* division technique. Every bulk is on VDD, so series and parallel units
* compose exactly and each node halves its current. Long units keep the
* legs' output resistance high, since their drains see IOUT, SD or the dump.
XMleg4 D4 G VDD VDD sg13_hv_pmos w=2u l=32u ng=1
XMrung4a N3 G VDD VDD sg13_hv_pmos w=2u l=32u ng=1
XMrung4b N3 G VDD VDD sg13_hv_pmos w=2u l=32u ng=1
XMleg3 D3 G N3 VDD sg13_hv_pmos w=2u l=32u ng=1
XMrung3a N2 G N3 VDD sg13_hv_pmos w=2u l=32u ng=1
XMrung3b N2 G N3 VDD sg13_hv_pmos w=2u l=32u ng=1
XMleg2 D2 G N2 VDD sg13_hv_pmos w=2u l=32u ng=1
XMrung2a N1 G N2 VDD sg13_hv_pmos w=2u l=32u ng=1
XMrung2b N1 G N2 VDD sg13_hv_pmos w=2u l=32u ng=1
XMleg1 D1 G N1 VDD sg13_hv_pmos w=2u l=32u ng=1
XMrung1a N0 G N1 VDD sg13_hv_pmos w=2u l=32u ng=1
XMrung1b N0 G N1 VDD sg13_hv_pmos w=2u l=32u ng=1
XMleg0 D0 G N0 VDD sg13_hv_pmos w=2u l=32u ng=1
XMterm DT G N0 VDD sg13_hv_pmos w=2u l=32u ng=1

* bit complements
XMinv5p B5N B5 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMinv5n B5N B5 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMinv4p B4N B4 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMinv4n B4N B4 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMinv3p B3N B3 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMinv3n B3N B3 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMinv2p B2N B2 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMinv2n B2N B2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMinv1p B1N B1 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMinv1n B1N B1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMinv0p B0N B0 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMinv0n B0N B0 VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* sign and magnitude steering
* A negative code is its low bits inverted plus the terminator's LSB, all
* sunk through SD. Steering 32 LSB against the other legs instead made the
* step from -1 to 0 hang on the match of the sign leg and its mirror to the
* sum of the others, about an LSB at 1 sigma of mismatch. Here a code's
* error grows with its size.
* B5 sends each leg to U (B5 low) or V (B5 high); U goes to IOUT with the bit
* set, V to SD with it clear, and the other switch of each pair to VSS, so
* no node between switches is left floating.
XMsu4 U4 B5 D4 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsv4 V4 B5N D4 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuo4 IOUT B4N U4 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuz4 VSS B4 U4 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvs4 SD B4 V4 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvz4 VSS B4N V4 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsu3 U3 B5 D3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsv3 V3 B5N D3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuo3 IOUT B3N U3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuz3 VSS B3 U3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvs3 SD B3 V3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvz3 VSS B3N V3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsu2 U2 B5 D2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsv2 V2 B5N D2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuo2 IOUT B2N U2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuz2 VSS B2 U2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvs2 SD B2 V2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvz2 VSS B2N V2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsu1 U1 B5 D1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsv1 V1 B5N D1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuo1 IOUT B1N U1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuz1 VSS B1 U1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvs1 SD B1 V1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvz1 VSS B1N V1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsu0 U0 B5 D0 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsv0 V0 B5N D0 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuo0 IOUT B0N U0 VDD sg13_hv_pmos w=1u l=1u ng=1
XMuz0 VSS B0 U0 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvs0 SD B0 V0 VDD sg13_hv_pmos w=1u l=1u ng=1
XMvz0 VSS B0N V0 VDD sg13_hv_pmos w=1u l=1u ng=1
* terminator to SD for a negative code, to VSS otherwise
XMtn SD B5N DT VDD sg13_hv_pmos w=1u l=1u ng=1
XMtz VSS B5 DT VDD sg13_hv_pmos w=1u l=1u ng=1

* negative codes sunk from IOUT
* mult_core's own output mirror diode A would take the current without a
* sink here, but that means a new port on a drawn cell, so the subtraction
* uses a 1:1 NMOS mirror of the block's own. 128 um2 a device: at w=1u
* l=16u its mismatch put the negative codes of the offset bench's samples off
* by up to 0.8 LSB after the search.
XMsink_d SD SD VSS VSS sg13_hv_nmos w=4u l=32u ng=1
XMsink_o IOUT SD VSS VSS sg13_hv_nmos w=4u l=32u ng=1
* sink gate held at VSS with B5 low, so code 0 leaves IOUT alone
XMsink_off SD B5N VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* wire loads
Cw_g G VSS 20f
Cw_c1 C1 VSS 2f
Cw_c2 C2 VSS 2f
Cw_c3 C3 VSS 2f
Cw_c4 C4 VSS 2f
Cw_c5 C5 VSS 2f
Cw_c6 C6 VSS 2f
Cw_c7 C7 VSS 2f
Cw_n3 N3 VSS 5f
Cw_n2 N2 VSS 5f
Cw_n1 N1 VSS 5f
Cw_n0 N0 VSS 5f
Cw_d4 D4 VSS 5f
Cw_d3 D3 VSS 5f
Cw_d2 D2 VSS 5f
Cw_d1 D1 VSS 5f
Cw_d0 D0 VSS 5f
Cw_dt DT VSS 5f
Cw_u4 U4 VSS 2f
Cw_v4 V4 VSS 2f
Cw_u3 U3 VSS 2f
Cw_v3 V3 VSS 2f
Cw_u2 U2 VSS 2f
Cw_v2 V2 VSS 2f
Cw_u1 U1 VSS 2f
Cw_v1 V1 VSS 2f
Cw_u0 U0 VSS 2f
Cw_v0 V0 VSS 2f
Cw_sd SD VSS 5f
Cw_b5n B5N VSS 5f
Cw_b4n B4N VSS 5f
Cw_b3n B3N VSS 5f
Cw_b2n B2N VSS 5f
Cw_b1n B1N VSS 5f
Cw_b0n B0N VSS 5f
.ends
