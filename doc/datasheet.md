# lunartone pilot-tone detector

lunartone is an analog IP block for IHP SG13G2 that measures the 20 kHz pilot
tone on the monitor photodiode of an optical transceiver. It takes 20 to
400 uA of DC photocurrent carrying a tone of 0.5 to 10 uA peak, rejects the
DC part, multiplies the tone by a reference tone in a four-quadrant
multiplier of two cross-coupled OTAs, and gives a DC voltage proportional to
the tone amplitude, read as OUT minus VZ. It runs from 3.0 to 3.6 V over -40
to 85 C and draws about 30 uA.

## Features

- 44 mV per uA peak at typical, 34 to 57 mV/uA over process, supply and temperature
- within 0.37% of full scale of a straight line from 0.5 to 10 uA
- DC photocurrent from 20 to 400 uA removed by a DC-restore loop, with the
  reading moving at most 0.57% for a 20 to 400 uA step
- the photodiode node held below VDD with EN low, while waking and through
  large DC steps
- channel phase within 3.7 degrees at 20 kHz, and 10 mV of 20 kHz supply
  ripple in phase with the reference reads at most 0.017 uA of tone
- output within 2% of final 10 ms after EN
- reference tone coupled on chip, driven through 10 kohm at any DC level
  from 0.5 to 2.5 V
- pseudo-differential output into an ADC (OUT against the zero level VZ)
- offset and gain trims, 6 and 5 bits at logic levels of a 1.2 V supply, that
  bring the offset within a fraction of an LSB and the gain to 43.0 mV/uA
  within 1% at every process corner
- no clocked logic: EN is a static enable, and the trim inputs are static
- a Verilog-A model of the channel that agrees with the transistors within
  0.22% and 0.61 degrees at typical

## Block diagram

```
  IPD --+-- tia (Rf 18 kohm) -- TIAO --> XN                         +--> follower --> OUT
        |                     VCMX ----> XP   mult_core --> IOUT --> lpf (R_L, 200 Hz)
        +-- restore: integrator on TIAO - VCM,        YP/YN          +--> VZ --> follower --> VZ
        |   degenerated NMOS sink                       ^
        +-- clamp to VSS, gate on the TIA's filtered VCM  |
                                                      refin <-- REF (200 mV pk through 10 kohm)
  bias_ref: reference, start-up, EN, constant-overdrive core bias, VCM, VRY, VZ0 --> every block
```

The TIA holds IPD at VCM (about 1.0 V) and turns the tone into a voltage at
TIAO. The restore loop compares TIAO with VCM and sinks the DC part of the
photocurrent, so only the tone passes through Rf. The multiplier's tail
transconductor takes the reference, the two cross-coupled PMOS pairs take
TIAO against VCM, and the DC part of their crosswise sum flows through R_L
into the VZ follower. The 200 Hz filter removes the 40 kHz product term.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | 0 V | ground and substrate |
| EN | input | CMOS to VDD | enable, high active; low turns every bias off and resets the restore loop |
| IPD | input | held at VCM, about 1.0 V | photodiode anode, cathode at VDD |
| REF | input | 200 mV peak, DC level 0.5 to 2.5 V | reference tone in phase with the photodiode tone, through 10 kohm |
| OUT | output | VZ + 44 mV per uA peak at typical | detected output |
| VZ | output | about 0.6 V | zero level, read as OUT minus VZ |
| VDDD | supply | 1.08 to 1.32 V | logic supply; the trim inputs switch against it |
| OFFSET[5:0] | input | CMOS to VDDD | offset trim code, two's complement |
| GAIN[4:0] | input | CMOS to VDDD | gain trim code, two's complement |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 3.0 | 3.3 | 3.6 | V |
| Logic supply VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| DC photocurrent | 20 | 200 | 400 | uA |
| Tone amplitude | 0.5 | | 10 | uA peak |
| Tone and reference frequency | | 20 | | kHz |
| Reference amplitude, through 10 kohm | | 200 | | mV peak |
| Photodiode capacitance | | 5 | | pF |
| Load on OUT and on VZ | | 10 pF and 10 Mohm | | |

## Electrical characteristics

Minimum and maximum are taken over the three corners of the specification:
tt (3.3 V, 27 C), slow_cold (ss devices, 3.0 V, -40 C, passives wcs) and
fast_hot (ff devices, 3.6 V, 85 C, passives bcs). Typical is tt. The source
column says which run made the figure and whether it comes from the
schematic, the extracted mult_core or the model. "CI" is `.ci/run` on a fresh
clone of 947064c (2026-12-26), with the trims at code 0 except in the trim
benches, whose channel benches simulate the extracted mult_core with the
other blocks as schematics with estimated wire loads, and whose model bench
runs the Verilog-A model beside them. "Crossings" is `make crossings JOBS=8`
at 4ee10ce, the same channel without the trim cells at four pairings of
process, supply, temperature and passives outside the three corners; a
figure marked as the worst over the operating range takes them in. The trim
rows below name their own runs.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply current | EN high, photocurrent excluded | | 30.0 | | uA | CI, tt only |
| Supply current, standby | EN low, photocurrent excluded, 20 and 400 uA, VDDD present and every trim bit set | 2.4 | 8.4 | 8.4 | nA | CI (start bench); crossings without the trim cells 1.0 to 7.6 |
| Supply current through power-up | largest 1 us mean, 1 ms ramp with EN tied to VDD, fast path included | 44.0 | 44.0 | 58.1 | uA | CI (startup bench) |
| Gain, OUT minus VZ | 0.5 to 10 uA, 200 uA DC | 34.2 | 44.3 | 57.7 | mV/uA | CI (linearity bench) |
| Nonlinearity | 0.5 to 10 uA, of full scale | | 0.407 | 0.570 | % | CI |
| Offset before trim | no tone, mean -/+ 3 sigma of 30 samples | | -0.878 to 1.066 | | uA peak equivalent | CI, tt only; slow_cold and fast_hot not rerun with Rf at 18 kohm |
| Multiplier HD3 | 150 mV peak on XN, 100 mV reference imbalance | -50.0 | -49.3 | -47.1 | dBc | CI, extracted mult_core alone |
| Reading change for a DC step | 5 uA tone, 20 to 400 uA in 1 us | | 0.131 | 0.711 | % of reading | CI (dcstep bench) |
| Recovery after that step | reading within 2%, worst over the operating range | 1.15 | 2.34 | 5.12 | ms | CI; crossings at 4ee10ce with Rf at 15 kohm (5.12 at ss_3v6_cold_wcs), not rerun |
| IPD minus VDD | EN low, waking and after that step, 20 and 400 uA | | | -0.65 | V | CI (start and dcstep benches); crossings at most -0.66 |
| Settling after EN | error at 10 ms, 20 and 400 uA | | 0.002 to 0.009 | 0.211 | % of final | CI |
| Channel phase | 5 uA tone, REF in phase and 90 degrees ahead | 2.23 | 2.63 | 3.61 | deg | CI (phase bench) |
| Supply ripple | 10 mV peak of 20 kHz on VDD in phase with REF, no tone | | 0.0066 | 0.0158 | uA peak equivalent | CI (phase bench) |
| Restore-loop corner | 20 to 400 uA | 346 | 472 to 937 | 1542 | Hz | CI |
| TIA phase margin | 5 pF photodiode, 20 and 400 uA | 64.5 | 68.6 | 82.0 | deg | CI |
| Restore-loop phase margin | 20 and 400 uA, steady and acquiring | 64.9 | 65.5 | | deg | CI |
| Follower phase margin | ADC load | 74.3 | 76.3 | 77.6 | deg | CI |
| Bias start-up | every bias current of the channel, after EN or a 1 ms supply ramp | 26.2 | 32.4 | 37.6 | us | CI |
| Input-referred noise | 200 Hz output bandwidth, estimate from .noise, referred with the gain of the same run | 2.32 | 2.91 | 3.58 | nA rms | CI |
| Gain over temperature | tt process and supply, -40 to 85 C, from 27 C | -7.63 | | +5.92 | % | `make results JOBS=3` at 21d4131 (offset bench) |
| Gain over temperature, model | same | -7.64 | | +6.04 | % | model, CI (model bench) |
| Model against transistors | 1, 2, 5 and 10 uA at tt | | 0.53 | | % of reading | model and schematic, CI (model bench) |
| Model phase against transistors | 5 uA at tt | | 0.53 | | deg | model and schematic, CI (model bench) |
| Offset after trim | no tone, the offset search in each of 30 samples, mean -/+ 3 sigma | -0.092 | | 0.097 | uA peak equivalent | CI, tt only (offset bench) |
| Offset after trim, over temperature | code found at 27 C, then -40 and 85 C, 30 samples at tt, mean -/+ 3 sigma | -0.128 | | 0.150 | uA peak equivalent | `make trim-drift JOBS=4` at 7fd711e (-0.128 to +0.150 at -40 C, -0.120 to +0.108 at 85 C), schematic with the extracted mult_core |
| Gain after trim | 5 uA on 200 uA DC, 27 C, 3.3 V, each process with its passives, the gain search | 42.82 | 42.82 | 43.04 | mV/uA | CI (gain_trim bench); codes -2 (tt), -12 (slow), +12 (fast) |
| Offset trim reach | reading change from offset code 0 to +31 and to -32 at the trimmed gain, 27 C, 3.3 V | 2.65 | 2.80 to 2.89 | 3.07 | uA peak equivalent | CI (gain_trim bench) |
| Offset trim step | into IOUT, DAC bench with 1.25 uA core bias | 2.613 | 2.645 | 2.677 | nA | `signoff sim` offset_dac on the tree of 68127c8 (corners) and at 28d80df (crossings) |
| Offset trim step error | largest, 64 codes, three corners and four crossings | | | 0.175 | LSB | same, and `signoff sim sweeps/crossings.toml` |
| Gain trim step | of R_L, three corners and four crossings | 0.959 | 0.960 | 0.974 | % | `signoff sim` gain_dac at e3e6a4c (corners) and 28d80df (crossings); mean step, largest step |
| Gain trim range | of R_L | -15.4 | | +14.4 | % | same |
| Level-shifter input threshold | corners and crossings | 0.337 | 0.467 | 0.593 | V | `signoff sim` level_up at e3e6a4c (corners) and 28d80df (crossings) |
| VDDD-good threshold | corners and crossings | 0.789 | 0.871 | 0.957 | V | same |
| Level-shifter current | bit set, from VDD, corners and crossings | 3.38 | 4.21 | 5.40 | nA | same |
| Reading against tone frequency | 10 to 50 kHz, REF at the tone frequency, from 20 kHz, worst over the three corners | -1.09 | | +2.81 | % | model, `make sweeps JOBS=3` at 21d4131 |

## Typical performance curves

Transfer at the three corners, with the straight line fitted to each
(`make results JOBS=3` at 21d4131, linearity bench, schematic with the
extracted mult_core):

![transfer](datasheet_transfer.png)

Reading against tone frequency with REF at the same frequency, 5 uA tone
(model, `make sweeps JOBS=3` at 21d4131). From 10 to 50 kHz it stays within
-1.09 and +2.81% of the 20 kHz reading at the three corners, both ends at
fast_hot. Near 2 kHz the restore loop's peaking lifts the reading by up to
15% at tt, and at 1 kHz its high-pass and the reference coupling take it
9% below the 20 kHz reading at tt and 43% below at fast_hot. Above 50 kHz
the TIA's pole takes it down by 1.9 to 2.1% at 100 kHz and 5.6 to 7.5% at
200 kHz. The model's multiplier has only a single pole for its own lag,
fitted at 20 kHz, so the curve far from 20 kHz is an estimate.

![frequency](datasheet_frequency.png)

Reading against the phase of REF, 5 uA tone (model, `make sweeps JOBS=3` at
21d4131). It follows the cosine of the phase, shifted by about 2 degrees, so
a reference 90 degrees ahead reads -7.0 mV at tt (-8.4 and -8.0 mV at
slow_cold and fast_hot) instead of the offset. The transistors' phase is
2.37 to 3.67 degrees at the three corners (CI, phase bench).

![phase](datasheet_phase.png)

Gain over temperature at tt process and supply. The points are transistor
runs (`make results JOBS=3` at 21d4131, offset bench), the line is the model
with parameters from the block benches at each temperature (`make sweeps`,
same commit). The two agree within 0.19%.

![temperature](datasheet_temperature.png)

Reading after a 20 to 400 uA step of the DC photocurrent at 14 ms, 5 uA tone
(`make results JOBS=3` at 21d4131, dcstep bench, schematic with the
extracted mult_core):

![dcstep](datasheet_dcstep.png)

Reading after EN rises at 0.1 ms, 5 uA tone on 20 and 400 uA at tt
(`make results JOBS=3` at 21d4131, settle bench, schematic with the
extracted mult_core). The reading swings to -452 mV (20 uA) and -344 mV
(400 uA) some 0.1 ms after EN while the restore loop acquires, and settles
well inside 10 ms.

![startup](datasheet_startup.png)

## Layout

Only the multiplier core, mult_core, is drawn. It measures 181.84 um by
194.26 um (35324 um2) with 1106 fF of extracted wiring, passes the kit's DRC
and LVS, and holds its signal pairs in a cross-coupled common-centroid quad
(CI, `signoff run signoff/mult_core.toml`).

![mult_core](mult_core_layout.png)

## Application notes

**Reference drive.** REF takes the reference tone through an external
10 kohm and couples it on chip, so any DC level from 0.5 to 2.5 V serves.
The reading is proportional to the reference amplitude and to the cosine of
the phase between reference and photodiode tone, so the reference should be
in phase with the tone at the photodiode. A reference at a different
frequency from the tone gives no DC reading: 0.5 to 2 kHz away, the model
reads the offset (about 1 mV at tt) with a beat of 74 mV (0.5 kHz) down to
18 mV (2 kHz) peak for a 5 uA tone, which the ADC must average away
(`make sweeps JOBS=3` at 21d4131).

**ADC load.** OUT and VZ are buffered, each rated for 10 pF and 10 Mohm.
Read OUT minus VZ. The output bandwidth is 200 Hz at typical and about
125 Hz at slow_cold.

**EN and start-up.** EN is a static level. After EN rises, or after a 1 ms
supply ramp with EN tied high, every bias current of the channel is within
5% of final within 35 us; a replica divider holds VCM for 0.8 to 1.7 ms
meanwhile. The restore loop acquires with a faster loop until the fast path
has let go and for 0.1 to 0.3 ms after, and the reading is within 2% of final
by 10 ms at every corner. While it acquires, the reading can swing several
hundred millivolts negative. With EN low the channel draws a few nA, a clamp
takes the photocurrent and holds IPD at 0.6 to 1.8 V, and OUT and VZ are high
impedance, so the ADC's load sets their level (VSS through 10 Mohm). The
same holds through a supply ramp with EN tied high until each amplifier's
own bias is up.

**Trims.** The offset code adds a signed current at the multiplier's
output, 2.65 nA a step (3.95 mV at OUT and 0.090 uA of tone at typical), and
follows the multiplier's bias, so a trim made at 27 C holds over
temperature as the offset itself moves. The gain code changes R_L by 0.96%
a step, from -15.4% to +14.4%. Both codes are two's complement, and code 0
is the untrimmed part that the tables above describe. The trims are found
with the part at its operating DC photocurrent and REF present:

1. Power up with the register held in reset while VDDD ramps, raise EN and
   wait 10 ms.
2. With no tone, read OUT minus VZ over whole tone periods. The offset code
   is minus the reading over 3.95 mV, rounded and clipped to -32..31.
3. At 27 C, with OFFSET written, read OUT minus VZ with no tone and again
   with a 5 uA tone in phase with REF. The gain is the difference over 5 uA.
   The gain code is (43.0 mV/uA over the measured gain, minus 1) over 0.0096,
   rounded and clipped to -16..15.

VDD and VDDD may come up in either order. While VDDD is below its good
threshold (0.79 to 0.96 V) or EN is low, both trims sit at code 0, and no
current flows from VDD into VDDD in any state.

**DC steps.** A fast step of the DC photocurrent pushes IPD up until the
clamp takes the extra current, at 2.2 to 2.6 V and at least 0.68 V below
VDD, and the reading recovers within 2% in at most 5.12 ms over the
operating range (crossing ss_3v6_cold_wcs). In steady state the reading
moves at most 0.57% between 20 and 400 uA.

## Not covered

- Only mult_core is drawn and extracted. The other blocks are schematics with
  estimated wire loads, and there is no top-level layout, pad ring or ESD.
- The serial register that drives the trim inputs, and a second tone
  channel, are later work.
- The trimmed offset over temperature is simulated at tt only, at -40 and
  85 C with the code found at 27 C (`make trim-drift`).
- Supply rejection is simulated only for 20 kHz ripple in phase with the
  reference, the case that reads as tone. Substrate coupling, ageing and
  the photodiode's own noise are not simulated. The noise figure is an
  estimate from .noise.
- Mismatch runs at tt in CI, and at slow_cold and fast_hot only in the
  recorded `make crossings` run.
- The model holds no noise and no rails other than a soft limit on the TIA
  output, and its acquisition after EN uses design values, not fitted ones.
