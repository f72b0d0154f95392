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

## restore

**No DC solution with EN high.** Newton, gmin stepping and source stepping all
fail on the closed channel with EN high, since the integrator's DC gain times
the TIA and the sink gives a loop gain near 5000. ngspice then falls back to a
short transient whose end state is wrong (TIAO at 2.5 V in one case). Loop and
noise benches take their operating point from a 20 ms transient (`optran`),
and the transient benches start with EN low and raise it at 100 us, as at
power-up.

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

## Benches

**Photodiode junction at the EN edge.** While EN is low, IPD rests one diode
drop above VDD. When the sink's preset turns on, IPD falls by 3 V in a few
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
(TIAO at 1.93 V), so that was not used.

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

Every figure in this section is from the schematic, made by `make crossings`
on 2026-12-25 on commit 148c50d. Limits are the specification's. The
supply-current limit holds at typical only and is shown for comparison.

### Blocks at the crossings

| Bench | Figure | Limit | ss_3v0_cold_bcs | ff_3v0_hot_bcs | ff_3v6_hot_wcs | ss_3v6_cold_wcs |
|---|---|---|---|---|---|---|
| supply | supply current (uA) | max 40 at tt | 30.4 | 29.7 | 29.0 | 33.8 |
| tia_loop | TIA phase margin (deg) | min 55 | 79.2 | 80.1 | 84.5 | 84.2 |
| restore_loop | restore corner at 20 uA (Hz) | 200 to 2000 | 539 | 571 | 317 | 294 |
| restore_loop | restore corner at 400 uA (Hz) | 200 to 2000 | 1054 | 1354 | 687 | 532 |
| restore_loop | restore phase margin at 20 uA (deg) | min 60 | 83.9 | 84.7 | 84.5 | 83.6 |
| restore_loop | restore phase margin at 400 uA (deg) | min 60 | 78.1 | 77.4 | 77.9 | 78.5 |
| follower_loop | follower phase margin (deg) | min 60 | 73.2 | 73.6 | 78.4 | 78.7 |
| startup | bias start-up (us) | max 100 | 27.6 | 19.9 | 38.1 | 52.3 |
| hd3 | multiplier HD3 (dBc) | max -40 | -46.0 | -47.3 | -49.6 | -49.0 |
| dcstep | DC-step change (% of reading) | max 2 | 1.53 | 1.99 | 1.49 | 1.68 |

Every crossing meets its limits. The DC step has the least margin, 1.99% at
ff_3v0_hot_bcs against 2%.

### No-tone start

The start bench raises EN at 100 us with DC photocurrent only and runs for
3 ms. The TIA counts as railed while TIAO is within 0.2 V of either supply,
and TIAO counts as settled once it stays within 10 mV of VCM. The gate
overshoot is the sink gate's peak above its mean over the last 100 us.

| Corner | DC | Railed (us) | Gate overshoot (mV) | TIAO settled after EN (us) |
|---|---|---|---|---|
| tt | 20 uA | 0 | 9.3 | 372 |
| tt | 400 uA | 78.8 | 5.0 | 462 |
| slow_cold | 20 uA | 0 | 2.2 | 893 |
| slow_cold | 400 uA | 177.7 | 3.6 | 863 |
| fast_hot | 20 uA | 0 | 71.9 | 131 |
| fast_hot | 400 uA | 32.9 | 1.9 | 239 |
| ss_3v0_cold_bcs | 20 uA | 0 | 0.2 | 546 |
| ss_3v0_cold_bcs | 400 uA | 84.0 | 2.3 | 415 |
| ff_3v0_hot_bcs | 20 uA | 1.1 | 21.8 | 216 |
| ff_3v0_hot_bcs | 400 uA | 66.0 | 0.8 | 187 |
| ff_3v6_hot_wcs | 20 uA | 6.6 | 84.3 | 252 |
| ff_3v6_hot_wcs | 400 uA | 97.6 | 2.6 | 366 |
| ss_3v6_cold_wcs | 20 uA | 0 | 2.7 | 765 |
| ss_3v6_cold_wcs | 400 uA | 130.1 | 2.9 | 766 |

Every run reaches its end. At 400 uA the railed time is spent at the lower
rail after the restore block wakes. While EN is low the photodiode pulls IPD
above VDD, and the sink must first discharge it at the OTA's slew rate, so
TIAO stays near VSS until IPD is back at VCM. The longest case is slow_cold,
where the bias also comes up later at 400 uA than at 20 uA.

### Offset over mismatch at the outer corners

The offset row of the specification is judged over 30 mismatch samples at
typical. We run 30 fixed-seed samples at slow_cold and fast_hot as
well (`signoff sim` with `--samples 30` at that corner), judged the same way.

| Corner | Samples | Mean (uA) | Sigma (uA) | Mean - 3 sigma (uA) | Mean + 3 sigma (uA) | Smallest, largest sample (uA) | Gain, mean (mV/uA) | Limit (uA) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 30 | -0.088 | 0.311 | -1.022 | 0.846 | -0.635, 0.656 | 58.5 | -1.5 to 1.5 |
| fast_hot | 29 of 30 | -0.163 | 0.379 | -1.301 | 0.974 | -0.826, 0.735 | 35.0 | -1.5 to 1.5 |

Both corners stay inside the limit over the samples that ran, with a sigma
close to the one at typical. At fast_hot, sample 13 stopped in its no-tone
transient 136 us after EN with "timestep too small" at IPD, while the restore
block was still in its fast acquisition at 200 uA. signoff therefore gives the
offset row no value at fast_hot, and `make crossings` failed on this run for
that sample alone. The fast_hot line above is over the other 29 samples. This
stop is not mended yet and stays listed here as a miss.
