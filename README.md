# lunartone

lunartone is a pilot-tone detector for the monitor photodiode of an IHP SG13G2
optical transceiver. It takes 20 to 400 uA of DC photocurrent that carries a
20 kHz dither tone of 0.5 to 10 uA peak, rejects the DC part and gives a DC
voltage proportional to the tone, read as OUT minus VZ (about 50 mV per uA peak
at typical). It runs from 3.0 to 3.6 V over -40 to 85 C and draws at most
40 uA. Its core is a four-quadrant multiplier built from two cross-coupled PMOS
OTAs whose tails are steered in antiphase by the reference tone.

```
          VDD (photodiode cathode)
           |
          PD 5 pF                        REF (200 mV pk through 10 kohm)
           |                               |
    IPD ---+---[Rf 15k]---+              refin: cap_cmim, rhigh to VRY
     |     |              |                |
     |     +--(-) tia ----+-- TIAO --> XN   mult_core   YP/YN
     |        (+) VCM, 2 kHz    VCM --> XP   (two cross-coupled PMOS OTAs,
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

Every figure below is from the schematic, simulated in ngspice 45 with the
kit's models at the three corners of the specification: tt (3.3 V, 27 C),
slow_cold (ss, 3.0 V, -40 C, passives wcs) and fast_hot (ff, 3.6 V, 85 C,
passives bcs). They were copied from `spec/values.csv` of the run
`signoff run signoff/detector.toml` of 2026-12-24 on the sources of the commit
that added this table (whose parent is 502aa6b). No
figure comes from the model or an extracted layout yet.

| Row | Limit | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| supply_current | max 40 | uA | 29.3 | row at tt only | row at tt only |
| linearity | max 2 | % of full scale | 0.297 | 0.393 | 0.215 |
| function_typ | min 40 max 60 | mV/uA | 45.4 | row at tt only | row at tt only |
| function_corners | min 25 max 100 | mV/uA | 45.4 | 64.9 | 32 |
| mult_hd3 | max -40 | dBc | -49.4 | -47.4 | -51.1 |
| offset | min -1.5 max 1.5 | uA peak equivalent | -0.983 to 0.919 (mean -/+ 3 sigma, 30 samples) | 0.032 (no mismatch, outside CI) | 0.003 (no mismatch, outside CI) |
| dc_step | max 2 | % of reading | 1.52 | 1.94 | 1.92 |
| tia_phase_margin | min 55 | deg | 82.2 | 84.7 | 79.4 |
| settle_10ms | max 2 | % of final reading | 0.00634 (idc=2e-05), 0.000583 (idc=0.0004) | 0.291 (idc=2e-05), 0.00253 (idc=0.0004) | 7.19e-06 (idc=2e-05), 1.3e-06 (idc=0.0004) |
| restore_corner | min 200 max 2000 | Hz | 399 (idc=2e-05), 828 (idc=0.0004) | 293 (idc=2e-05), 530 (idc=0.0004) | 572 (idc=2e-05), 1360 (idc=0.0004) |
| restore_phase_margin | min 60 | deg | 84.3 (idc=2e-05), 78 (idc=0.0004) | 83.6 (idc=2e-05), 78.5 (idc=0.0004) | 84.7 (idc=2e-05), 77.4 (idc=0.0004) |
| follower_phase_margin | min 60 | deg | 76.3 | 77.6 | 74.3 |
| bias_startup | max 100 | us | 33.3 | 54 | 19.5 |
| model_agree | max 3 | % of reading | pending: no model yet | | |
| noise (stretch) | max 20 | nA rms | 3.13 | 3.11 | 3.21 |
| gain_spread (stretch) | max 20 | % | pending: no model yet | | |

The offset row is judged as mean plus and minus 3 sigma over 30 mismatch
samples at tt. The zero-mismatch offset, run once outside CI with
`signoff sim signoff/detector.toml offset --corner slow_cold,fast_hot --samples 0`,
is 0.032 uA at slow_cold and 0.003 uA at fast_hot, so the constant-overdrive
bias keeps the systematic part small at both ends. dc_step has little margin
at slow_cold and fast_hot (1.94% and 1.92% against 2%). The
noise row is an estimate from .noise. It adds the TIA's input noise near
20 kHz, folded into the 200 Hz band, to the output noise below 200 Hz
referred to the input with the typical gain of 50 mV/uA.

Rows without a figure are not built yet and stand in `signoff/pending`
together with the drawn multiplier core, the model, the datasheet and two of
the three planted faults. The benches that start from an operating point with
the restore loop closed take it from a 20 ms transient, and those that run a
transient start with EN low and raise it at 100 us, so `signoff` notes that
their operating points came from a transient.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| EN | input | CMOS to VDD | enable, high active; low turns every bias off and resets the restore integrator |
| IPD | input | held at VCM, about 1.0 V | photodiode anode, cathode at VDD |
| REF | input | 200 mV peak, DC level 0.5 to 2.5 V | reference tone in phase with the photodiode tone, coupled on chip |
| OUT | output | VZ + 50 mV per uA peak at typical | detected output |
| VZ | output | about 0.6 V | zero level, read as OUT minus VZ |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/` on the kit's
sg13_hv devices, rppd, rhigh and cap_cmim. `cells/detector.spice` wires them
and carries the estimated wire loads between them. Its `channel` subcircuit
brings the TIA loop and the restore integrator's loop out to pins, so that the
loop benches open them on the same netlist that the top cell closes.

| Cell | Function |
|---|---|
| bias_ref | beta-multiplier reference with rppd, start-up and EN gating; sink currents for every block, a constant-overdrive bias for mult_core, and VCM, VRY and VZ0 |
| tia | two-stage Miller amplifier with PMOS input and class-AB output, Rf = 15 kohm rppd; its VCM input through a 2 kHz low-pass |
| restore | integrator OTA on cap_cmim with rhigh R_int driving a degenerated hv NMOS sink on IPD; sink off and SUM held at VREF until the block's own bias is up, then a faster loop for the length of a one-shot |
| refin | cap_cmim coupling of REF into YP with rhigh bias to VRY, matched branch on YN |
| mult_core | two cross-coupled PMOS OTAs, folded NMOS tail transconductor degenerated by rppd, crosswise summing and a wide-swing cascode output mirror; drawn by `layout/mult_core.py` |
| lpf | R_L (rppd, 1.8 Mohm) from IOUT to VZ with C1, then R2-C2 for 200 Hz |
| follower | unity-gain buffer with class-AB output, used for OUT and VZ |

The TIA inverts, so TIAO drives the multiplier's XN input and VCM its XP input.
OUT minus VZ is then positive for a tone in phase with REF.

mult_core is the one drawn block. `make layout` runs its KLayout script on the
kit's SG13_dev PCells and writes `build/gds/mult_core.gds`, and both
configurations in `signoff/` point at that file, so every channel bench
simulates the extracted core while the other blocks stay schematics. The
floorplan, matching plan and drawn margins are in the layout section of
`doc/design_notes.md`, and `doc/mult_core_layout.png` shows the drawn core.

## Use

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice 45, KLayout's Python module, the IHP SG13G2
kit under `$PDK_ROOT` and Python 3. The Python packages (numpy, scipy, pytest
and klayout) are listed in `pyproject.toml`. `make run`, `make test` and
`make layout` install them first with `python3 -m pip install -e
".[test,layout]"`, and again only when `pyproject.toml` changes, so each works
as the first command in a new clone. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the open list in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make run` | the channel at typical with a 5 uA tone on 200 uA DC; prints the supply current (idd_ua) and the reading OUT minus VZ (reading_mv) |
| `make test` | the unit tests of the measurement package (`python3 -m pytest -q tests`) |
| `make layout` | draws mult_core into `build/gds/mult_core.gds` and prints its area and drawn margins |
| `make layout-png` | redraws `doc/mult_core_layout.png` from that GDS |
| `make signoff` | `signoff run` on every configuration in `signoff/` (`detector.toml` for the channel, `mult_core.toml` for the drawn core) |
| `.ci/run` | what CI runs: installs the tools and packages, `make test`, `make layout`, `signoff run` on every configuration, and prints `signoff/pending` |

Benches are plain ngspice decks in `benches/`, one for each group of rows of
the specification. Each writes its waveforms or loop data with `wrdata`, and
`python3 -m lunartone.post BENCH` turns them into the figures that `signoff`
judges.
