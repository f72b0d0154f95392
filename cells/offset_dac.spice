* offset_dac: 6-bit two's complement trim current into mult_core's IOUT
.subckt offset_dac VDD VSS IB IOUT B5 B4 B3 B2 B1 B0

* copy of the core bias
* Gate load only on IB. The copy sets the LSB, a sixteenth of its current,
* and follows mult_core's tail current over process and temperature.
XMcopy1 G IB C1 VSS sg13_hv_nmos w=0.55u l=8u ng=1
XMcopy2 C1 IB C2 VSS sg13_hv_nmos w=0.55u l=8u ng=1
XMcopy3 C2 IB C3 VSS sg13_hv_nmos w=0.55u l=8u ng=1
XMcopy4 C3 IB C4 VSS sg13_hv_nmos w=0.55u l=8u ng=1
XMcopy5 C4 IB C5 VSS sg13_hv_nmos w=0.55u l=8u ng=1
XMcopy6 C5 IB C6 VSS sg13_hv_nmos w=0.55u l=8u ng=1
XMcopy7 C6 IB C7 VSS sg13_hv_nmos w=0.55u l=8u ng=1
XMcopy8 C7 IB VSS VSS sg13_hv_nmos w=0.55u l=8u ng=1

* ladder reference, two units in series
* Half a unit against the ladder's two, so the ladder carries four times
* the copy and the block draws five copies in all, not three.
XMref_a DREF G VDD VDD sg13_hv_pmos w=1u l=16u ng=1
XMref_b G G DREF VDD sg13_hv_pmos w=1u l=16u ng=1

* M-2M ladder, one unit a leg, two in parallel a rung
* After Bult and Geelen, an inherently linear and compact MOST-only current
* division technique. Every bulk is on VDD, so series and parallel units
* compose exactly and each node halves its current. Long units keep the
* legs' output resistance high, since their drains see IOUT or the dump.
XMleg5 D5 G VDD VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung5a N4 G VDD VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung5b N4 G VDD VDD sg13_hv_pmos w=1u l=16u ng=1
XMleg4 D4 G N4 VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung4a N3 G N4 VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung4b N3 G N4 VDD sg13_hv_pmos w=1u l=16u ng=1
XMleg3 D3 G N3 VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung3a N2 G N3 VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung3b N2 G N3 VDD sg13_hv_pmos w=1u l=16u ng=1
XMleg2 D2 G N2 VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung2a N1 G N2 VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung2b N1 G N2 VDD sg13_hv_pmos w=1u l=16u ng=1
XMleg1 D1 G N1 VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung1a N0 G N1 VDD sg13_hv_pmos w=1u l=16u ng=1
XMrung1b N0 G N1 VDD sg13_hv_pmos w=1u l=16u ng=1
XMleg0 D0 G N0 VDD sg13_hv_pmos w=1u l=16u ng=1
XMterm DT G N0 VDD sg13_hv_pmos w=1u l=16u ng=1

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

* steering, to IOUT with the bit set and to VSS otherwise
* A dumping leg's drain sits one PMOS Vgs above VSS, near IOUT, so the legs
* see about the same drain voltage in either state.
XMon4 IOUT B4N D4 VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff4 VSS B4 D4 VDD sg13_hv_pmos w=1u l=1u ng=1
XMon3 IOUT B3N D3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff3 VSS B3 D3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMon2 IOUT B2N D2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff2 VSS B2 D2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMon1 IOUT B1N D1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff1 VSS B1 D1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMon0 IOUT B0N D0 VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff0 VSS B0 D0 VDD sg13_hv_pmos w=1u l=1u ng=1
* always on, so the terminating leg's drain sits where a dumping leg's does
XMdump VSS VSS DT VDD sg13_hv_pmos w=1u l=1u ng=1

* sign bit, 32 LSB sunk from IOUT
* mult_core's own output mirror diode A would take the current without a
* sink here, but that means a new port on a drawn cell, so the subtraction
* uses a 1:1 NMOS mirror of the block's own.
XMon5 SD B5N D5 VDD sg13_hv_pmos w=1u l=1u ng=1
XMoff5 VSS B5 D5 VDD sg13_hv_pmos w=1u l=1u ng=1
XMsink_d SD SD VSS VSS sg13_hv_nmos w=1u l=16u ng=1
XMsink_o IOUT SD VSS VSS sg13_hv_nmos w=1u l=16u ng=1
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
Cw_dref DREF VSS 5f
Cw_n4 N4 VSS 5f
Cw_n3 N3 VSS 5f
Cw_n2 N2 VSS 5f
Cw_n1 N1 VSS 5f
Cw_n0 N0 VSS 5f
Cw_d5 D5 VSS 5f
Cw_d4 D4 VSS 5f
Cw_d3 D3 VSS 5f
Cw_d2 D2 VSS 5f
Cw_d1 D1 VSS 5f
Cw_d0 D0 VSS 5f
Cw_dt DT VSS 5f
Cw_sd SD VSS 5f
Cw_b5n B5N VSS 5f
Cw_b4n B4N VSS 5f
Cw_b3n B3N VSS 5f
Cw_b2n B2N VSS 5f
Cw_b1n B1N VSS 5f
Cw_b0n B0N VSS 5f
.ends
