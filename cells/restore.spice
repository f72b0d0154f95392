* restore: DC-restore integrator, photocurrent sink and enable-time acquisition
.subckt restore VDD VSS EN IN SENSE VCM IB AMPO CINT FAST

* bias mirror, 0.25 uA in, 0.5 uA tail
XMpb IB IB VDD VDD sg13_hv_pmos w=2u l=10u ng=1
XMtail TAIL IB VDD VDD sg13_hv_pmos w=4u l=10u ng=2

* tail boost during acquisition, 1.5 uA
* A railed TIA drives about 1.2 uA into SUM through R_acq at tt, and up to
* 1.9 uA at fast_hot, where R_acq is 1.29 Mohm. The 0.5 uA tail alone cannot
* sink that, and the sink gate then rose with SUM instead of falling.
XMboost BOOST IB VDD VDD sg13_hv_pmos w=12u l=10u ng=6
XSboost TAIL PREB BOOST VDD sg13_hv_pmos w=2u l=0.5u ng=1

* integrator OTA, SUM is the inverting input
XMinp MIR VREF TAIL TAIL sg13_hv_pmos w=10u l=4u ng=1
XMinn AMPO SUM TAIL TAIL sg13_hv_pmos w=10u l=4u ng=1
XMmd MIR MIR VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMmo AMPO MIR VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* VCM carries some 6% of the TIAO tone, from the mult_core input gates.
* The sink would turn that into tone current scaled by G_sink, so the OTA
* takes VCM through a 500 Hz low-pass. The low-pass is bypassed until the
* end of acquisition, also while asleep, because C_ref switched in at wake-up
* pulled VCM down by some 40%. XSrefs is kept weak: as a 1u/1u switch it made
* the 20 ms transient operating point of restore_loop stop at tt and 20 uA.
XRref VCM VREF VSS rhigh w=0.5u l=328u b=39
XCref VREF VSS cap_cmim w=71u l=71u
XSref VCM PRE VREF VSS sg13_hv_nmos w=1u l=1u ng=1
XSrefs VCM ENB VREF VSS sg13_hv_nmos w=0.5u l=2u ng=1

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

* sink gate low-pass near 2.5 kHz: the integrator output still carries
* about 0.6 mV of tone, which the sink turns into tone current in proportion
* to G_sink, so the reading would move with the DC current (DR10). The pole
* leaves about 69 degrees of loop margin at 400 uA (68.7 at fast_hot).
XRg AMPO GATE VSS rhigh w=0.5u l=306u b=11
XCg GATE VSS cap_cmim w=59.4u l=59.4u

* photocurrent sink, degenerated so that G_sink stays 0.27 to 0.64 mS
XMsink IN GATE SRC VSS sg13_hv_nmos w=200u l=0.5u ng=20
XRs SRC VSS VSS rppd w=10u l=46u b=0

* wake on the block's own bias
* The OTA gets its bias 60 to 200 us after EN at slow_cold. Until then
* nothing drives AMPO, and the acquisition path would charge the sink gate
* from the unbiased TIA output through C_int. WAKEB therefore stays high
* until a copy of IB, about 0.12 uA, outpulls the 12 Mohm rhigh pull-up.
XMwkp WKD IB VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XMwkd WKD WKD VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMwkn WAKEB WKD VSS VSS sg13_hv_nmos w=8u l=10u ng=1
XRwk VDD WAKEB VSS rhigh w=0.5u l=328u b=10
XMwken WAKEB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* enable logic, END high once awake
* Long channels, as in every gate here: WAKEB falls as slowly as the bias
* comes up, and at 0.5 um the gates drew spikes of up to 140 uA on a ramp.
XMendp END WAKEB VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMendn END WAKEB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMenbp ENB END VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMenbn ENB END VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1

* until then the sink is off and SUM is held at VREF
* C_int then carries VREF with AMPO at VSS, so the OTA wakes balanced. Cleared
* to 0 V instead, it would first have to lift the sink gate by about VREF,
* far above its final value at 20 uA.
XSoff AMPO ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSoffg GATE ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSclr SUM ENB VREF VSS sg13_hv_nmos w=0.5u l=1u ng=1

* one-shot, 100 to 300 us: DLY is precharged while asleep and runs down
* through rhigh after wake-up. It rests at VSS with EN high, so the
* operating point never has to cross the Schmitt hysteresis.
XMpch DLY END VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XRdly DLY DIS VSS rhigh w=0.5u l=324u b=9
XSdis DIS END DIS2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
* The one-shot starts once bias_ref's fast path has let go of VCM. On a
* supply ramp acquisition otherwise ended with VDD still rising, C_int
* carried the next 0.2 V of VREF onto AMPO, and the sink overshot by some
* 40 uA, which the TIA sourced from VDD until the slow loop caught up.
XSdis2 DIS2 FASTN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMfnp FASTN FAST VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMfnn FASTN FAST VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XCdly DLY VSS cap_cmim w=100u l=100u

* Schmitt inverter, long channels to limit crowbar current on the slow edge
XMsp1 SX DLY VDD VDD sg13_hv_pmos w=1u l=16u ng=1
XMsp2 DLYB DLY SX VDD sg13_hv_pmos w=1u l=16u ng=1
XMsp3 VSS DLYB SX VDD sg13_hv_pmos w=1u l=8u ng=1
XMsn1 SY DLY VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1
XMsn2 DLYB DLY SY VSS sg13_hv_nmos w=0.5u l=16u ng=1
XMsn3 VDD DLYB SY VSS sg13_hv_nmos w=0.5u l=8u ng=1

* PRE = awake and not timed out
XMnp1 NOR ENB VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMnp2 PRE DLYB NOR VDD sg13_hv_pmos w=2u l=4u ng=1
XMnn1 PRE ENB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMnn2 PRE DLYB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMpbp PREB PRE VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMpbn PREB PRE VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1

* fast acquisition while PRE is high
* A fixed sink preset from a 400 uA replica overdrove the sink at 20 uA and
* held the TIA at its upper rail for about 400 us at slow_cold. Instead,
* R_acq (1.97 Mohm) in parallel with R_int makes the loop 22.6 times faster
* for the length of the one-shot, and the sink gate low-pass is bypassed.
XSacq SENSE PRE ACQ VSS sg13_hv_nmos w=1u l=0.5u ng=1
XRacq ACQ SUM VSS rhigh w=0.5u l=304u b=1
XSgate AMPO PRE GATE VSS sg13_hv_nmos w=2u l=0.5u ng=1

* acquisition damping, R_d and C_d on AMPO while PRE is high
* With R_acq in, the path through the sink and the TIA back into SUM is some
* 20 times stronger, and the integrator loop came close to its 60 degrees at
* 400 uA and hot (design notes, restore). R_d (rppd, 100 kohm) is about the
* reactance of AMPO's own 8.5 pF at the 150 to 250 kHz crossover, so the
* branch adds phase there, and C_d (10 pF) is larger than those 8.5 pF. The
* switch (2.2 to 4.1 kohm on at the corners and crossings) sits on the
* capacitor side. Placed next to AMPO, it left a node of a few fF between
* itself and R_d, which its charge pulled down by 50 mV within nanoseconds
* as acquisition ended, and the startup bench stopped there with "timestep
* too small" (tt, 8e3049b, schematic). C_d is cleared while asleep, as AMPO
* is, so that an old charge does not preset the sink gate at wake-up.
XRd AMPO DMP VSS rppd w=0.5u l=48u b=3
XSdamp DMP PRE DMC VSS sg13_hv_nmos w=1u l=0.5u ng=1
XCd DMC VSS cap_cmim w=81.6u l=81.6u
XSdclr DMC ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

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
Cw_pre PRE VSS 10f
Cw_preb PREB VSS 10f
Cw_boost BOOST VSS 10f
Cw_nor NOR VSS 5f
Cw_dis DIS VSS 5f
Cw_dis2 DIS2 VSS 5f
Cw_fastn FASTN VSS 5f
Cw_wkd WKD VSS 5f
Cw_wakeb WAKEB VSS 10f
Cw_acq ACQ VSS 5f
Cw_dmp DMP VSS 5f
Cw_dmc DMC VSS 10f
.ends
