# Design notes

Design failures met while building the channel, each with its cause and fix.
Figures come from schematic runs in ngspice at the typical corner, made with
each block's own scratch decks, unless a line names a corner or a bench.

## mult_core

**Summing node left open.** The first netlist wired the crosswise drains of the
second pair to a node B that nothing else used, so half of the product never
reached the output mirror and the core gave a quarter of its gain with a large
feedthrough of X. The drains of M1b and M2a now meet at IOUT and those of M1a
and M2b at the mirror input A.

**Output mirror offset.** A plain NMOS mirror with L = 20 um left 9.2 nA of
IOUT with no input (0.74 uA of tone), because its diode sits near 1.1 V and
IOUT near 0.6 V, and lambda of the hv NMOS at that length is still about
0.01/V. A wide-swing cascode mirror (w 16u, l 8u below, l 2u cascodes on the
tail-bias diode) holds the copy within 0.014% at 0.6 V at tt, ss and ff, and
the zero-input output is 0.71 nA (about 0.06 uA of tone). Scratch runs of
mult_core alone with ideal stimulus.

**Low gain from the tail pair.** With the tail pair at w 4u l 8u its overdrive
came out at 0.35 V instead of 0.3 V, which lowers the multiplier constant
I0 / (Vov_x Vov_t) to 16 uA/V2 and the channel gain to about 40 mV/uA at tt,
on the lower edge of function_typ. The pair is now w 6u l 8u. The first channel
runs read 46 mV/uA only because of the restore fault below.

**Offset over the mismatch run.** With the signal pairs at w 4u l 10u and the
output mirror at w 16u l 8u, the 30-sample offset run gave a sigma of 0.91 uA
of tone and 2.7 uA at 3 sigma. Quadrupling the pair area (w 8u l 20u) and
raising the mirror to w 48u l 24u, both at the same W/L, brought the sigma to
0.43 uA and 3 sigma to 1.31 uA (offset bench, 30 samples at tt).

**Gain over temperature.** With the tail pair undegenerated, both
transconductors of the core ran near weak inversion, and the product
constant fell from 22.5 to 14.2 uA/V2 between -40 and 85 C at tt (mult_gain
bench, 104cfba). The tail pair is now split into two halves joined by two
36 kohm rppd resistors, and a w 60u l 1u pair keeps its own 1/gm small
against them. The constant now spans 18.9 to 16.0 uA/V2 and the channel gain
+5.3% to -7.0% about 27 C. The design review has the runs (DR11).

## Layout

mult_core is drawn by `layout/mult_core.py`, a KLayout script on the kit's
SG13_dev PCells. `make layout` writes `build/gds/mult_core.gds`, and the
configuration of the core and the channel configuration both point at that
file, so every bench that uses the core simulates its extracted netlist.
The picture below is drawn by `layout/plot.py` (`make layout-png`) from the
GDS of commit 2b78ceb.

![mult_core layout](mult_core_layout.png)

### Floorplan

The devices sit in straight rows, stacked from the bottom up: the output
mirror (two rows), the cascodes, the tail sources with the bias diode, the
degeneration resistors, the tail pair, the fold mirrors (two rows in one VDD
well) and the two signal-pair wells. Every unit is a single-finger PCell.
Sources and drains go down on Metal1 to Metal2 tracks under their row, and
gates come out on a poly strip above the channel and go up to tracks above
it. Each track runs left into a channel of vertical Metal3 trunks, one per
net, so a net is a Metal3 trunk plus one Metal2 track in every row it
touches. The eight ports run their trunks to the top edge, where each carries
a Metal3 pin and label in the top cell (VDD, VSS, XP, XN, YP, YN, IOUT, IB).

A 1 um p+ ring (ptap1) surrounds the whole core. Full-width ptap bars on
Metal1 join the two sides of the ring between rows. The script places a bar
under an NMOS row whenever the top of that row's active area would otherwise
be more than LU.b less 1 um (19 um) above the last bar, and it always places
one around the resistors and between the wells. Every PMOS row has an ntap
bar under it, strapped to its own well net.

### Matching

| Group | Devices | Units | Arrangement |
|---|---|---|---|
| Output mirror | XMoa, XMob | 4 each, w 12u l 24u | ABBA over BAAB in two rows |
| Cascodes | XMca, XMcb | 2 each, w 8u l 2u | ABBA |
| Tail sources | XMtail1 to XMtail4, XMbias | 1 each, w 2u l 8u | TSP TSN IB TSN TSP |
| Degeneration | XRdp, XRdn | 1 each, rppd w 0.5u l 70u | straight bars side by side |
| Tail pair | XMyp, XMyn | 8 each, w 7.5u l 1u | ABBA four times |
| Fold mirrors | XMfp_d, XMfp_o, XMfn_d, XMfn_o | 2 each, w 1u l 8u | ABCD over DCBA in two rows |
| Signal pair 1 | XM1a, XM1b | 2 each, w 4u l 20u | ABBA in the T1 well |
| Signal pair 2 | XM2b, XM2a | 2 each, w 4u l 20u | ABBA in the T2 well |

Every MOS row ends in a dummy unit at each side, with gate, source and drain
on the row's rail (VSS for NMOS, VDD in the fold well, T1 or T2 in the signal
wells). The two rppd bars lie along x between two dummy bars whose ends are on
VSS. LVS drops the shorted dummies and merges the parallel units.

The two signal pairs cannot share a well because each well is tied to its
own source node (T1 or T2). We therefore stack the two wells, each pair in
ABBA inside its own well, and keep the fold well (VDD) apart from both. The
second well is ordered 2b 2a 2a 2b, so XM1a and XM2b, which both drive A, take
the outer columns of their wells and XM1b and XM2a, which drive IOUT, take the
inner ones. Both output branches then have the same centroid along x.

### Drawn margins and extraction

The script prints its own margins when it writes the GDS (`make layout` at
commit 2b78ceb). Every Metal1 and Metal2 line is spaced by the largest of the
wide-line rules (0.6 um), so no track has to move if a line grows past 10 um.
The other figures are from `signoff run signoff/mult_core.toml` of 2026-12-25
on commit 2b78ceb, which found the layout DRC clean in the kit's KLayout deck
and LVS matching with 21 devices and 8 ports.

| Figure | Drawn | Rule or reference |
|---|---|---|
| Largest distance from N+ active to a substrate tie | 11.23 um | LU.b, at most 20 um |
| Smallest Metal1 or Metal2 space drawn | 0.60 um | M1.e 0.22 um, M2.e 0.24 um, M1.f and M2.f 0.6 um |
| Size | 181.84 um x 194.26 um | |
| Area (mult_core.area_um2) | 35324 um2 | |
| Wiring capacitance, extracted (mult_core.wiring_fF) | 1106 fF | 85 fF of estimated wire loads in the schematic |

The long trunks account for most of the extracted wiring capacitance. Summed
per net over the extracted netlist of that run, A sees 381 fF, T1 and T2
about 127 fF each and FP and FN about 90 fF each, where the schematic had
estimated 15 fF and 10 fF. A is the low-impedance input of the cascode
mirror, so the extra load costs little, and HD3 moves by 0.2 dB at most.

Magic extracts no well junction. The T1 and T2 wells (each 134 um by 16 um,
about 2080 um2) therefore have no capacitance to the substrate in the
extracted netlist, and the schematic has none either.

### HD3 of the extracted core

`signoff sim signoff/mult_core.toml hd3 --corner CORNER` on 2026-12-25 at
commit 2b78ceb, on the extracted layout. The schematic column is the same
command with `--schematic`, without wire loads.

| Corner | Extracted (dBc) | Schematic (dBc) | Limit (dBc) |
|---|---|---|---|
| tt | -47.9 | -48.1 | max -40 |
| slow_cold | -45.8 | -46.0 | max -40 |
| fast_hot | -50.0 | -50.1 | max -40 |

The channel also runs on the extracted core. `signoff sim
signoff/detector.toml supply --corner tt` of 2026-12-25 at commit 2b78ceb gives
29.3 uA of supply current and a reading of 229.6 mV for the 5 uA tone on
200 uA, with mult_core extracted and the other blocks as schematics. With
`--schematic` and the same commit, where mult_core has no wire loads, the
reading is 226.9 mV.

A planted layout fault (`tests/faults/merged_quad_wells.patch`) draws the
second signal well from the bottom of the first, so one well holds both pairs
and shorts T1 to T2. LVS catches it.

## bias_ref

**Slow start-up.** The first start-up device was an NMOS from VP to VN with its
gate on VCM. It acts as a source follower and parks VN near 0.35 V, where the
beta multiplier regenerates from about 0.1 nA, so start-up took 60 us after EN
and the reference stayed off until VDD reached 3.07 V on a slow ramp. A start-up
inverter that senses VN and drives a kick device on VP replaced it. The
inverter runs from VCM, so it draws only leakage once the reference is up.

**Start-up inverter leakage.** With a w 2u l 2u pull-up, the inverter drew 12 nA
from VCM at fast_hot and moved IB_CORE by 3% through the divider. A w 1u l 8u
pull-up cuts this to 1.7 nA.

**VRY from the divider.** A plain divider tap for VRY met its 0.15 V window by
7 mV and left the mult_core tail node at 0.36 V at slow_cold. VRY now has its
own branch over two NMOS diodes, so it follows the tail-pair Vgs.

**Start-up in the channel (DR17).** The startup bench first judged bias_ref
alone with 5 pF on VCM. In the channel VCM also carries restore's C_ref and
C_int while restore is asleep, some 53 pF behind the divider's 1.3 Mohm, and
the constant-overdrive core bias follows VCM, so mult_core's bias came within
5% of final 313 us after EN at tt, 564 us at slow_cold and 141 us at fast_hot
(DR17, with a 0 V ammeter in series with its IB pin). Parking
the capacitors elsewhere while asleep shares their charge with VCM at wake-up
and does not help. VCM is now driven from a replica divider for a timed
interval after the reference is up, and then let go, so that it keeps its own
impedance and filtering afterwards. The attempts, in scratch runs of the
startup bench on the channel:

1. A replica of a twentieth of the divider's resistance was too weak: the
   TIA's and XP's VCM low-passes, charging through their 8 Mohm rhigh, held
   VCM 1.5% low for some 0.5 ms.
2. A 50 times copy of the divider's overdrive branch into the replica put the
   replica tap at the right level, but its gate on VP kicked every bias sink
   when the fast path let go.
3. A replica of a fiftieth, tapped at 0.3055 of its top instead of the bare
   0.3011 so that it lands within 0.7% of VCM's final value (XMvt's current
   into VOV lifts VCM by 1.5%), with a timer of 0.8 to 1.7 ms that starts
   when the reference is up. The timer runs from the reference so that on a
   slow supply ramp with EN tied high the fast path still holds VCM when the
   ramp ends.
4. As 3, with FAST also closing a switch across the TIA's VCM low-pass and
   across XP's copy of it, so that VCMF and VCMX come up with VCM. Without it
   the TIA woke railed, since VCMF lagged VCM by 80 us, and the acquisition
   overdrove the sink.

The bench now runs the whole channel, reads all five bias currents through
0 V sources in the top cell, and times the later of EN rising and a 1 ms
supply ramp from VDD passing 95% of the corner's supply (DR16). With the
fourth version every bias current is within 5% of final 29.7 / 34.8 /
24.6 us after the later trigger at tt / slow_cold / fast_hot (`.ci/run` of
d33f8fe), and at most 31.9 us at the crossings (`make crossings JOBS=8` at
4ee10ce), schematic with mult_core extracted. The ramp case is the longer
everywhere; after EN alone it takes 5.7 to 16.6 us at the corners.

## tia and follower

**Output resistance against Rf.** The first TIA had 4.1 degrees of lag at
20 kHz against 1.6 degrees expected from its loop gain, because the class-AB
output stage's 1/gm (about 14 kohm) was close to Rf and the stage drives Rf
directly. Output devices nearer weak inversion and a higher crossover bring
the lag to 1.8 degrees at tt and 2.4 degrees at slow_cold. The crossover is
therefore near 1 MHz rather than the 400 kHz of the first plan.

**Nulling resistor.** With the Miller nulling resistor at 1/gm (30 kohm) the TIA
margin was 54 degrees. 150 kohm puts the zero near crossover and gives 63 to 69
degrees in scratch runs with an ideal sink.

**Tone on VCM.** VCM carries about 5 mV of the tone, put there by the gates
of the mult_core signal pairs. With VCM on the TIA's input, IPD followed that
tone, and the sink, whose output conductance grows with the DC current, took
more tone current at 400 uA than at 20 uA. The TIA now takes VCM through a
2 kHz low-pass (8 Mohm rhigh, 10 pF), which alone cut the DC-step change at
tt from 1.52% to 0.27% (dcstep bench, schematic, 9773e2f without the gate
change below). See DR10 in the design review for the runs.

**IPD with EN low and through large steps (DR19).** With EN low nothing took
the photocurrent: at 400 uA IPD sat on the photodiode's forward junction, at
3.74 / 3.91 / 4.11 V at slow_cold / tt / fast_hot, TIAO floated near 1.75 V
and 143 uA flowed through Rf into an unbiased output stage. A 20 to 400 uA
step lifted IPD to 4.06 and 4.31 V at two crossings, above the 3.6 V supply
limit, onto the hv sink and the XN gates. A PMOS from IPD to VSS with its
gate on VCMF now clamps IPD. It conducts from about 1.1 V above VCMF: with EN
low VCMF is near VSS and the clamp holds IPD at 0.6 to 1.8 V at 20 and
400 uA, it rises to at most 2.43 V while the channel wakes, and through a
400 uA step it holds IPD at 2.3 to 2.4 V (start and dcstep benches at the
three corners). Over the tone range it is 1.1 V from
conducting, and its body at VDD adds threshold, so it leaks some 10 pA at
fast_hot and adds no tone or noise. The start bench prints the largest IPD
and TIAO minus VDD with EN low and through EN rising, and dcstep prints IPD
minus VDD after the step; both are rows of the project's own, at most 0 V.
In `.ci/run` of d33f8fe IPD stays at least 0.66 V below VDD with EN low and
0.68 V below it after the step, at every corner (schematic, mult_core
extracted).

**Offset margin and Rf.** The 30-sample offset at tt is a fixed-seed draw,
and ngspice hands out the mismatch draws in netlist order, so every device
added anywhere draws a fresh set. With the standby holds the same channel
read -1.53 to +1.15 uA (sigma 0.446) against -1.35 to +1.19 uA before
(sigma 0.424), past the specification's 1.5 uA on a draw whose nominal offset
had not moved (0.0229 uA at both commits; `signoff sim signoff/detector.toml
offset --corner tt` at c41c391 and 748f2e5). With 30 samples the mean alone
scatters by 0.08 uA and the 3 sigma term by about 0.17 uA, so the design
had too little margin. Most of the offset is a current at IOUT from the
mismatch of mult_core's signal pairs, which does not scale with Rf, while
the gain does. Rf went from 15 to 18 kohm and R_L from 1.8 to 1.5 Mohm, with
C1 scaled to keep its 5 kHz pole, so the gain is unchanged and the offset
referred to the tone falls by a sixth: -1.31 to +1.00 uA (sigma 0.386) on the
new draw (206a541). The 10 uA tone is then 180 mV at XN, and linearity went
from 0.27 to 0.36% of full scale at tt and from 0.37 to 0.52% at slow_cold;
the TIA margin at 20 uA fell from 65.8 to 64.5 degrees at fast_hot
(`signoff sim signoff/detector.toml linearity tia_loop` at 206a541).

**Supply ripple (DR23).** XP took VCM as it is while the TIA followed VCMF
through its 2 kHz low-pass, so ripple on VCM reached the two multiplier
inputs differently: 10 mV of 20 kHz ripple on VDD in phase with REF read
4.1 mV above the offset at tt with no tone (0.1 uA of tone). Taking XP from
VCMF instead would put the tone that the XP gates couple onto their node on
the TIA's reference, which undoes DR10, and so would a shared filtered node.
XP now takes VCM through its own copy of the TIA's low-pass (VCMX, the same
rhigh and cap_cmim, in the top cell), bypassed by FAST at start-up like the
TIA's. The ripple bench runs the channel with no tone, without and with
10 mV of ripple, and with a 5 uA tone for the gain, each from a fresh start,
and prints the change in uA of tone: 0.0073 / 0.0033 / 0.0170 uA at tt /
slow_cold / fast_hot, against an aim of 0.02 (`.ci/run` of d33f8fe,
schematic, mult_core extracted).

## refin and the channel phase

**Phase (DR24).** A reference 90 degrees off read 11.5 / 9.1 / 14.2% of the
in-phase 5 uA reading at tt / slow_cold / fast_hot (6.6, 5.2 and 8.1
degrees), and the model predicted 4 degrees at tt. Most of the lead comes
from refin's high-pass: with 8 pF it gave 4.1 degrees at fast_hot, where
rhigh is low, and the channel 5.6 degrees, in scratch runs of the phase
bench. refin now has 16 pF each side (a high-pass near 550 Hz), more C
rather than more rhigh, since a longer rhigh adds its own distributed
capacitance. The phase bench reads the no-tone offset, the 5 uA tone with
REF in phase and with REF 90 degrees ahead, each from a fresh start, and
prints the phase: 2.73 / 2.37 / 3.67 degrees at tt / slow_cold / fast_hot,
against an aim of 5 (`.ci/run` of d33f8fe, schematic, mult_core extracted).
The model now holds refin's high-pass and a pole on the multiplier's Y input
for its own lag, and its multiplier bench drives XN through a copy of the
TIA's VCM low-pass on rhigh and cap_cmim at the corner. The model bench
runs the phase bench on the transistors and the same three readings on the
model: -2.12 degrees against -2.73 at tt, 0.61 degrees apart, within the 1
degree aimed at.

## restore

**No DC solution with EN high.** Newton, gmin stepping and source stepping all
fail on the closed channel with EN high, since the integrator's DC gain times
the TIA and the sink gives a loop gain near 5000. ngspice then falls back to a
short transient whose end state is wrong (TIAO at 2.5 V in one case). Loop and
noise benches take their operating point from an 8 ms transient (`optran`),
which ngspice repeats for every analysis after it; 20 ms gave the same
margins and noise. The transient benches start with EN low and raise it at
100 us, as at power-up.

**One-shot against the operating point.** The first one-shot charged DLY from
VSS through rhigh, so gmin stepping had to cross the Schmitt hysteresis and
failed. DLY is now precharged while EN is low and runs down after EN rises,
so it rests at VSS with EN high.

**Tone in the sink.** The first channel runs gave 208.7 mV at 20 uA DC and
231.3 mV at 400 uA with a 5 uA tone, 10.8% apart against the 2% of dc_step.
The sink carried tone current in phase with the photodiode tone, scaled by
G_sink, so the error grew with the DC level. Three paths were found. VCM
carries 1 to 5 mV of TIAO's tone, coupled through the gate capacitance of the
TIA and mult_core input pairs into a node decoupled by 5 pF, and the OTA
buffered it onto the sink gate. The OTA now takes VCM through a 500 Hz
low-pass (VREF). The integrator's right-half-plane zero near 27 kHz put an
in-phase term Rf G_sink / (R_int gm) on the sink current, now cancelled by
150 kohm in series with C_int. The rest is excess phase of the integrator at
20 kHz, which a 6 kHz low-pass between the OTA and the sink gate removes.

**C_int loop margin.** Without extra load the integrator's own loop crossed near
430 kHz, close to the TIA's dynamics, with 62 degrees. 3 pF on the OTA output
moves it to about 150 kHz.

**Sink gate tone.** After the low-pass on the TIA's VCM input, fast_hot kept
1.3% of DC-step change, because the sink gate still carried 0.2 mV of tone
nearly in phase with TIAO, and the sink turns it into current in proportion
to its conductance. The gate low-pass moved from 6 kHz to about 2.5 kHz (Rg
Cg as built), which halves that tone and turns it further from TIAO. The loop margin at the
highest corner falls from 77 to 69 degrees.

**Preset at low DC.** The preset copied a 400 uA replica onto the sink gate,
which at 20 uA with no tone overdrove the sink and held the TIA at its upper
rail for 320 us at slow_cold. The restore block now acquires instead. It
waits for its own bias, holds SUM at VREF while asleep so that the OTA wakes
balanced, and for the length of the one-shot shunts R_int with R_acq
(1.97 Mohm) and bypasses the gate low-pass, so that the loop runs 22.6 times
faster. A 1.5 uA boost of the 0.5 uA OTA tail during acquisition lets it take
back the current, about 1.2 uA at tt, that a railed TIA drives into SUM (DR15).
Earlier text here and in the block's comments gave a 1 uA tail, a 3 uA
boost, a 2.8 kHz gate pole, 1.8 Mohm and 25 times; those were plan values,
not what is built (DR20). With the true tail the acquisition was checked at
fast_hot, where it is shortest of current headroom: the restore bias is
0.33 uA there (startup bench, `.ci/run` of d33f8fe), so tail and boost give
2.6 uA, while a TIA railed at 3.6 V drives at most (3.6 - 1.1) V / 1.29 Mohm,
about 1.9 uA, into SUM through R_acq at bcs and 85 C. The start bench at
fast_hot settles TIAO within 62 us at 20 uA and 1.3 ms at 400 uA.

**Loops while acquiring.** For the length of the one-shot the restore block
closes different loops. R_acq is in parallel with R_int, the OTA tail carries
2 uA instead of 0.5 uA, and AMPO drives the sink gate directly. With R_acq in,
the path from AMPO through the sink and the TIA back into SUM is some 20
times stronger, and the integrator's own loop, which has about 85 degrees in
the steady state, came down to 60.4 degrees at worst. The restore_loop bench
now opens the outer loop (SENSE against TIAO) and the integrator loop (CINT
against AMPO) in both states, and restore_phase_margin takes the smallest of
the four margins. restore_corner stays the steady outer loop's unity-gain
frequency, because acquisition is meant to be about 22 times faster. The
bench prints the acquisition figures as corner_acq_hz, pm_acq_deg and
pm_acq_int_deg.

The bench holds the state itself, with 10 kohm from VDD onto the one-shot's
timing node (`xdut.xrestore.dly`), so that DLYB stays low and PRE high. The
resistor exists only in the acquisition runs, through `.if` on a parameter
that `alterparam` and `reset` change. A resistor of 1e15 ohm left in the
steady runs was tried first, and it was enough to stop their transient
operating point at tt with "timestep too small". The post fails unless PRE
sits within 0.25 V of VDD in the acquisition operating point and within
0.25 V of VSS in the steady one, and it checks TIAO, the integrator output,
the sink gate and the drift along the tail in both, as for the steady state
alone before. The acquisition operating point comes from a 3 ms transient,
since VCM's fast path lets go by 1.7 ms and the acquisition loop settles
within tens of microseconds. The tail then drifts by at most 0.54 uV at the
corners and crossings. Note that `reset` turns Newton, gmin and source
stepping back on, so a transient started from where those failed, and at tt
and 400 uA it stopped with "timestep too small" in the photodiode junction.
The acquisition runs repeat `optran` after every `reset`. Scratch runs of
the acquisition operating point then ran at 0.5, 1 and 2 us steps at every
corner and crossing, where without the repeat each of the three steps had
stopped somewhere. The steady runs keep their old sequence, and at tt their
loop files are identical to those of the bench before the change. A supply ramp of 0.2 ms inside the
3 ms transient was also tried, and it left TIAO up to 293 mV from VCM, which
the operating-point check refuses. The bench takes 5 min 50 s at tt for both
DC ends with two runs in parallel (7e6d514), against 4 min 33 s for the
steady state alone (c41c391).

Before any change to the block the integrator loop kept 60.9 degrees in
acquisition at fast_hot and 400 uA, and 60.4 at ff_3v0_hot_bcs (restore_loop
at 7e6d514, schematic, mult_core extracted). The block now switches a
damping branch onto AMPO while PRE is high: R_d (100 kohm rppd) in series
with C_d (10 pF cap_cmim). R_d is about the reactance of AMPO's own 8.5 pF
near the 150 to 250 kHz crossover, so the branch adds phase there. In scratch
runs of the acquisition part of the bench at fast_hot and 400 uA (7e6d514
with the branch added, schematic, mult_core extracted), 10 pF alone
gave 69.2 degrees, and 25, 50 and 100 kohm in series with it gave 74.4, 79.3
and 84.9, while 150 and 200 kohm gave less again. The switch first sat next
to AMPO, and the startup bench at tt then stopped with "timestep too small"
as acquisition ended (8e3049b), because the switch charge pulled the few fF
between switch and R_d down by 50 mV within nanoseconds. It now sits between
R_d and C_d, where that charge lands on C_d. C_d is cleared while asleep, as
AMPO is.

The figures below are from restore_loop at e4fa0d7 (schematic, mult_core
extracted), with `signoff sim` at the corners and at the crossings. The last
but one column is the integrator loop in acquisition before the damping
branch, at 7e6d514.

| Corner | DC (uA) | Steady corner (Hz) | Steady outer (deg) | Steady integrator (deg) | Acquisition corner (kHz) | Acquisition outer (deg) | Acquisition integrator (deg) | Acquisition integrator before (deg) | restore_phase_margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | 395 | 79.6 | 85.3 | 8.5 | 87.9 | 97.6 | 76.6 | 79.6 |
| tt | 400 | 796 | 69.1 | 85.2 | 17.4 | 86.2 | 90.5 | 66.6 | 69.1 |
| slow_cold | 20 | 290 | 78.3 | 84.8 | 6.4 | 89.0 | 99.4 | 78.0 | 78.3 |
| slow_cold | 400 | 509 | 69.5 | 84.7 | 11.5 | 88.6 | 95.3 | 71.7 | 69.5 |
| fast_hot | 20 | 568 | 80.8 | 85.8 | 11.8 | 87.0 | 96.3 | 75.2 | 80.8 |
| fast_hot | 400 | 1309 | 68.6 | 85.6 | 27.4 | 83.8 | 85.0 | 60.9 | 68.6 |
| ss_3v0_cold_bcs | 20 | 533 | 79.0 | 84.3 | 11.5 | 88.4 | 97.5 | 75.7 | 79.0 |
| ss_3v0_cold_bcs | 400 | 1013 | 69.2 | 84.2 | 22.3 | 87.4 | 90.9 | 66.6 | 69.2 |
| ff_3v0_hot_bcs | 20 | 568 | 80.8 | 85.9 | 11.8 | 86.7 | 96.0 | 75.0 | 80.8 |
| ff_3v0_hot_bcs | 400 | 1303 | 68.6 | 85.8 | 27.1 | 83.1 | 84.3 | 60.4 | 68.6 |
| ff_3v6_hot_wcs | 20 | 314 | 80.1 | 86.0 | 6.7 | 87.9 | 98.1 | 77.4 | 80.1 |
| ff_3v6_hot_wcs | 400 | 661 | 69.1 | 85.9 | 14.4 | 85.9 | 90.5 | 66.8 | 69.1 |
| ss_3v6_cold_wcs | 20 | 290 | 78.3 | 84.7 | 6.4 | 89.3 | 99.7 | 78.2 | 78.3 |
| ss_3v6_cold_wcs | 400 | 511 | 69.4 | 84.6 | 11.6 | 89.0 | 95.8 | 72.0 | 69.4 |

The acquisition loops now keep at least 83.1 degrees, so the steady outer
loop at 400 uA sets restore_phase_margin again, as before the bench opened
the acquisition state. The steady figures moved by less than 0.05 degrees
and 0.05% of the corner with the damping branch, which loads AMPO with R_d
and a few fF while it is off.

The start bench shows what the branch does to the wake-up. The sink-gate
overshoot at 20 uA and the time the TIA spends within 0.2 V of a rail at
400 uA are below, before the branch (restore cell of c41c391) and with it
(e4fa0d7), both schematic with mult_core extracted.

| Corner | Gate overshoot at 20 uA, before (mV) | after (mV) | TIA railed at 400 uA, before (us) | after (us) |
|---|---|---|---|---|
| tt | 46.8 | 38.0 | 52.1 | 55.0 |
| slow_cold | 0.6 | 0.6 | 147.5 | 150.5 |
| fast_hot | 270.9 | 205.6 | 14.2 | 16.9 |
| ss_3v0_cold_bcs | 0.2 | 0.2 | 66.7 | 68.8 |
| ff_3v0_hot_bcs | 116.7 | 92.3 | 29.2 | 31.6 |
| ff_3v6_hot_wcs | 295.3 | 236.1 | 35.5 | 39.5 |
| ss_3v6_cold_wcs | 0.1 | 0.1 | 85.6 | 89.1 |

The overshoot is not ringing of the acquisition loop. At fast_hot and 20 uA
the gate peaks 5.6 us after EN and then returns to its final value without
ringing, within some 50 us. The OTA slews the gate up with its whole tail
current while TIAO is still below VCM, and the gate goes on rising for some
2 us after TIAO has crossed VCM. C_d lowers the peak only because it slows
AMPO, and the TIA rails for up to 4 us longer for the same reason. With the branch,
settle_10ms reads 0.0035 / 0.0026% at tt, 0.191 / 0.181% at slow_cold and
below 1e-5% at fast_hot (20 / 400 uA), and bias_startup is 29.9, 34.9 and
24.6 us at the corners and at most 32.0 us at the crossings (settle and
startup at e4fa0d7, schematic, mult_core extracted).

## Standby and the supply ramp

**Output stages with their bias off (DR30).** With EN low every bias is off,
and each two-stage amplifier's class-AB control then leaves its output gates
XN and XP floating. Both output devices conducted, so the channel drew 485 uA
from VDD at tt with EN low (start bench, 0 V ammeters on each block's VDD in
the top cell): 192 uA in the TIA and about 150 uA in each follower. The
figure was set by leakage alone. Each amplifier now holds its output stage
off until its own bias is up. A latch node HOLD is set by EN low (a PMOS to
VDD) and, on a supply ramp with EN tied high, by a small MIM capacitor to VDD
with a matching one from HOLDB to VSS. A copy of the amplifier's IB, a
sixteenth of it, clears HOLD through a 32 times NMOS mirror against a 12 Mohm
rhigh pull-up, and once HOLD is low the pull-up's PMOS is off, so the hold
costs only the copy's 62 nA in the TIA and 31 nA in each follower. While
HOLD is high, XN is held at VSS and XP at VDD. The attempts, in start-bench
runs at tt at 20 and 400 uA:

1. The output gates held alone: 5.1 uA at 20 uA but 0.06 nA at 400 uA.
   The bias lines from bias_ref float with EN low, came out of the
   transient operating point partly on, and decayed over milliseconds with
   every mirror in the blocks still conducting.
2. bias_ref also pulls each sink output (IB_TIA, IB_RST, IB_FOLO, IB_FOLZ)
   to VDD while EN is low: 1.2 uA at both levels. The floating pair's PMOS
   XMfp then conducted 0.4 uA in each amplifier from XP, held at VDD, to
   XN, held at VSS, since its gate BP1 sat two weak diode drops below VDD.
3. The hold also takes BP1 to VDD and BN2 to VSS: 3 to 7 nA at every corner
   and both DC levels.

With EN low OUT and VZ are high impedance and the ADC's own load sets their
level, and the TIA output follows IPD through Rf, which stays on its clamp
(ipd_standby). The start bench prints the VDD pin current averaged from 50 to
100 us, the second half of its EN-low time, as standby_current, a row of the
project's own at most 1 uA at 20 and 400 uA.

Each block with EN low, and on a supply ramp with EN tied high before its
own bias is up, as changed here (start and startup benches, schematic):

| Block | VDD current with EN low | Outputs with EN low or before its bias is up |
|---|---|---|
| bias_ref | under 1.5 nA | IB_TIA, IB_RST, IB_FOLO, IB_FOLZ pulled to VDD, IB_CORE and VCM to VSS through their loads, FAST low; the timer held at VSS |
| tia | under 0.3 nA | output stage off (XN at VSS, XP at VDD), TIAO follows IPD through Rf, IPD on the clamp; held the same before its bias is up on a ramp |
| follower (OUT and VZ) | under 4 nA each | output stage off, OUT and VZ high impedance, set by the ADC load; held the same before its bias is up |
| restore | under 0.3 nA | sink off, AMPO and C_d cleared to VSS, SUM held at VREF, PRE low; the one-shot waits for its own bias and for FAST to fall |

The block figures are each block's share of the standby window at tt and
both DC levels, read in a scratch copy of the start bench that wrote the top
cell's 0 V supply probes (2cb6057, before the restore and Rf changes, which
add no path from VDD with EN low). The channel total in `.ci/run` of
26a6b9b is 6.5 / 6.4 / 2.1 nA at tt / slow_cold / fast_hot. mult_core, refin
and lpf were not changed; mult_core drew 0.5 nA with its bias off.

**Peak current through a supply ramp.** The startup bench ramps VDD and EN
together over 1 ms and runs on for 2 ms, through the release of the VCM fast
path, with 0 V ammeters on each block's VDD. Its post prints the largest 1 us
mean of the VDD pin current (ramp_peak_ua), each block's share in that
window, and the largest raw sample (ramp_spike_ua). The enable logic's edges
draw spikes of a few ns, about 0.5 pC each, which the supply's decoupling
delivers, so the 1 us mean is the figure that the row supply_ramp_peak holds
to 60 uA. The raw peak was 105 / 154 / 151 uA at tt / slow_cold / fast_hot
before these repairs. With the holds above the followers' crowbar at
slow_cold was gone, and three causes remained, each met in turn in scratch
runs of the startup bench at the three corners:

1. The timer's Schmitt inverter in bias_ref. TM rises at about 2 V/ms, and
   with channel lengths of 1 and 2 um its feedback device XMtn3 and input
   device XMtn1 drew up to 40 uA on the way to the threshold. Starving the
   whole cell at its foot from VN moved the threshold to within 0.25 V of
   VDD, ran the fast path 0.4 ms longer, and let RUN fall so slowly that the
   FAST gate's short devices drew a 114 uA spike. Starving only the two
   feedback devices took away the snap: RUN sagged by 0.5 V over 300 us, the
   fast path let go before the end of the ramp at fast_hot (bias_startup
   from 24.6 to 43.2 us), and the FAST gate drew 132 uA. Every Schmitt
   device eight times longer, with the same ratios and so the same
   thresholds, and the FAST gate at 4 um, leave about 3 uA in the timer.
2. The replica divider of the fast path, a fiftieth of the VCM divider,
   drew 25 uA at tt and 37 uA at fast_hot, more than half of the budget on
   top of the channel's own 35 uA at fast_hot. It is now an eighteenth
   (77 kohm at the tap), which still settles VCM with the low-passes
   bypassed in a few us, lands within 0.6% of VCM's final value at the three
   corners, and leaves bias_startup at 32.4 / 37.0 / 26.4 us.
3. After acquisition on a ramp the TIA sourced up to 46 uA at tt and 68 uA
   at fast_hot into IPD. Acquisition ended with VDD still rising, VCM and
   VREF then rose another 0.2 V, C_int carried the step onto AMPO, and the
   sink gate overshot by 70 mV, so the sink took more than the photocurrent
   until the slow loop caught up. The one-shot now starts only once the fast
   path has let go, so acquisition covers the end of the ramp, and restore's
   enable logic and one-shot Schmitt run on long channels like the timer's.


In `.ci/run` of 26a6b9b (schematic, mult_core extracted) the standby
current is 6.5 / 6.4 / 2.1 nA at tt / slow_cold / fast_hot at both DC levels,
the ramp's peak 43.9 / 47.0 / 58.0 uA, and bias_startup 32.1 / 37.1 /
26.3 us. The fast_hot peak is the channel's own 35 uA with the replica
divider and the acquisition's boosted tail, at 1.30 ms, where the fast path
lets go, so its margin to 60 uA is 2 uA. With the TIA held until its bias is
up, the output stage now wakes a few us after VCM at slow_cold, and the TIA
slews TIAO to VSS when it is released. Runs with a 2 us step stopped there
or 20 us after the fast path let go ("timestep too small": the ripple
bench at slow_cold at b50aa64, and one offset sample of 30 at tt in the
`.ci/run` of 26a6b9b), and ran through with at most 1 us a step, which the
ripple, phase and offset benches now take. The startup bench at slow_cold and 20 uA, a level that no row runs,
stopped the same way at the end of acquisition with restore's damping switch
next to AMPO, and runs with the switch on the capacitor side.

## Large DC steps

When the photocurrent steps from 20 to 400 uA in 1 us, the extra 380 uA
first flows through Rf. The TIA output rails at VSS within a microsecond and
IPD rises until the clamp on IPD (DR19) takes the extra current, at 2.3 to
2.4 V. The restore integrator then ramps the sink gate up at its slew rate,
and the reading returns once the sink has taken the new DC current. The
dcstep bench steps at 14 ms, once the reading has settled, and fails when
the reading drifts over the 2 ms before the step by more than a
tenth of the dc_step limit (DR18). It prints the peak of IPD, IPD minus VDD,
the recovery time from the step until the reading is back within 2% of its
final value and stays there, and the tone at each node before and after.

| Corner | dc_step (%) | drift before the step (%) | ipd_peak_v | IPD minus VDD (V) | recovery_ms | tone at the TIA's VCM input, 20 / 400 uA (mV) |
|---|---|---|---|---|---|---|
| tt | 0.087 | 0.0004 | 2.39 | -0.91 | 2.82 | 0.038 / 0.039 |
| slow_cold | 0.020 | 0.037 | 2.32 | -0.68 | 3.97 | 0.021 / 0.021 |
| fast_hot | 0.567 | 0.00001 | 2.43 | -1.17 | 1.62 | 0.071 / 0.071 |

These are from the dcstep bench in `.ci/run` on a fresh clone of commit
d33f8fe (2026-12-25), with mult_core extracted and the other blocks as
schematics. Before the step moved to 14 ms, slow_cold read 0.159%, most of
it the reading still settling (0.18% from final at 10 ms); on the settled
reading it is 0.020%.

We do not add a faster path for large steps. The specification judges the
reading at the new DC level, and the slowest recovery (see the crossings
below for the worst over the operating range) stays inside the 10 ms
settling budget that the channel already meets after EN. A slew-boost path
would have to act on TIAO, which also carries the tone, so it could only
engage on large errors and would add a nonlinear element in the signal
path. A step from a laser whose bias jumps by a factor of 20 in a
microsecond is not a normal operating case, and the link must expect the
reading to be invalid for about 6 ms after one.

## Benches

**Photodiode junction at the EN edge.** While EN is low, IPD rests one diode
drop above VDD. When the sink turns on after EN, IPD falls by 3 V in a few
microseconds and the junction turns off. With an ideal-looking junction
(is 1e-15 A, no series resistance), 3 of the 30 mismatch samples of the
offset bench stopped there with "timestep too small". A rerun of one of
them failed in its second tone run and passed when that tone ran alone. The bench now models the junction of a real
monitor photodiode (is 1e-12 A, n 1.2, 20 ohm), and all 30 samples run.

**Noise sweep end.** The output-noise sweep of the noise bench ended at
199.5 Hz on its 20-per-decade grid, and the measurement refused the 200 Hz
band. The sweep now runs to 250 Hz.

**Transient operating point of restore_loop.** When the loop benches moved onto
the shared `channel` netlist, which adds the top cell's other wire loads,
restore_loop at tt and 400 uA stopped in its 20 ms transient operating point
with "timestep too small" in the photodiode junction. A 0.5 us step runs at
all three corners and both DC levels with the figures unchanged. Ramping the
sources over 1 ms inside the transient instead left the loop unsettled
(TIAO at 1.93 V), so that was not used. With the acquisition start of the
restore block (DR15), the 0.5 us step stopped the same way at slow_cold and
400 uA, and 0.25 us stopped at fast_hot (both DC levels) and at
ff_3v6_hot_wcs (400 uA). 1 us, the step of tia_loop and noise, runs at the
three corners and the four crossings at both DC levels, and where both ran
it gives the same corner and margin as 0.25 us. The bench now takes 1 us.
We take these stops as numerical, since another step runs through the same
start to the same operating point, but the choice of step rests on these
runs only.

**Transient operating point of tia_loop.** With the clamp on IPD (DR19), the
tia_loop bench at fast_hot stopped in the first step of its 1 us transient
operating point with "timestep too small" in the photodiode junction
(`.ci/run` of a5f0899). Scratch runs of its deck at the three corners and
the four crossings ran at 0.5 us everywhere, and gave the same phase margin
and crossover as 1 us to the printed digit at the six where 1 us ran. The
bench now takes 0.5 us, and as above the choice rests on these runs.
With pivtol=1e-18 and one transient operating point an AC run (below), 1 us
ran again at the three corners and both DC levels (and in the CI run of
c25a0af), with margins within
0.02 degrees of the 0.5 us runs (64.462 against 64.454 degrees at fast_hot
and 20 uA, the worst), in half the time; the bench takes 1 us again. It was
not rerun at the crossings.

**The phase bench's ripple figures.** With the ripple runs folded into the
phase bench (Trims in the channel), its post computed the phase and the
ripple figures together, and the ripple's division by the in-phase gain
raised an error when the gain was not positive. Under the planted
swapped-inputs fault the gain is negative, so the post failed, channel_phase
got no value, and signoff counted the fault as not caught (a crash is no
catch; CI run of 3f9b18c). The post now prints the phase figures whatever
the ripple's, and leaves the ripple figures out, with the reason on stderr,
when the gain is not positive; supply_ripple then has no value and fails.

**One transient operating point an AC run.** ngspice finds the operating
point of each AC run anew, so the loop benches ran their 8 ms optran once
for a 1 ms transient tail, whose drift the post judged, and once more for
each AC run, after a reset that also turned Newton and both steppings back
on (some 10,000 failed iterations before each optran). Each AC run now keeps
its own point (option keepopinfo), the optran settings follow every reset,
and the last AC run of a state has a transient 1 ms longer than the first:
the post takes the first run's point as the operating point and the
difference between the two as the drift, over the same 1 ms that the tail
gave. A vector of an AC run that kept no point reads 1 in ngspice, so the
post fails a row whose VDD is under 2.5 V. At tt, tia_loop gave 68.572 and
79.086 degrees (20 and 400 uA) against 68.558 and 79.076 in the CI run of
9dd5de0, and restore_loop at 20 uA the same corner and margins to the
printed digit (472.43 Hz, 77.568 degrees), in 200 to 211 s against 315 to
323 s for tia_loop and 394 s against 443 s for restore_loop (scratch runs of
7fd711e's decks on a busy machine).

## Model

`models/detector.va` holds the channel as the equations of its blocks, and
the command bench `model` takes their parameters from four block benches at
the corner it runs. The faults below were met while the model was brought to
agree with the transistors, in scratch runs of `signoff sim
signoff/detector.toml model --corner tt` on the tree of the commit that adds
the model (schematic, mult_core extracted).

**Wrong operating points at -40 C.** Newton found points with bias_ref not
started at -40 C (VCM at 0.60 V, VZ0 at 0.39 V), and the restore bench at
400 uA settled with no sink current. Every block bench now takes its operating
point from a transient with EN high (1 ms, 10 ms for the restore loop and
20 ms for the filter, whose R2 C2 is 0.9 ms when cold). The model bench
refuses parameters from a bench whose VCM, VZ0 or sink current is off.
In the first `make sweeps`, the restore bench's 1 us transient stopped with
"timestep too small" at fast_hot and -40 C, a pairing outside the corners.
0.5 us and 2 us both ran there to the same point (400 uA within 0.01 nA), and
0.5 us ran at all fifteen corner and temperature pairs of the sweeps, so the
bench took 0.5 us. With the timed VCM start of bias_ref (DR17) the 0.5 us
transient stopped the same way at tt and -40 C. A 100 us supply ramp inside
it ran, but at tt and 27 C left the sink at 202 uA of 400 with SENSE at its
limit, so that was not used. Scratch runs of the block deck at the
three processes, each with its supply and passives, and at -40, 0, 27, 55
and 85 C ran at 1 us and at 0.25 us to the same sink currents (20.02, 200
and 400 uA within 0.1 uA), so the bench takes 1 us, a quarter of the
0.25 us run's time. As with restore_loop, the choice rests on these runs.

**Ideal TIA without a limit.** The restore bench closes the loop through an
ideal TIA, SENSE = VCM - Rf i. At 200 and 400 uA Newton found a point with
SENSE at -14 V and the sink current reversed through forward junctions. The
ideal TIA now limits at 0.5 V either way of VCM, which is more than the
loop ever asks of it.

**Filter poles from LPO alone.** R_L, C1, R2 and C2 seen from IOUT to LPO give
a response with only two free coefficients, so a fit found C1 16% low with no
residual. The fit now takes the IOUT voltage as well, whose zero at R2 C2
pins the rest.

**VCM load of the multiplier bench.** With XN driven from VCM through the
designed 2 kHz low-pass and nothing else on VCM, the model read 0.7% low. VCM
picks up the tone from the XP gates, in phase 5.7% of X in that bench against
4.7% in the channel, where the TIA's own VCM low-pass loads it. An idle TIA on
VCM in the multiplier bench raised the product constant by 0.9%, and the
model came to within 0.35% of the transistors at 1 uA and 0.001% at 10 uA.
XN still comes from a copy of the low-pass, not from that TIA, so a fault
in the TIA's VCM filter is not followed by the model. With XP now behind its
own copy of the low-pass (DR23), the planted fault
`undersized_vcm_filter_cap.patch` is aimed at the supply_ripple row instead,
which it fails by reading 0.067 uA at tt (scratch run of the ripple bench on
a patched copy of the tree committed as 5bbeecf, at a 1 us step). The
planted fault `swapped_signal_inputs.patch` is aimed at channel_phase, whose
bench runs half the transients of linearity, and fails it by reading 177 degrees
at tt in the same kind of run.

**Multiplier fixtures not settled.** With refin at 16 pF (DR24) the model
read 1 uA of tone 4.5% low (agree_pct 4.48%, `signoff sim
signoff/detector.toml model --corner tt` on the tree of 5bbeecf), a constant
2 mV below the transistors at every tone: its offset was -1.00 mV against
+1.00 mV. The multiplier bench's no-X fixture read its offset over the last
4 periods of a 0.6 ms run, while the high-pass, now 0.29 ms, was still
settling from the start of the reference and moving VCMX through the XP
gates: 0.65 mV at the tone on VCMX against 0.019 mV in the channel, and
-0.67 nA of offset current against +0.47 nA in scratch runs of 2.6 and
3 ms, where VCMX carries the channel's 0.019 mV. The fixtures now run
2.6 ms at 0.5 us, which gives the product constant, the cubic term and the
offset within 0.05% of 0.25 us, and the model agrees within 0.22%
(`.ci/run` of d33f8fe).

**Output resistance of the VZ follower.** The VZ follower sinks the current
of R_L, and its output moved 63 uV at 0.4 uA against the OUT follower's fit.
The followers now carry an output resistance in the model (174 ohm at tt,
from the slope of VZ).

**Time step of the model.** At a 1 us step the model read 1.5% low at 1 uA
and 0.2% low at 10 uA, while the transistors moved 0.03% between 1 us and
0.25 us. C1 on IOUT was the cause: with C1 made small, the reading no longer
depended on the step. The model runs of `model_channel.sp` therefore take
0.25 us, and the transistor runs 1 us, where they read within 0.03% of
0.25 us in half the time or less. The transistor reading at 5 uA is the
phase bench's in-phase run, which is the same channel and tone.

**Against the recorded transistor runs.** `make sweeps JOBS=3` at 21d4131
writes `doc/results/model_vs_transistor.csv` from its sweeps and the
transistor CSVs of `make results JOBS=3` at the same commit. At tt the model
reads 0.16% high at 0.5 uA and 0.22% low at 10 uA, and at fast_hot it stays
within 0.27% at every tone. At slow_cold it reads 0.38 mV low at 0.5 to
2 uA and 1.5 mV low at 10 uA, 1.25% of the 0.5 uA reading and 0.26% of the
10 uA one; its gain there is 0.2% low and its offset some 0.3 mV low, and
we have not found which interaction of the channel no block bench holds.
The gain over temperature at tt agrees within 0.19% from -40 to 85 C. The
reading changes from 20 to 400 uA by 0.25, 0.06 and 0.77% in the model
against 0.09, -0.02 and 0.57% in the transistors (tt, slow_cold,
fast_hot). The model holds the restore loop's high-pass but no path for the
tone that the sink takes from VCM (DR10), so we do not expect these two to
match closely.

**A planted fault that the model follows.** Both earlier planted circuit
faults are aimed at rows on transistor figures. The bench `model_phase` runs
the four block benches at the corner's temperature and the model's three
phase readings, and the row model_channel_phase holds its phase to the 5
degrees of channel_phase at tt. The fault `undersized_ref_coupling_cap.patch`
draws XCp 10.33 um wide, 1.6 pF instead of 16 pF. The multiplier bench
instantiates refin, so the model's refin fit picks up the smaller capacitor
and the model's phase grows with the transistors'.

| Figure at tt | c1ded86 | c1ded86 with the fault | Source |
|---|---|---|---|
| model_phase.phase_deg | 2.12 deg | 10.13 deg | model |
| model_phase.gain_mv_ua | 43.68 | 33.63 | model |
| phase.phase_deg | 2.73 deg | 10.58 deg | schematic, mult_core extracted |
| phase.gain_mv_ua | 43.72 | 33.48 | schematic, mult_core extracted |
| fitted c_ref, c_yp, r_ref | 73.69 pF, 2.35 pF, 4.74 Mohm | 7.17 pF, 2.11 pF, 5.29 Mohm | model_mult.sp |

The figures come from `signoff sim signoff/detector.toml model_phase --corner
tt` and `signoff sim signoff/detector.toml phase --corner tt`, on the tree and
on a patched copy of it. The fitted capacitances there are about five times
those drawn and r_ref about a fifth, because the five fixtures of the
multiplier bench share one 10 kohm REF source, so the fit saw five refins in
parallel. The fit now takes the 50 kohm that each fixture sees, and gives
14.7 pF, 0.47 pF and 23.7 Mohm at tt, with the model's phase at 2.25 degrees
against 2.12 before (`signoff sim signoff/detector.toml model_phase --corner
tt` at 617d72c).

The first run on the patched copy stopped at the refin fit, whose worst
residual from 200 Hz to 200 kHz was 0.040 (log magnitude and radians, against
a tolerance of 0.01). Start values from 1 to 16 pF all led to the same
minimum, so they were not the cause. Scratch AC runs of refin alone on a
10 kohm source at tt fit the three-element network exactly when VRY is held
by a source, with either capacitor. With VRY from its rhigh divider, the
matched refin still fits exactly, but with XCp at 1.6 pF the worst residual is
0.037. Below a few kHz, YN follows REF through R_p, the divider and R_n
behind the 16 pF of XCn. When both capacitors are equal, this path only moves
the high-pass, which the fit absorbs. The fit now runs from 2 kHz to 200 kHz,
a decade either side of the tone, with its tolerance unchanged. On the
fault's multiplier bench its worst residual is 0.0083, and its phase at
20 kHz is within 0.01 degrees of the bench's. The clean fit moved by less
than 0.01%, and the model bench at c1ded86 still reads agree_pct 0.218,
gain_spread_pct 7.69 and phase_err_deg 0.61 at tt (run outside signoff with
two workers).

The bench took 2.7 to 3.4 minutes at tt in three runs on 8 shared cores (load
3.6 to 6.6), nearly all of it in the block benches, two at a time.
model_mult.sp took 2.1 to 2.8 minutes of it and model_filter.sp 1.7 to 2.3.

## Crossings and mismatch corners

The corners of the specification pair slow devices with 3.0 V, cold and wcs
passives, and fast devices with 3.6 V, hot and bcs passives. We also run four
crossings that break those pairings, because a margin can be worst where slow
devices meet low-value passives, or fast devices the low supply.
`make crossings` runs one short bench for every block at each crossing, the
no-tone start at 20 and 400 uA at every corner and crossing, and the offset
bench with 30 mismatch samples at slow_cold and at fast_hot. It fails when any
run fails.

| Crossing | Process | VDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_3v0_cold_bcs | ss | 3.0 V | -40 C | bcs |
| ff_3v0_hot_bcs | ff | 3.0 V | 85 C | bcs |
| ff_3v6_hot_wcs | ff | 3.6 V | 85 C | wcs |
| ss_3v6_cold_wcs | ss | 3.6 V | -40 C | wcs |

The figures in this section come from `make crossings JOBS=8` on 2026-12-25
at commit 4ee10ce, with mult_core extracted and the other blocks as
schematics. Limits are the specification's; the IPD rows are the project's
own (DR19). The supply-current limit holds at typical only and is shown for
comparison.

### Blocks at the crossings

| Bench | Figure | Limit | ss_3v0_cold_bcs | ff_3v0_hot_bcs | ff_3v6_hot_wcs | ss_3v6_cold_wcs |
|---|---|---|---|---|---|---|
| supply | supply current (uA) | max 40 at tt | 30.4 | 29.7 | 29.0 | 33.7 |
| tia_loop | TIA phase margin (deg) | min 55 | 76.3 | 77.3 | 82.5 | 82.3 |
| restore_loop | restore corner at 20 uA (Hz) | 200 to 2000 | 533 | 568 | 314 | 290 |
| restore_loop | restore corner at 400 uA (Hz) | 200 to 2000 | 1013 | 1303 | 661 | 511 |
| restore_loop | restore phase margin at 20 uA (deg) | min 60 | 79.0 | 80.8 | 80.1 | 78.3 |
| restore_loop | restore phase margin at 400 uA (deg) | min 60 | 69.2 | 68.7 | 69.1 | 69.4 |
| follower_loop | follower phase margin (deg) | min 60 | 73.2 | 73.6 | 78.4 | 78.7 |
| startup | bias start-up, whole channel (us) | max 100 | 29.7 | 28.3 | 25.5 | 31.9 |
| hd3 | multiplier HD3 (dBc) | max -40 | -47.3 | -47.2 | -49.5 | -50.4 |
| dcstep | DC-step change (% of reading) | max 2 | 0.24 | 0.53 | 0.02 | 0.04 |
| dcstep | IPD minus VDD after the step (V) | max 0 | -0.70 | -0.83 | -1.14 | -1.00 |
| dcstep | peak IPD after the step (V) | none | 2.30 | 2.17 | 2.46 | 2.60 |
| dcstep | recovery after the step (ms) | none | 2.99 | 1.20 | 3.69 | 5.12 |
| dcstep | tone at the TIA's VCM input, 20 / 400 uA (mV) | none | 0.048 / 0.048 | 0.070 / 0.071 | 0.032 / 0.032 | 0.021 / 0.021 |

Every crossing meets its limits. Before the clamp of DR19 the step lifted
IPD to 4.06 and 4.31 V at ff_3v6_hot_wcs and ss_3v6_cold_wcs (`make
crossings` at fe61110); it now stays at least 0.70 V below VDD. The slowest
recovery in the operating range is 5.12 ms at ss_3v6_cold_wcs, against
5.39 ms before. The bias start-up on the whole channel is at most 34.8 us
at the corners (`.ci/run` of d33f8fe) and 31.9 us at the crossings.

### No-tone start

The start bench raises EN at 100 us with DC photocurrent only and runs for
3 ms. The TIA counts as railed while TIAO is within 0.2 V of either supply,
and TIAO counts as settled once it stays within 10 mV of VCM. The gate
overshoot is the sink gate's peak above its mean over the last 100 us. IPD
and TIAO minus VDD are the largest over the whole run, EN low included.

| Corner | DC | Railed (us) | Gate overshoot (mV) | TIAO settled after EN (us) | IPD minus VDD (V) | TIAO minus VDD (V) |
|---|---|---|---|---|---|---|
| tt | 20 uA | 0 | 46.8 | 67 | -1.58 | -1.87 |
| tt | 400 uA | 52.1 | 0.3 | 336 | -0.91 | -1.69 |
| slow_cold | 20 uA | 0 | 0.6 | 222 | -1.33 | -1.66 |
| slow_cold | 400 uA | 147.5 | 0.7 | 223 | -0.66 | -1.59 |
| fast_hot | 20 uA | 0 | 270.9 | 62 | -2.48 | -0.85 |
| fast_hot | 400 uA | 14.2 | 0.5 | 1314 | -1.17 | -2.49 |
| ss_3v0_cold_bcs | 20 uA | 0 | 0.2 | 129 | -1.37 | -1.64 |
| ss_3v0_cold_bcs | 400 uA | 66.7 | 0.3 | 257 | -0.68 | -1.54 |
| ff_3v0_hot_bcs | 20 uA | 0 | 116.7 | 56 | -1.99 | -1.50 |
| ff_3v0_hot_bcs | 400 uA | 29.2 | 0.3 | 224 | -0.83 | -2.08 |
| ff_3v6_hot_wcs | 20 uA | 0.03 | 295.3 | 2231 | -2.48 | -0.60 |
| ff_3v6_hot_wcs | 400 uA | 35.5 | 0.6 | 2309 | -1.16 | -2.49 |
| ss_3v6_cold_wcs | 20 uA | 0 | 0.1 | 96 | -1.76 | -2.07 |
| ss_3v6_cold_wcs | 400 uA | 85.6 | 0.1 | 476 | -0.99 | -2.02 |

Every run reaches its end, IPD and TIAO stay below VDD throughout, and the
TIA rails for at most 148 us (slow_cold, 400 uA), against 194 us before
the fast path and the clamp (`make crossings` at fe61110). At 400 uA the
railed time is spent at the lower rail after the restore block wakes, while
the sink takes over the photocurrent from the clamp. With the TIA's VCM
low-pass bypassed while VCM starts, TIAO now settles within 67 us at tt and
20 uA, against 1838 us before. At the hot corners with 20 uA the sink gate
overshoots by up to 295 mV after acquisition and TIAO takes up to 2.3 ms at
ff_3v6_hot_wcs to settle within 10 mV, well inside the 10 ms of
settle_10ms.

### Standby and loops at the corners and crossings

These runs were made with `signoff sim sweeps/crossings.toml` for the start,
startup, tia_loop and restore_loop benches on a clone of commit 9b56efe
(schematic, mult_core extracted), the targets that `make crossings` now
holds. The other benches of `make crossings` and its offset runs were not
rerun with this circuit. Standby is the VDD current with EN low, the same at
20 and 400 uA to two digits.

| Corner | standby (nA) | IPD minus VDD, 400 uA (V) | TIA railed at 400 uA (us) | sink-gate overshoot at 20 uA (mV) |
|---|---|---|---|---|
| tt | 6.5 | -0.90 | 63.9 | 1.7 |
| slow_cold | 6.4 | -0.65 | 171.1 | 1.0 |
| fast_hot | 2.1 | -1.17 | 21.0 | 155.5 |
| ss_3v0_cold_bcs | 5.1 | -0.66 | 78.8 | 1.0 |
| ff_3v0_hot_bcs | 1.0 | -0.82 | 36.0 | 48.5 |
| ff_3v6_hot_wcs | 2.1 | -1.17 | 47.9 | 174.8 |
| ss_3v6_cold_wcs | 7.6 | -0.97 | 111.0 | 1.1 |

| Crossing | TIA margin, 20 / 400 uA (deg) | restore margin, worse state, 20 / 400 uA (deg) | acquisition margins, worst of both loops, 20 / 400 uA (deg) | restore corner, 20 / 400 uA (Hz) | bias_startup (us) | supply ramp peak (uA) |
|---|---|---|---|---|---|---|
| ss_3v0_cold_bcs | 65.0 / 75.7 | 76.9 / 65.6 | 88.3 / 87.4 | 637 / 1192 | 32.1 | 43.9 |
| ff_3v0_hot_bcs | 64.0 / 76.7 | 78.9 / 64.9 | 86.2 / 81.1 | 680 / 1536 | 29.8 | 47.3 |
| ff_3v6_hot_wcs | 71.4 / 81.8 | 78.1 / 65.6 | 87.6 / 85.6 | 376 / 779 | 27.9 | 45.3 |
| ss_3v6_cold_wcs | 72.8 / 81.4 | 76.0 / 65.9 | 89.2 / 89.1 | 346 / 601 | 35.5 | 47.5 |

Every limit holds at the crossings. The lowest TIA margin is 64.0 degrees at
ff_3v0_hot_bcs and 20 uA, and the lowest restore margin 64.9 degrees there at
400 uA, in the steady outer loop; with the damping branch the acquisition
loops keep at least 81 degrees.

### Offset over mismatch at the outer corners

The offset row of the specification is judged over 30 mismatch samples at
typical. We run 30 fixed-seed samples at slow_cold and fast_hot as well,
judged the same way.

| Corner | Samples | Mean - 3 sigma (uA) | Mean + 3 sigma (uA) | Sigma (uA) | Smallest, largest sample (uA) | Limit (uA) | Run |
|---|---|---|---|---|---|---|---|
| tt | 30 | -1.352 | 1.194 | 0.424 | -0.883, 0.598 | -1.5 to 1.5 | `.ci/run` of d33f8fe |
| slow_cold | 30 | -1.243 | 1.116 | 0.393 | -0.815, 0.551 | -1.5 to 1.5 | `make crossings`, 4ee10ce |
| fast_hot | 30 | -1.498 | 1.294 | 0.465 | -0.984, 0.656 | -1.5 to 1.5 | `make crossings`, 4ee10ce |

All three corners meet the limit, fast_hot by only 0.002 uA, because its
gain is the lowest (34 mV/uA) and the offset is divided by it. At fe61110,
before the repairs of DR17 to DR24, the same runs gave -1.136 to 1.120 uA at
slow_cold and -1.389 to 1.282 uA at fast_hot, and -1.25 to 1.20 uA at tt.
Sigma grew by 4 to 5% at each corner with the repairs; we have not
traced which of them moved it. The offset bench now runs at a 2 us step
(three samples at tt move by at most 0.0003 uA from 1 us). Offset trim,
the next part of the design, is what brings this margin back. Before the
repair of DR10, sample 13 at fast_hot stopped in its no-tone transient
136 us after EN with "timestep too small" at IPD (commit 148c50d); on
4ee10ce all 30 samples at both corners ran, and `make crossings` ended
without a failure.

## Trims

The offset and gain trims sit behind eleven level shifters that bring the
register's bits from VDDD to VDD. The offset DAC adds a signed current at
IOUT, and the gain trim changes R_L in lpf. Code 0 of both trims is the
circuit that the specification's rows judge, so every bench except the trim
benches runs with its trim inputs held low through 2 kohm. The sections below
take the blocks in signal order.

### Level shifters and VDDD-good detector

Each trim bit crosses from VDDD to VDD through one level_up, a static
single-ended shifter. Its input NMOS pulls node X down against a PMOS
pull-up of a few nA whose gate is PB, and OUT is NOR(X, OKB). The input
drives a gate only, so no current can flow from VDD into VDDD in any state.
One vddd_good is shared by all eleven shifters. It holds the PMOS diode on
PB (bias_ref's IB_TRIM sink), senses VDDD with a long NMOS against a PB
pull-up, and raises OKB while VDDD is low, while EN is low or while the
bias is absent. With OKB high every output is low and the trims fall back
to code 0.

| Cell | Port | Direction | Description |
|---|---|---|---|
| level_up | IN | input | trim bit at VDDD levels, gate only |
| level_up | PB | input | pull-up gate line from vddd_good |
| level_up | OKB | input | high holds OUT low |
| level_up | OUT | output | trim bit at VDD levels, high when set |
| vddd_good | VDDD | input | logic supply, sensed by a gate only |
| vddd_good | EN | input | low holds OKB high |
| vddd_good | PB | bias | IB_TRIM of bias_ref, about 13 nA at tt with EN high, pulled to VDD with EN low |
| vddd_good | OKB | output | high while VDDD is below its threshold, EN is low or the bias is absent |

The input NMOS (w 1u, l 1u) has a wide margin over the pull-up, a quarter
of the diode. At ss, 3.6 V and -40 C with 1.08 V on its gate it would carry
about 14 uA with its drain at VDD/2, against 3.5 nA from the pull-up, so X
sits within 0.1 mV of VSS with the bit set. We found these figures in a
scratch DC run with a copy of the device. The shifter's input threshold is
where the two currents meet, 0.34 to 0.59 V over the corners.

We set the VDDD sense threshold with the overdrive rather than with Vt
alone. XMs is w 0.5u, l 120u, so the 13 nA from PB needs some 0.2 V of
overdrive at tt. The beta multiplier's current falls at cold and rises when
hot, which moves the overdrive against Vt's drift. The threshold spans
0.79 to 0.96 V over the corners and crossings, while the shifters' input
thresholds, set by Vt at a nearly fixed current, span 0.34 to 0.59 V. The second stage pulls T high with an eighth of the
diode, half a shifter's pull-up, so that when the bias comes up on a VDD
ramp T rises after the X nodes and OKB falls only once they have settled.
OKB is NAND(T, EN), so with EN low it is high whatever T does.

With EN low, PB is at VDD and every pull-up is off. A shifter with IN low
then leaves X floating, but its NOR has XMpo (gate OKB, high) in series
with the X-driven PMOS, so no path from VDD to VSS exists whatever X does.
Likewise S and T in vddd_good may float with VDDD absent, and the NAND's
EN-driven NMOS cuts its only path.

#### Results

The level_up bench runs bias_ref with EN tied to VDD, one vddd_good and
eleven level_up with the pattern 10110010110 on their inputs (bit 0 first),
each input switched to VDDD or VSS through 2 kohm. Three transients check the
outputs over a 50 us window at each of seven settled points: VDD ramped over
1 ms and then VDDD over 100 us (VDDD absent, then up), VDDD first and then VDD
(one point), and VDD up with VDDD at 0 V, then held at 0.65 V, then up, then
with the pattern flipped to its complement. The 0.65 V hold lies above every
shifter's input threshold and below every VDDD threshold, so it is the point
that needs the OKB gate. Two DC sweeps give the thresholds. settle_us is the
longest time from the end of a supply ramp or of the pattern flip until
every output is right.

These are `signoff sim signoff/detector.toml level_up --corner CORNER` and
`signoff sim sweeps/crossings.toml level_up --corner CROSSING` at commit
dcacb6e, schematic. The level shifters' hard case (ss, 3.6 V, -40 C, VDDD
1.08 V) is the crossing ss_3v6_cold_wcs.

| Corner | wrong_bits | threshold_v | vddd_threshold_v | shifter_na | settle_us |
|---|---|---|---|---|---|
| tt | 0 | 0.467 | 0.871 | 4.21 | 6.9 |
| slow_cold | 0 | 0.585 | 0.915 | 3.38 | 7.9 |
| fast_hot | 0 | 0.349 | 0.843 | 5.40 | 5.9 |
| ss_3v6_cold_wcs | 0 | 0.585 | 0.917 | 3.46 | 12.2 |
| ss_3v0_cold_bcs | 0 | 0.593 | 0.957 | 4.54 | 7.5 |
| ff_3v0_hot_bcs | 0 | 0.349 | 0.839 | 5.28 | 5.1 |
| ff_3v6_hot_wcs | 0 | 0.337 | 0.789 | 4.05 | 8.3 |

All 77 checked outputs are right at every corner and crossing. A shifter
with its bit set draws at most 5.4 nA from VDD (fast_hot), against 20 nA
allowed. vddd_ua reads 12 to 15 pA (1.2e-5 to 1.5e-5 uA), which is the
bench's own off switches (1 Tohm each); the cells draw less from VDDD once
settled, and some 4 nA while VDDD ramps and charges the input gates.

In a scratch copy of the bench (not part of the project) with EN driven
low and a 0 V source in the VDD line of vddd_good and the eleven shifters,
these cells drew 0.58 / 0.0007 / 0.10 nA at tt / slow_cold / fast_hot with
VDDD absent, at 0.65 V and up, in both patterns. The tt figure is the
pull-ups' leakage at zero gate drive, about 40 pA a shifter, and it stays
far below the 1 uA standby row. In the same copy with EN tied to VDD, the
largest 1 us mean of their VDD current was 0.24 / 0.60 / 0.09 uA through the
VDD ramp with VDDD already up, so they add little to the supply ramp row. It
was 6 to 13 uA just after VDDD ramps up with VDD present, and 10 to 17 uA
just after the pattern flips, because X and OKB cross the middle slowly
and each NOR conducts for a few microseconds. These scratch runs were made
on the devices of af3f47b, which dcacb6e keeps unchanged.

Not run: mismatch samples, VDDD falling while VDD is up, the trims' DACs
as loads on OUT, and the VDD current with EN low in a project bench. The
detector has no hysteresis, so a VDDD ramp with noise around its threshold
can toggle OKB, which only moves the trims between their code and code 0
until VDDD is up.

#### Failures met in level_up and vddd_good

**Sense threshold at typical.** The first sense device, w 0.5u l 80u,
flipped at 0.81 V at tt, 0.87 V at slow_cold and 0.90 V at ss_3v0_cold_bcs.
We lengthened it to l 120u, which gave 0.87 V at tt and at most 0.96 V at
the crossings, still 0.12 V under the lowest VDDD.

**A bench that could not see the gate.** The first bench checked the
outputs only with VDDD at 0 V or fully up. With VDDD at 0 V every input is
at 0 V, so a shifter reads 0 with or without OKB, and a scratch copy of
level_up with both OKB gates tied to VSS still passed. The VDDD-absent run
now holds VDDD at 0.65 V for 200 us, and the same scratch copy gives
wrong_bits = 6 at tt.

**PWL time points.** A ramp that starts at t = 0 repeats the PWL's first
time point, which ngspice only warns about. Every ramp now starts at 10 us
or later.

### Offset DAC

The offset DAC adds a signed current into IOUT, where mult_core's own offset current appears, so a code moves OUT through R_L like an offset of the opposite sign. The current is derived from IB_CORE, so the trim follows the tail current, and with it the offset, over process and temperature. With EN low, IB_CORE falls to VSS and the DAC carries no current.

| Port | Description |
|---|---|
| IB | IB_CORE, gate load only |
| IOUT | mult_core output, near VZ |
| B5 to B0 | two's complement code at VDD levels, B5 the sign |

#### Circuit

A stack of eight NMOS (w=1.1u, l=16u) on IB copies the core bias at about a thirtieth, 42 nA at tt. Its devices have the length of mult_core's tail-bias diode, so the copy tracks it. A single w=0.5u l=50u copy did not (below). The copy feeds a one-unit PMOS reference, and the units of an M-2M ladder (after K. Bult and G. Geelen, "An inherently linear and compact MOST-only current division technique", IEEE JSSC, 1992) share its gate. The ladder has one unit per leg and two in parallel per rung, with every bulk on VDD, so series and parallel units compose exactly. The whole ladder is two units against the reference's one, so it carries twice the copy (85 nA, 32 LSB) and splits it into legs of 16, 8, 4, 2 and 1 LSB plus a 1 LSB terminator. Every unit is w=2u l=32u.

The code is two's complement, but the DAC steers sign and magnitude. B5 sends every leg either to the positive side (U) or to the negative side (V). On the positive side a leg goes to IOUT when its bit is set. On the negative side it goes to SD, the diode of a 1:1 NMOS mirror (w=1u l=16u) that sinks from IOUT, when its bit is clear, and the terminator joins it. A negative code is then its low bits inverted plus one LSB, which is its magnitude. The other switch of each pair goes to VSS, so no node between two switches is ever left floating. The mirror's gate is clamped to VSS while B5 is low, so at code 0 nothing reaches IOUT but the off switches' leakage. mult_core's output mirror diode A could take the negative current directly, but A is inside the drawn cell, so the DAC uses a mirror of its own rather than adding a port to mult_core.

The supply current is three copies, about 127 nA at tt, independent of the code.

#### LSB and range

IB_CORE comes out within 3% of 1.25 uA at all three corners of the lock, because the constant-overdrive bias absorbs the process and supply shifts together with the temperature. The DAC's LSB is therefore nearly the same at every corner, while the tone equivalent of one nA at IOUT is not (0.0338, 0.0285 and 0.0394 uA/nA at tt, slow_cold and fast_hot). The binding corner for the range is slow_cold. At least 2.0 uA of tone at 31 LSB needs 2.26 nA there, so the LSB is sized at about 2.6 nA (0.090 uA of tone at tt). The 1.6 nA that the architecture's Offset trim section names would reach only about 1.4 uA of tone at slow_cold.

At tt alone the LSB follows IB_CORE over temperature. With the first version of the block, at -40 C IB_CORE was 1.684 uA and the LSB 3.373 nA, and at 85 C 0.966 uA and 1.980 nA, a ratio that moves by about 2%. The copy and the ladder units are unchanged since.

#### Results

The offset_dac bench holds IOUT at 1.2 V, feeds mult_core's tail-bias diode from an ideal 1.25 uA and steps the code from -32 to 31 in a transient, one code every 40 us after a 300 us start. Each code is read over the last 10 us of its hold. Figures from `signoff sim signoff/detector.toml offset_dac --corner CORNER` on the tree of the trim landing (schematic):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| lsb_na (end-point fit) | 2.645 | 2.613 | 2.677 |
| dnl_lsb (limit 0.5) | 0.169 | 0.169 | 0.174 |
| nonmonotonic | 0 | 0 | 0 |
| range_pos_na | 81.86 | 80.88 | 82.83 |
| range_neg_na | -84.78 | -83.75 | -85.80 |
| zero_pa | 0.004 | -0.0006 | 5.93 |
| supply_na | 126.6 | 125.1 | 128.2 |

The leakage at code 0 is 0.0023 LSB at fast_hot, against the limit of 0.1 LSB. In the channel the offset DAC's reach at the trimmed gain is a row of the gain_trim bench (below). The planted fault (the bit-weight patch under tests/faults, B3 and B4 swapped at the switches) applied to a scratch copy of the tree gives dnl_lsb = 16.0 at tt.

Not run on the DAC alone: mismatch samples and the crossings' temperatures beyond the corners. The DAC in the channel, with mismatch, is in "Trims in the channel" below.

#### Failures met in offset_dac

- A single long copy (w=0.5u, l=64u, then 50u) gave an LSB per uA of IB_CORE of 1.92, 2.09 and 2.21 at slow_cold, tt and fast_hot. The stack of l=8u devices holds it within 2%.
- First sized for 2.04 nA at tt, assuming that the LSB would rise by some 46% at slow_cold as the core bias does at -40 C. At slow_cold it was 1.92 nA, 1.69 uA of tone, because the bias moves little across the corners of the lock. The LSB was raised to about 2.6 nA.
- The mirror was first w=1u l=16u a device. In the offset bench's samples the negative codes then missed by up to 0.07 uA of tone after the search (code -6, where the nominal step left 0.017 uA), while the positive codes landed within 0.004 uA of the nominal step's prediction. At 128 um2 a device (w=4u l=32u) its mismatch is about a third of that. The residual at code -6 was still 0.054 uA, so the copy stack and the ladder units went to four times their area too (w=1.1u l=16u and w=2u l=32u, the same ratios), which moved the LSB from 2.55 to 2.65 nA.
- The first block was a plain two's complement DAC: a 32 LSB leg through the mirror against the sum of the others. In the offset bench's 30 mismatch samples, the samples whose search gave a negative code missed by 0.05 to 0.10 uA of tone after the trim (0.6 to 1.2 LSB), where the positive codes landed within half an LSB: code -1 is -32 + 31, so it hangs on the match of the 32 LSB leg and its mirror to the other legs. The sign and magnitude steering puts small codes on small legs.
- The DC sweep of the first bench accepted false operating points (the ladder off) at some codes, with long ladder units and then with the series switches of the sign and magnitude steering. The bench now steps the code in a transient.
- With bias_ref in the bench the staircase stopped with "timestep too small" at its bit edges, and with an ideal bias at 1 us steps it still stopped at the first edge, on IB_CORE. The bench takes an ideal bias and at most 0.1 us a step (37 s for the three corners).

### Gain trim on R_L

R_L is a chain of rppd segments from IOUT to VZ: a fixed part, then
segments of 16, 8, 4, 2 and 1 steps. The 16-step segment is in the chain
while G4 is low, and each lower segment while its bit is high, so that
R_L = R0 (1 + 0.0096 code) for the two's complement code G4..G0 from -16 to
+15. Each segment is shorted by one NMOS switch (w 40u, l 0.45u, 8 fingers)
with its gate at VDD or VSS, and four inverters make the complements of
G3..G0 inside the block. At code 0 the switches of G3..G0 are on, and their
resistance (about 4 x 45 ohm at tt) is taken out of the fixed part, so code
0 is the old single resistor (w 0.5u, l 366.7u, b 7, 1.4924 Mohm at tt).
Every segment keeps w 0.5u and legs near 56 um, so their ratios to the fixed
part hold over process and temperature.

| Segment | Steps | rppd (w 0.5u) | R at tt |
|---|---|---|---|
| XRl (fixed) | | l 354.65u, b 6 | 1.263 Mohm |
| XRs4 | 16 | l 55.76u, b 7 | 229 kohm |
| XRs3 | 8 | l 55.81u, b 3 | 115 kohm |
| XRs2 | 4 | l 55.92u, b 1 | 57.3 kohm |
| XRs1 | 2 | l 56.15u, b 0 | 28.7 kohm |
| XRs0 | 1 | l 27.94u, b 0 | 14.3 kohm |

The segments sit at the VZ end of the chain. VZ is about 0.6 V in the
channel (0.18 of VDD from the divider in bias_ref), and a 10 uA reading at
code +15 puts the switches at most some 0.15 V above it, so they have 2 V or
more of gate drive at every corner. The largest steps are the carries: from code -1
to 0 three more switches turn on, which adds 3 Ron to the step (0.01 LSB).

The gain_dac bench drives 0.2 uA into IOUT with VZ held at 0.6 V, runs an
operating point at each code, and takes R_L from the voltage across the
block. A second operating point with the current off gives the leakage, the
current that the chain loses to VSS and returns through the VZ source, and
the VDD current. An untrimmed copy of the old resistor in the same deck is
the code-0 reference. Figures from `signoff sim signoff/detector.toml
gain_dac --corner CORNER` at b44e304 (schematic):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| step_pct (%) | 0.9595 | 0.9596 | 0.9595 |
| dnl_lsb (LSB) | 0.011 | 0.010 | 0.011 |
| nonmonotonic | 0 | 0 | 0 |
| range_pos_pct (%) | 14.39 | 14.39 | 14.39 |
| range_neg_pct (%) | -15.36 | -15.36 | -15.36 |
| zero_err_pct (%) | -0.0001 | -0.0022 | 0.0020 |
| max_step_pct (%) | 0.970 | 0.969 | 0.970 |
| leak_na (nA) | 0.0001 | 0.00001 | 0.0006 |
| idd_na (nA) | 0.0008 | 0.00001 | 0.055 |

The code-0 value is within 0.0023% of the old resistor, a quarter of a
hundredth of a step. The gain needs +11.8% with the fast process and bcs
passives and -9.1% with the slow process and wcs passives at 27 C and 3.3 V,
or +12.4% and -9.6% with 5% to spare, against +14.4% and -15.4% of range.
The same bench at the slow_cold and fast_hot process with 27 C
(`--at temp=27`) gives the same range and at most 0.015 LSB. With VZ held at
1.0 V and 1.5 V (`--at vz=1.5`) the worst figures are 0.022 LSB, a largest
step of 0.980% and a code-0 error of 0.013%, all at slow_cold with 1.5 V, so
the trim does not depend on where VZ sits.

C1 is not switched. The IOUT pole then moves with the code, from 5.5 kHz at
code -16 through 4.6 kHz at code 0 to 3.9 kHz at +15 (AC of lpf alone at tt,
a scratch deck). Nothing in the channel needs it to hold. The reading is the
DC part of IOUT, settling and bandwidth are set by the 200 Hz filter, and at
40 kHz C1 alone sets IOUT's impedance, which moves by 0.3% over the codes, so
the product term at OUT stays where it was. A switched C1 would have needed
MIM segments with switches on their plates, with more leakage at IOUT.

**Transmission gates.** The first switches were transmission gates (w 20u
each half), so that they would also serve with IOUT and VZ near 1.5 V. At
fast_hot the chain then lost up to 0.86 nA to VDD with the bits set
(0.16 nA from each off PMOS with its gate at VDD, and some 50 pA of PMOS
junction leakage), about 0.03 uA of tone. NMOS switches alone leak 0.6 pA
there and still meet every figure with VZ at 1.5 V.

**Switch width.** With the NMOS switches at w 20u the largest step with VZ
at 1.5 V reached 0.997% at slow_cold, too close to the 1% bound. At w 40u it
is 0.980%, and the fixed part was lengthened by 0.28 um to take the lower
code-0 resistance.

### Trims at the crossings

`signoff sim sweeps/crossings.toml level_up offset_dac gain_dac --corner
CROSSING` on the tree of the trim landing (schematic):

| Figure | ss_3v0_cold_bcs | ff_3v0_hot_bcs | ff_3v6_hot_wcs | ss_3v6_cold_wcs |
|---|---|---|---|---|
| level_up wrong_bits | 0 | 0 | 0 | 0 |
| shifter input threshold (V) | 0.593 | 0.349 | 0.337 | 0.585 |
| VDDD-good threshold (V) | 0.957 | 0.839 | 0.789 | 0.917 |
| shifter current, bit set (nA) | 4.54 | 5.28 | 4.05 | 3.46 |
| offset_dac lsb_na | 2.613 | 2.670 | 2.677 | 2.618 |
| offset_dac dnl_lsb | 0.169 | 0.175 | 0.174 | 0.165 |
| gain_dac step_pct | 0.960 | 0.959 | 0.959 | 0.960 |
| gain_dac dnl_lsb | 0.005 | 0.013 | 0.015 | 0.009 |
| gain_dac largest step (%) | 0.965 | 0.972 | 0.974 | 0.968 |

### Trims in the channel

In the top cell the eleven shifters and vddd_good sit on their own 0 V
supply probe (Vdd_trim), with the offset DAC and lpf's inverters. The DAC
copies IB_CORE, the gate of mult_core's tail mirror, and adds its current at
IOUT. Every trim input and VDDD carries 50 fF of wire from the register's
side of the block. Every channel bench drives VDDD from the corner's vddd and
the eleven inputs from sources behind 2 kohm (benches/harness.spice,
trim_inputs), at code 0 unless the bench is a trim bench. The start bench
sets every input high instead, so that the standby row sees the largest
count of set bits.

The offset search runs inside each mismatch sample of the offset bench. A
first 13.1 ms run gives the no-tone reading at 8.1 ms and the 5 uA reading
5 ms later. The deck then takes the code that cancels the no-tone reading
with the DAC's nominal step at OUT (3.95 mV, 2.645 nA through R_L at tt),
sets it on the trim inputs and runs a second 8.1 ms transient from power-up,
whose no-tone reading divided by the first run's gain is offset_trimmed.
(Until 2e70ae8 the runs were 16.1 and 10.1 ms, with the readings at 10.1 and
16.1 ms; in the 30 samples of a scratch `.ci/run` of 59f6b94 the earlier
windows read the no-tone output within 0.05 mV and the gain 0.23% lower, and
moved the offset row's mean -/+ 3 sigma by at most 0.003 uA, so the bench
takes a fifth less time.)
ngspice keeps the sample's mismatch across the two runs, since no reset
comes between them. The post recomputes the code from the written reading
and fails the run if the deck applied another one. The gain search is the
command bench gain_trim (lunartone/trim.py with benches/gain_trim.sp) at
each corner's process and passives, at 27 C and 3.3 V: a run at code 0 gives
the gain at 5 uA, the code is (43.0 mV/uA over it, minus 1) over the gain
step (0.9595%, from the gain_dac bench at tt), a second run gives the trimmed
gain, and two more runs at offset codes +31 and -32 give the offset DAC's
reach in uA of tone at the trimmed gain.

**Codes stepped inside a run.** The first decks stopped the run after the
search, changed the trim sources with alter and resumed. A third of the
offset samples, and the gain search at times, then stopped with "timestep too
small" at the step, where each shifter's output switches in nanoseconds. A
2 us ramp on the sources, started 5 us after the stop, did not help. Each
code now gets a run of its own from power-up, as a part would start after
its trim, at some 10 ms of transient more a sample.

**Transient stops in the channel.** With the trim cells in the top cell,
transients that had run at a 1 us step stopped with "timestep too small" at
the ns edges of bias_ref's FAST and of restore's PRE (1.2 to 1.6 ms after
EN), in up to half of the 30 offset samples and at several corners of the
linearity, settle and dcstep benches, at 2 us and at 1 us steps alike. On
single failing samples we ran the deck without the DAC (it ran), with the
DAC fed from a bias of its own (it stopped), with a single copy device, with
ten times the wire loads in the DAC, with rshunt, cshunt, vntol, abstol and
gmin options, with trapezoidal integration, and with 2 pF on the FAST and
PRE nets. Only a smaller trtol (ngspice's default is 7), which takes the
truncation error more seriously and so shortens the steps up to an edge, ran
every failing sample we tried. trtol=1 cost 40% more time on the first 2 ms
of a run and trtol=3 8%, and both ran the four samples we tried. In the CI
run that followed, trtol=3 stopped 17 of the 30 offset samples and two of the
linearity runs at the same edges, so signoff's [spice] options carry trtol=1
for every bench. In a 30-sample offset run at trtol=1, stopped after 17
samples had started, none had stopped at those edges (four stopped at the
code step that the deck then still made inside the run). The photodiode junction lost its 20 ohm series
resistance at the same time, because with it the nominal offset run stopped
at the PRE edge at 1 us and 2 us, and it ran without. No junction in the
benches ever conducts forward, so the resistance carried no current that
matters.

**Where the stops come from.** One offset sample that stopped at trtol=3
(seed 21, at 1.222 ms) stops the same way in a 2 ms scratch run. The step
that fails follows steps of 1.5 us, with no edge of a source near, and the
nodes that move fastest in it are those of bias_ref's timer trigger (RUN,
TX, TY) as FAST ends. With itl4=100 (ten times ngspice's iteration limit a
step) it stops at the same time to the nanosecond, so Newton does not merely
run out of iterations. 100 fF on RUN, TX and TY moved the stop to 1.42 ms,
and trtol=7 stopped at 1.224 ms. 1 Gohm from each of the DAC's V nodes to
VSS ran through, but 1 Gohm on the U nodes and DT as well stopped again at
1.222 ms, and rshunt=1e9 ran through. So the stops come with the regenerative
switching of the slow, low-current cells (the timer's trigger, restore's
one-shot, the shifters), and which sample stops moves with any small change
in the netlist; we found no change in a block that removes them, and trtol=1
stays.

**Sparse pivots at -40 C.** In a fresh-clone `.ci/run` of 9dd5de0 every
slow_cold run took three to four times as long as at tt, and the phase bench
there (four transients in one deck) was still in its fourth after 24
minutes, against signoff's 30 minutes a run; the CI of 59f6b94 (the same
circuit and benches) failed channel_phase and supply_ripple and the two
faults aimed at them. ngspice's
statistics for 4 ms of the linearity deck put 319 of 406 s into the matrix
factorisation at slow_cold, against 9 of 53 s at tt, for much the same count
of iterations (23,984 and 21,380): at -40 C, pivots under Sparse's pivtol
(1e-13) make it reorder. With pivtol=1e-18 the same 4 ms took 62 s in
23,923 iterations, and at tt the reading moved by 3 uV of 206 mV. KLU
(option klu) was 20% faster at tt but stopped the slow_cold transient
operating point in its first step, even with the same pivtol, and pivrel at
1e-2 or 1e-5 left 130 to 147 s of factorisation in 1.5 ms. In the CI run
of c25a0af at pivtol=1e-18 (`.ci/run` on a fresh clone, 70 minutes with
`make trim-drift` beside it for the first 45), every slow_cold run took
about as long as at tt, but the phase bench's in-phase run at slow_cold
stopped with "timestep too small" at 1.59 ms, after the deck's no-tone run.
The same in-phase run alone ran through, and the pair ran through at
pivtol 1e-15, 1e-16 and 1e-17 and at trtol=0.7, each in about 300 s on a
busy machine. signoff's [spice] options carry pivtol=1e-15, the value
nearest ngspice's default that ran the pair.

**The model bench without the trim cells.** The command bench `model` lists
the cells that its transistor runs simulate, and the list had not gained
vddd_good, level_up and offset_dac with the top cell, so those runs stopped
at "unknown subckt" in the fresh-clone run of 9dd5de0, and the model rows
could not pass. The
list now holds them.


**Trimmed offset.** In the 30 mismatch samples of the offset bench at tt
(CI run of 7f29a14, whose circuit and benches are those of the landing) the
untrimmed offset is -0.875 to +1.065 uA of tone (mean -/+ 3 sigma), the
search picks codes from -9 to +5, and the trimmed offset is -0.093 to
+0.094 uA (mean 0.0008, sigma 0.031 uA), inside the aim of 0.1 uA with
little to spare. Half an LSB of quantization alone is 0.026 uA at 1 sigma.
The rest is the DAC's real step against the nominal one that the search
divides by: the positive codes land within 0.006 uA of what the nominal step
predicts, while the negative ones (the V side and its mirror) read 3 to 9%
more current than the DAC bench says and miss by up to 0.054 uA (code -6).
We have not found why the channel's negative steps differ from the bench's;
the mirror's and the units' area (two attempts, above) did not move the
worst sample.

**Drift over temperature.** `make trim-drift JOBS=4` at 7fd711e (header of
`doc/results/trim_drift.csv`; schematic blocks with the extracted mult_core)
runs the search at 27 C in each of the 30 mismatch samples at tt (codes -9
to +5), then the sample at -40 and at 85 C with that code: the trimmed
offset is -0.128 to +0.150 uA at -40 C (mean 0.011, sigma 0.046 uA) and
-0.120 to +0.108 uA at 85 C (mean -0.006, sigma 0.038 uA), mean -/+ 3 sigma,
inside the aim of 0.3 uA. The largest single samples read -0.087 uA cold and
-0.080 uA hot. The gain of the same runs is 45.1 to 47.2 mV/uA cold and
39.8 to 40.9 hot. Those runs searched at 10.1 ms
and read at 16.1 ms, the offset bench's windows until c25a0af.

### Simulation time

`.ci/run` is aimed at 30 minutes on a fresh clone with 8 cores. The last
landing before the trims took 1823 s. With the trim cells a fresh-clone run
of 9dd5de0 was still in its spec stage after 75 minutes, and the CI of
59f6b94 took 6416 s. A channel transient follows the 20 kHz REF at about
1 us a step (reltol 1e-4, trtol=1): 4 ms of the linearity deck at tt took
5,656 accepted steps and 21,380 iterations, 2.5 ms an iteration, three
quarters of it in device evaluation (matrix load 40 of 53 s). Without the
trim cells the same 4 ms took 39.5 s (some 150 more devices make an
iteration 1.31 times longer), and trtol=1 about doubles the steps of the
steady state (above). Three attempts:

1. pivtol (Sparse pivots at -40 C, above): slow_cold runs went from three
   or four times the time at tt to about the same, and the phase bench at
   slow_cold back inside signoff's 30 minutes a run.
2. One transient operating point an AC run, with the optran settings after
   each reset (Benches), and tia_loop back at 1 us: tia_loop to about half,
   restore_loop a tenth shorter.
3. The offset bench's windows at 8.1 ms and 5 ms of tone (Trims in the
   channel), a fifth of its time, and the project's own rows of the longest
   benches first, so that they start before the short ones.

The fresh-clone `.ci/run` of 3f9b18c, with nothing of ours beside it but a
few runs of the unit tests, took 3931 s: 49 minutes for the detector's spec stage (2948 s; the runs add up to
some 22,000 s of one core, of which the offset bench's 30 samples take
6,900, restore_loop 3,000, linearity 2,400 and phase 2,300) and 15 for its
faults (912 s). In that run the faults stage ran each fault's bench at two
corners at a time, so the two faults on the phase bench, four transients a corner,
take two phase runs end to end (about 850 s). The aim stays unmet and open
(signoff/pending, ci_time). The run of 947064c, with the phase bench's post
mended (Benches) and the same figures to the last digit, took 3838 s (spec
2886 s, faults 866 s) and passed. The next steps in view are the phase bench in
shorter decks (the ripple runs apart, as before the trims) and the faults
stage with it, and a cause for the numerical stops that would let trtol go
back up.

Not taken: trapezoidal integration ran 4 ms of the linearity deck at tt in
26% less time but read 0.4% higher while the channel was still settling,
and was not tried over the corners and samples; KLU (above); reltol 1e-3,
which loosens every node's tolerance to 1.5 mV against offsets of a few
millivolts; and fewer samples, corners or faults, which the specification
sets.

### Trim cells with EN low and before their bias is up

| Block | With EN low | Before its bias is up, EN high |
|---|---|---|
| bias_ref, IB_TRIM sink | XMoff_trim holds IB_TRIM at VDD, so PB is at VDD and every pull-up is off | the sink follows the beta multiplier's VN from zero |
| vddd_good | OKB = NAND(T, EN) is high whatever S and T do; S and T may float but drive only gates whose paths EN cuts | T has no pull-up until PB is up, so OKB stays high and every shifter output low |
| level_up (x11) | OUT is held low by OKB; X may float, and the NOR's OKB-gated PMOS cuts its only path from VDD | the same, until vddd_good lets go once T is up, after the X nodes |
| offset_dac | IB_CORE is at VSS, so the copy, ladder and mirror carry nothing; its inputs are low (code 0), every leg is steered to VSS and SD is clamped | the ladder follows IB_CORE up at code 0 until the shifters release the code |
| lpf R_L trim | the shifter outputs are low, so the switches sit at code 0 (G3..G0 shorts on, G4's off); the inverters draw leakage only | code 0 |

The start bench's standby row runs with every trim bit set and VDDD present
(8.4 nA at tt and 2.4 nA at fast_hot, `.ci/run` of 9dd5de0, schematic); the
level_up bench's scratch copy with EN low (design notes of level_up) covers
VDDD absent and at 0.65 V.
