* restore: DC-restore integrator, photocurrent sink and enable preset
.subckt restore VDD VSS EN IN SENSE VCM IB AMPO CINT

* bias mirror, 0.25 uA in
XMpb IB IB VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMtail TAIL IB VDD VDD sg13_hv_pmos w=4u l=10u ng=2

* integrator OTA, SUM is the inverting input
XMinp MIR VREF TAIL TAIL sg13_hv_pmos w=10u l=4u ng=1
XMinn AMPO SUM TAIL TAIL sg13_hv_pmos w=10u l=4u ng=1
XMmd MIR MIR VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMmo AMPO MIR VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* VCM carries about 2% of the TIAO tone (gate coupling in the TIA and mult_core).
* The sink would turn that into tone current scaled by G_sink, so the OTA
* takes VCM through a 500 Hz low-pass. PRE bypasses it so that VREF is up
* by the end of the preset.
XRref VCM VREF VSS rhigh w=0.5u l=328u b=39
XCref VREF VSS cap_cmim w=71u l=71u
XSref VCM PRE VREF VSS sg13_hv_nmos w=1u l=1u ng=1

* R_int C_int = 1.7 ms (42.5 Mohm, 40 pF)
XRint SENSE SUM VSS rhigh w=0.5u l=328u b=39
XCint SUM CZ cap_cmim w=163.3u l=163.3u

* 150 kohm, about 1/gm of the OTA, in series with C_int: without it the
* integrator's right-half-plane zero near 27 kHz puts an in-phase term on the
* sink current at 20 kHz, 3% of the tone at 400 uA against 1.4% at 20 uA
XRz CZ CINT VSS rppd w=0.5u l=72u b=3

* extra load on the OTA output puts its own loop's crossover near 150 kHz,
* well below the TIA's, which it would otherwise meet at about 400 kHz
XCload AMPO VSS cap_cmim w=45u l=45u

* sink gate low-pass near 2.8 kHz: the integrator output still carries
* about 0.6 mV of tone, which the sink turns into tone current in proportion
* to G_sink, so the reading would move with the DC current (DR10). The pole
* leaves at least 69 degrees of loop margin at the highest corner.
XRg AMPO GATE VSS rhigh w=0.5u l=306u b=11
XCg GATE VSS cap_cmim w=59.4u l=59.4u

* photocurrent sink, degenerated so that G_sink stays 0.27 to 0.64 mS
XMsink IN GATE SRC VSS sg13_hv_nmos w=200u l=0.5u ng=20
XRs SRC VSS VSS rppd w=10u l=46u b=0

* enable logic
XMenbp ENB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMenbn ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMendp END ENB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMendn END ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* while EN is low the sink is off and C_int is shorted
XSoff AMPO ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSoffg GATE ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSclr SUM ENB CINT VSS sg13_hv_nmos w=0.5u l=1u ng=1

* one-shot, about 50 us: DLY is precharged while EN is low and runs down
* through rhigh after EN rises. It rests at VSS with EN high, so the
* operating point never has to cross the Schmitt hysteresis.
XMpch DLY END VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRdly DLY DIS VSS rhigh w=0.5u l=324u b=9
XSdis DIS END VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XCdly DLY VSS cap_cmim w=57.7u l=57.7u

* Schmitt inverter, long channels to limit crowbar current on the slow edge
XMsp1 SX DLY VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XMsp2 DLYB DLY SX VDD sg13_hv_pmos w=1u l=2u ng=1
XMsp3 VSS DLYB SX VDD sg13_hv_pmos w=1u l=1u ng=1
XMsn1 SY DLY VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMsn2 DLYB DLY SY VSS sg13_hv_nmos w=0.5u l=2u ng=1
XMsn3 VDD DLYB SY VSS sg13_hv_nmos w=0.5u l=1u ng=1

* PRE = EN and not timed out
XMnp1 NOR ENB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMnp2 PRE DLYB NOR VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMnn1 PRE ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMnn2 PRE DLYB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMpbp PREB PRE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMpbn PREB PRE VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* replica of the sink at 1:100, fed 4 uA only during the preset
XMrf RF IB VDD VDD sg13_hv_pmos w=32u l=10u ng=4
XSrf RF PREB REPG VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMrep REPG REPG RSRC VSS sg13_hv_nmos w=2u l=0.5u ng=1
XRrep RSRC VSS VSS rppd w=0.5u l=233u b=0

* preset switches: sink gate to the replica, SUM held at VCM so that C_int
* takes the preset voltage and the OTA starts balanced
XSpg AMPO PRE REPG VSS sg13_hv_nmos w=2u l=0.5u ng=1
XSpgg GATE PRE REPG VSS sg13_hv_nmos w=2u l=0.5u ng=1
XSps SUM PRE VREF VSS sg13_hv_nmos w=0.5u l=1u ng=1

* wire loads
Cw_sum SUM VSS 20f
Cw_cz CZ VSS 20f
Cw_vref VREF VSS 10f
Cw_tail TAIL VSS 10f
Cw_mir MIR VSS 10f
Cw_src SRC VSS 30f
Cw_gate GATE VSS 20f
Cw_enb ENB VSS 5f
Cw_end END VSS 5f
Cw_dly DLY VSS 5f
Cw_dlyb DLYB VSS 5f
Cw_sx SX VSS 5f
Cw_sy SY VSS 5f
Cw_preb PREB VSS 10f
Cw_pre PRE VSS 10f
Cw_nor NOR VSS 5f
Cw_dis DIS VSS 5f
Cw_rf RF VSS 10f
Cw_repg REPG VSS 10f
Cw_rsrc RSRC VSS 5f
.ends
