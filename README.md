# lunartone

lunartone is a pilot-tone detector for the monitor photodiode of an IHP SG13G2
optical transceiver. It takes 20 to 400 uA of DC photocurrent that carries a
20 kHz dither tone of 0.5 to 10 uA peak, rejects the DC part and gives a DC
voltage proportional to the tone, read as OUT minus VZ (about 43 mV per uA peak
at typical). It runs from 3.0 to 3.6 V over -40 to 85 C and draws at most
40 uA. Its core is a four-quadrant multiplier built from two cross-coupled PMOS
OTAs whose tails are steered in antiphase by the reference tone. An offset trim
and a gain trim, set by eleven bits at logic levels of a 1.2 V supply, let a
part be calibrated once in production.

```
          VDD (photodiode cathode)
           |
          PD 5 pF                        REF (200 mV pk through 10 kohm)
           |                               |
    IPD ---+---[Rf 18k]---+              refin: cap_cmim, rhigh to VRY
     |     |              |                |
     |     +--(-) tia ----+-- TIAO --> XN   mult_core   YP/YN
     |        (+) VCM, 2 kHz   VCMX --> XP   (two cross-coupled PMOS OTAs,
     |                                        folded NMOS tail transconductor)
   restore: sink NMOS + Rs <-- integrator (TIAO against VCM)   | IOUT
            fast acquisition for 0.1 to 0.3 ms after EN        v
                                        lpf: R_L to VZ, C1, 200 Hz R2-C2
                                                               |
                                        follower --> OUT       |  follower --> VZ
   bias_ref: beta multiplier, start-up, EN, constant-overdrive core bias,
             VCM, VRY, VZ0 --> every block
```

## Results

The figures below come from `.ci/run` on a fresh clone of commit 947064c
with an empty HOME (2026-12-26), read from `spec/values.csv` of its `signoff
run signoff/detector.toml` and from the report of `signoff run
signoff/mult_core.toml`. Every bench runs the trims at code 0 except the
trim benches, and the start bench sets every trim bit for its standby row.
The model rows compare the Verilog-A model with the transistors in the same
run. They are simulated in ngspice 45 with the kit's models at the three
corners of the specification: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V,
-40 C, passives wcs) and fast_hot (ff, 3.6 V, 85 C, passives bcs).
mult_core is its extracted layout in every bench, and the other blocks are
schematics with estimated wire loads. signoff's status column says "met on
the schematic" for the channel rows although mult_core is extracted there,
so we state it here. The rows after the stretch rows are the project's own,
with aims from the design review. The gain search (gain_trimmed and the
offset DAC's reach) runs at 27 C and 3.3 V with each corner's process and
passives.

| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| supply_current | max 40 | uA | 30.0 | row at tt only | row at tt only |
| linearity | max 2 | % of full scale | 0.407 | 0.570 | 0.256 |
| function_typ | min 40 max 60 | mV/uA | 44.3 | row at tt only | row at tt only |
| function_corners | min 25 max 100 | mV/uA | 44.3 | 57.7 | 34.2 |
| mult_hd3 (mult_core alone, extracted) | max -40 | dBc | -49.3 | -47.1 | -50.0 |
| offset | min -1.5 max 1.5 | uA peak equivalent | -0.878 to 1.066 (mean -/+ 3 sigma, 30 samples) | row at tt only | row at tt only |
| dc_step | max 2 | % of reading | 0.131 | 0.0274 | 0.711 |
| tia_phase_margin | min 55 | deg | 68.6 (20 uA), 79.1 (400 uA) | 72.0 (20 uA), 82.0 (400 uA) | 64.5 (20 uA), 75.8 (400 uA) |
| settle_10ms | max 2 | % of final reading | 0.0018 (20 uA), 0.0086 (400 uA) | 0.184 (20 uA), 0.211 (400 uA) | 0.0005 (20 uA), 0.0011 (400 uA) |
| restore_corner | min 200 max 2000 | Hz | 472 (20 uA), 937 (400 uA) | 346 (20 uA), 599 (400 uA) | 680 (20 uA), 1542 (400 uA) |
| restore_phase_margin (worse of steady and acquiring) | min 60 | deg | 77.6 (20 uA), 65.5 (400 uA) | 76.0 (20 uA), 66.0 (400 uA) | 78.9 (20 uA), 64.9 (400 uA) |
| follower_phase_margin | min 60 | deg | 76.3 | 77.6 | 74.3 |
| bias_startup (whole channel, all bias currents) | max 100 | us | 32.4 | 37.6 | 26.2 |
| model_agree (model against transistors) | max 3 | % of reading | 0.530 | row at tt only | row at tt only |
| noise (stretch) | max 20 | nA rms | 2.91 | 2.32 | 3.58 |
| gain_spread (stretch, model) | max 20 | % | 7.64 | row at tt only | row at tt only |
| supply_ripple (own): 10 mV of 20 kHz on VDD | max 0.02 | uA peak equivalent | 0.0066 | 0.0012 | 0.0158 |
| channel_phase (own) | max 5 | deg | 2.63 | 2.23 | 3.61 |
| gain_trimmed (own): after the gain search, 27 C, 3.3 V | max 1 | % from 43.0 mV/uA | 0.417 | 0.263 | 0.104 |
| offset_trim_reach_up (own): offset code 0 to +31 | min 2.0 | uA peak equivalent | 2.80 | 2.65 | 2.97 |
| offset_trim_reach_down (own): offset code 0 to -32 | min 2.0 | uA peak equivalent | 2.89 | 2.73 | 3.07 |
| model_phase (own): model against transistors | max 1 | deg | 0.53 | row at tt only | row at tt only |
| model_channel_phase (own): the model's channel phase | max 5 | deg | 2.10 | row at tt only | row at tt only |
| standby_current (own): VDD current with EN low, every trim bit set | max 1 | uA | 0.0084 (20 uA), 0.0084 (400 uA) | 0.0081 (20 uA), 0.0081 (400 uA) | 0.0024 (20 uA), 0.0024 (400 uA) |
| supply_ramp_peak (own): 1 us mean through a 1 ms ramp and the fast path | max 60 | uA | 44.0 | 46.6 | 58.1 |
| ipd_standby (own): IPD minus VDD, EN low and rising | max 0 | V | -1.34 (20 uA), -0.90 (400 uA) | -1.00 (20 uA), -0.65 (400 uA) | -1.65 (20 uA), -1.17 (400 uA) |
| ipd_overload (own): IPD minus VDD after the 20 to 400 uA step | max 0 | V | -0.90 | -0.66 | -1.14 |
| trim_dnl_gain (own): largest step error of the R_L trim, lpf alone | max 0.5 | LSB | 0.011 | 0.010 | 0.011 |
| level_up (own): wrong shifter outputs over the supply sequences | max 0 | bits | 0 | 0 | 0 |
| offset_trimmed (own): after the offset search in each sample | min -0.1 max 0.1 | uA peak equivalent | -0.092 to 0.097 (mean -/+ 3 sigma, 30 samples) | row at tt only | row at tt only |
| trim_dnl_offset (own): largest step error of the offset DAC alone | max 0.5 | LSB | 0.169 | 0.169 | 0.174 |

| Drawn mult_core | Figure | Run |
|---|---|---|
| area (mult_core.area_um2) | 35324 um2 (181.84 um x 194.26 um) | `signoff run signoff/mult_core.toml` in the same `.ci/run` |
| extracted wiring capacitance (mult_core.wiring_fF) | 1106 fF | same |
| DRC, LVS, extraction, planted merged-well fault | pass, 21 devices and 8 ports match, fault caught by LVS | same |
| largest N+ to substrate-tie distance | 11.23 um (LU.b at most 20 um) | `make layout` in the same `.ci/run` |
| smallest Metal1 or Metal2 space drawn | 0.60 um (wide-line rule 0.6 um) | same |

The four planted circuit faults are caught in the same run: swapped signal
inputs fail channel_phase, an undersized VCM filter capacitor fails
supply_ripple, refin's coupling capacitor a decimal off fails
model_channel_phase, since the model's refin fit follows it, and two bits of
the offset DAC swapped at its switches fail trim_dnl_offset.

The offset row is judged as mean plus and minus 3 sigma over 30 mismatch
samples at tt. ngspice hands out the mismatch draws in netlist order, so any
added device gives a fresh draw. Its runs at slow_cold and fast_hot were made
outside CI by `make crossings JOBS=8` at commit 4ee10ce, with Rf at 15 kohm
(-1.24 to 1.12 and -1.50 to 1.29 uA), and were not rerun after Rf went to
18 kohm. The noise row is an estimate from .noise. It adds the TIA's input
noise near 20 kHz, folded into the 200 Hz band, to the output noise below
200 Hz referred to the input with the gain that the same bench measures with
a 5 uA tone (43.8, 56.3 and 34.0 mV/uA at tt, slow_cold and fast_hot). The
four crossings of process, supply and passives, the no-tone start and the
DC-step recovery are in the design notes.

The model bench compares the model with the transistors at 1, 2, 5 and
10 uA on 200 uA DC (44.67 against 44.57 mV at 1 uA, 444.90 against
443.96 mV at 10 uA), the phase of both from the phase bench's readings
(-2.63 degrees on the transistors, -2.10 in the model), and the model's gain
over -40 to 85 C at tt with parameters from the block benches at each
temperature gives the gain-spread row (46.57, 43.92 and 40.57 mV/uA at -40,
27 and 85 C). The long sweeps on the model are in `doc/results` (`make
sweeps`), and the datasheet, `doc/datasheet.md`, collects the figures and
curves. Its transistor curves come from `make results JOBS=3` at 21d4131,
with Rf at 15 kohm and R_L at 1.8 Mohm, and were not rerun.

Every row of the specification is built, and `signoff/pending` holds only
what is open. The benches that start from an operating point with the restore
loop closed take it from an 8 ms transient, and those that run a transient
start with EN low and raise it at 100 us, so `signoff` notes that their
operating points came from a transient. Every bench runs with gear integration at reltol
1e-4, trtol 1 and pivtol 1e-15 (signoff's [spice] options); the design notes
(Trims) say why. With EN low the DC operating point
still fails at tt and slow_cold (gmin and source stepping stop at a singular
matrix on the Miller nodes CC1 and CC2 of the TIA and the followers, between
an rppd and its MIM capacitor on an output gate that the hold keeps at a
rail), and converges at fast_hot.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| EN | input | CMOS to VDD | enable, high active; low turns every bias off, holds every output stage off and resets the restore integrator |
| IPD | input | held at VCM, about 1.0 V | photodiode anode, cathode at VDD; with EN low a clamp takes the photocurrent at 0.6 to 1.8 V |
| REF | input | 200 mV peak, DC level 0.5 to 2.5 V | reference tone in phase with the photodiode tone, coupled on chip |
| OUT | output | VZ + 43 mV per uA peak at typical | detected output; high impedance with EN low |
| VZ | output | about 0.6 V | zero level, read as OUT minus VZ; high impedance with EN low |
| VDDD | supply | 1.08 to 1.32 V | logic supply; the trim inputs switch against it |
| OFFSET[5:0] | input | CMOS to VDDD | offset trim code, two's complement, from the trim register |
| GAIN[4:0] | input | CMOS to VDDD | gain trim code, two's complement, from the trim register |

With EN low the channel draws a few nA from VDD. OUT and VZ are then
high impedance, so the ADC's own load sets their level: the 10 Mohm and
10 pF that the benches hang on each pull them to VSS. The TIA output is
high impedance too and follows IPD through Rf. The same holds while the
supply ramps up with EN tied to VDD, until each amplifier's own bias is up.

VDD and VDDD may come up in either order. While VDDD is below its good
threshold (0.79 to 0.96 V over the corners and crossings) or EN is low, every
level shifter's output is low and both trims sit at code 0. The trim inputs
drive gates only, so no current flows from VDD into VDDD in any state. The
trim register has no power-on reset of its own, so its RSTN must be held low
while VDDD ramps, which keeps the trims at code 0 until they are written.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/` on the kit's
sg13_hv devices, rppd, rhigh and cap_cmim. `cells/detector.spice` wires them
and carries the estimated wire loads between them. Its `channel` subcircuit
brings the TIA loop and the restore integrator's loop out to pins, so that the
loop benches open them on the same netlist that the top cell closes.

| Cell | Function |
|---|---|
| bias_ref | beta-multiplier reference with rppd, start-up and EN gating; sink currents for every block, a constant-overdrive bias for mult_core, and VCM, VRY and VZ0; a replica divider that drives VCM for 0.8 to 1.7 ms after the reference is up (FAST) |
| tia | two-stage Miller amplifier with PMOS input and class-AB output, Rf = 18 kohm rppd; its VCM input through a 2 kHz low-pass, bypassed while bias_ref's fast path holds VCM; a PMOS clamp from IPD that takes the photocurrent with EN low and through large DC steps |
| restore | integrator OTA on cap_cmim with rhigh R_int driving a degenerated hv NMOS sink on IPD; sink off and SUM held at VREF until the block's own bias is up, then a faster loop for the length of a one-shot |
| refin | cap_cmim coupling of REF into YP (16 pF) with rhigh bias to VRY, a high-pass near 550 Hz; matched branch on YN |
| mult_core | two cross-coupled PMOS OTAs, folded NMOS tail transconductor degenerated by rppd, crosswise summing and a wide-swing cascode output mirror; drawn by `layout/mult_core.py` |
| lpf | R_L (rppd, 1.5 Mohm at code 0) from IOUT to VZ with C1, then R2-C2 for 200 Hz; R_L is trimmed by rppd segments that NMOS switches short |
| follower | unity-gain buffer with class-AB output, used for OUT and VZ |
| level_up | static single-ended level shifter from VDDD to VDD, one a trim bit; its input drives a gate only, and its output is held low while OKB is high |
| vddd_good | shared by the shifters: their pull-up bias from bias_ref's IB_TRIM, and OKB, high while VDDD is low, EN is low or that bias is absent |
| offset_dac | 6-bit current DAC into IOUT, an M-2M ladder fed from a copy of IB_CORE, so that its step follows the tail current; the sign bit's 32 steps are sunk through a mirror of its own |

The TIA inverts, so TIAO drives the multiplier's XN input and VCM its XP input.
OUT minus VZ is then positive for a tone in phase with REF. XP takes VCM
through its own copy of the TIA's VCM low-pass (VCMX), so that supply ripple
on VCM reaches both multiplier inputs alike.

## Trims

The offset trim adds a signed current into IOUT, where mult_core's own offset
appears, and the gain trim changes R_L. Because both the offset current and
the DAC's current flow through R_L, the offset step referred to the tone does
not move with the gain code, and the two trims are independent. Code 0 of
both is the circuit that the specification's rows judge.

| Trim | Code | Step | Range | Follows |
|---|---|---|---|---|
| OFFSET[5:0] | -32 to +31 | 2.65 nA into IOUT at tt (2.61 at slow_cold, 2.68 at fast_hot), 3.95 mV at OUT and 0.090 uA of tone at tt | -85 to +82 nA | IB_CORE, so the trim holds over temperature as the offset does |
| GAIN[4:0] | -16 to +15 | 0.96% of R_L (largest step 0.97%) | -15.4% to +14.4% of R_L | rppd, like R_L |

The trims are found as production test finds them, with the part at its
operating DC photocurrent and REF present:

1. Power up with RSTN low while VDDD ramps, then raise EN and wait 10 ms.
2. With no tone, read OUT minus VZ over whole periods of the tone. The offset
   code is the reading divided by the offset step at OUT (3.95 mV at tt),
   rounded, negated and clipped to -32..31. Write OFFSET.
3. At 27 C, with OFFSET written, read OUT minus VZ with no tone and again
   with a 5 uA tone in phase with REF. The gain is the difference over 5 uA.
   The gain code is (43.0 mV/uA over the gain, minus 1) divided by 0.0096,
   rounded and clipped to -16..15. Write GAIN.

The offset bench runs step 2 inside each mismatch sample, and the gain_trim
bench runs step 3 at every process corner, on the transistors. In the CI run
of 947064c (Results) the gain search reads 43.66, 48.42 and 38.63 mV/uA at
code 0 with the tt, slow and fast process, picks codes -2, -12 and +12, and
lands at 42.82, 42.89 and 43.04 mV/uA. The offset search picks codes from
-9 to +5 in the 30 samples at tt. `make trim-drift JOBS=4` at 7fd711e
(schematic blocks, extracted mult_core) takes each sample's code found at
27 C to -40 and 85 C: -0.128 to +0.150 uA and -0.120 to +0.108 uA (mean
-/+ 3 sigma), against an aim of 0.3 uA. The steps, the DAC benches at the
corners and crossings, and the numerical settings that the channel
transients need are in the design notes (Trims).

mult_core is the one drawn block. `make layout` runs its KLayout script on the
kit's SG13_dev PCells and writes `build/gds/mult_core.gds`, and both
configurations in `signoff/` point at that file, so every channel bench
simulates the extracted core while the other blocks stay schematics. The
floorplan, matching plan and drawn margins are in the layout section of
`doc/design_notes.md`, and `doc/mult_core_layout.png` shows the drawn core.

## Model

`models/detector.va` is the channel as the equations of its blocks, in
Verilog-A that OpenVAF compiles, with the pins of the top cell so that a bench
can take either. It is continuous in time: every filter is an internal node
with `ddt`. The command bench `model` (`python3 -m lunartone.model`) runs four
block benches at its corner, takes the parameters below from them, runs the
model and the transistor channel on the same deck (`benches/model_channel.sp`)
at tones of 1, 2, 5 and 10 uA peak on 200 uA DC, and prints `agree_pct`, the
largest difference in % of the transistor reading. It also runs the block
benches at -40, 27 and 85 C at the typical process and supply and prints the
model's `gain_spread_pct`, the largest gain change from 27 C, and it runs the
phase bench on the transistors and the model with REF in phase and 90 degrees
ahead and prints the difference of their phases, `phase_err_deg`.

| Block | In the model | Parameters from |
|---|---|---|
| tia | IPD held at VCM through `rin`; TIAO minus the filtered VCM is `-rf i` behind one pole `fp_tia` | `model_tia.sp`: AC of the TIA with the photodiode, mult_core on TIAO and the DC current through an ideal sink |
| restore | integrator on TIAO minus VCM (`tau_int`), gate low-pass `fp_gate`, sink law 1/G = `rs` + `c_sink`/sqrt(I) and threshold `vt` | `model_restore.sp`: operating point and AC at 20, 200 and 400 uA with an ideal TIA |
| refin | REF through `c_ref` into YP, `c_yp` and `r_ref` to ground, whose high-pass gives most of the channel's phase | AC of `model_mult.sp` |
| mult_core | IOUT = `i_off` + `k_mult` vx (1 - `a3` vx^2) vy, with vy behind a pole `fp_mult` | `model_mult.sp`: XN driven from VCM through a copy of the TIA's VCM low-pass on the kit's rhigh and cap_cmim at the corner, XP through the channel's own copy, plus 15, 75 and 150 mV of tone against REF, and 75 mV a quarter period ahead for the product's phase |
| lpf | `r_l` to VZ with `c1`, then `r2` and `c2` | `model_filter.sp`: DC points and AC |
| follower | gain `g_fol`, offset `v_fol`, output resistance `r_out`, VZ0 level `vz0` | `model_filter.sp` |

The enable is a smooth step of EN at half the supply. After EN the loop runs
`acq_gain` (22.6) times faster for about `t_acq` (1.4 ms, the fast path's
1.2 ms at tt and the one-shot after it) with the gate low-pass bypassed, and
the model draws `idd` (30 uA) from VDD. These three
are design values and are not fitted. The model has no rail other than a soft
0.9 V limit on the TIA output, and no noise.

`make sweeps` runs the long sweeps on the model at the three corners, each
with parameters from the block benches at that corner (and at each
temperature of the temperature sweep), and writes `doc/results/model_*.csv`.

The command bench `model_phase` (`python3 -m lunartone.model phase`) runs
the model alone. It takes the parameters from the four block benches at the
corner's own temperature, runs the model with no tone, with 5 uA in phase and
with REF 90 degrees ahead, and prints the model's `phase_deg`,
`phase_signed_deg`, `gain_mv_ua` and the parameters it used. The project's own
row model_channel_phase holds `phase_deg` to the 5 degrees of channel_phase
at tt. It is there so that a slip in a block moves a figure of the model. The
planted fault `undersized_ref_coupling_cap.patch` draws refin's XCp at 1.6 pF
instead of 16 pF, and the model follows it through its refin fit.

| Run at tt | model_phase.phase_deg (model) | phase.phase_deg (schematic) |
|---|---|---|
| c1ded86 | 2.12 | 2.73 |
| c1ded86 with the fault | 10.13 | 10.58 |

The model figures come from `signoff sim signoff/detector.toml model_phase
--corner tt` and the others from `signoff sim signoff/detector.toml phase
--corner tt`, on the tree and on a patched copy of it. mult_core is extracted
in every run.

## Logic

The channel has no clocked logic. EN is a static enable, and the acquisition
one-shot in restore is an RC delay with a Schmitt inverter. The trim inputs
are static pins at VDDD levels. The serial register that will drive them
(trim_regs, with its logic bench, reset test and flow) is not built yet and
stands in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice 45, OpenVAF (for the model), KLayout's
Python module, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3. The Python packages (numpy, scipy, pytest,
klayout and matplotlib) are listed in `pyproject.toml`. `make run`, `make test`
and `make layout` install them first with `python3 -m pip install -e
".[test,layout,plot]"`, and again only when `pyproject.toml` changes, so each
works as the first command in a new clone. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the open list in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make run` | the channel at typical with a 5 uA tone on 200 uA DC; prints the supply current (idd_ua) and the reading OUT minus VZ (reading_mv) |
| `make test` | the unit tests of the measurement package (`python3 -m pytest -q tests`) |
| `make layout` | draws mult_core into `build/gds/mult_core.gds` and prints its area and drawn margins |
| `make layout-png` | redraws `doc/mult_core_layout.png` from that GDS |
| `make results` | runs the linearity, offset, dcstep and settle benches outside CI and reduces their waveforms into the CSV files in `doc/results`, 13 minutes with `JOBS=3` beside `make sweeps` on 8 cores |
| `make sweeps` | the long sweeps on the model at the three corners (tone amplitude, tone frequency, REF offset and phase, DC current, temperature) into `doc/results/model_*.csv`, 12 minutes with `JOBS=3` beside `make results` on 8 cores |
| `make crossings` | one short bench for each block at the four crossings, the no-tone start at every corner and crossing, and 30 offset samples at slow_cold and fast_hot, outside CI; 15 minutes with `JOBS=8` on 8 cores |
| `make trim-drift` | the offset bench's search at 27 C in each of 30 mismatch samples at tt, then the same code at -40 and 85 C, into `doc/results/trim_drift.csv`, outside CI |
| `make datasheet` | draws the datasheet curves `doc/datasheet_*.png` from the CSV files in `doc/results`, and fails for each curve whose file is missing or unreadable |
| `make signoff` | `signoff run` on every configuration in `signoff/` (`detector.toml` for the channel, `mult_core.toml` for the drawn core) |
| `.ci/run` | what CI runs: installs the tools and packages, `make test`, `make layout`, `signoff run` on every configuration, and prints `signoff/pending`; 3838 s on a fresh clone of 947064c on 8 cores, over the aim of 30 minutes (design notes, Simulation time) |

Benches are plain ngspice decks in `benches/`, one for each group of rows of
the specification. Each writes its waveforms or loop data with `wrdata`, and
`python3 -m lunartone.post BENCH` turns them into the figures that `signoff`
judges.
