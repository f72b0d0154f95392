"""Channel model: parameters from the block benches, readings against the transistors.

`python3 -m lunartone.model` is the command bench `model`: it prints agree_pct,
gain_spread_pct, phase_err_deg against the phase bench and the parameters of
the typical temperature. `python3 -m lunartone.model phase` is the command
bench `model_phase`: the model's channel phase and gain at the corner alone.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import measure
from .post import channel_phase, gain_dac, offset_dac, phase, print_figures
from .post import reading as post_reading
from .wrdata import read

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ("tia", "restore", "mult", "filter")
# the trims' DC benches, whose steps the model takes as they are
TRIM_DECKS = ("offset_dac", "gain_dac")
CHANNEL_DECK = ROOT / "benches" / "model_channel.sp"
PHASE_DECK = ROOT / "benches" / "phase.sp"
MODEL_SOURCE = ROOT / "models" / "detector.va"

AGREE_TONES_UA = (1, 2, 5, 10)
SPREAD_TEMPS = (-40, 27, 85)
SPREAD_TONE_UA = 5
# the phase bench's tone; the model's quadrature run has REF 90 degrees ahead
PHASE_TONE_UA = 5
QUADRATURE_DEG = 90
TRANSISTOR_STEP = "1u"
DC_CURRENTS_NA = (20000, 200000, 400000)
FILTER_CURRENTS_NA = (0, 100, 200, 400)

# the multiplier fixture drives these tone amplitudes at XN, V
MULT_AMPLITUDES = (15e-3, 75e-3, 150e-3)
# fixture 4 repeats fixture 2 with X a quarter period ahead
QUADRATURE_FIXTURE = 4
MULT_PERIODS = 4
REF_SOURCE_OHM = 10e3
# The multiplier bench's five fixtures share its one REF source, so each of
# their identical refin cells sees five times its resistance. Fitted against
# 10 kohm, one refin came out at 74 pF and 4.7 Mohm instead of 16 pF and 18 Mohm.
MULT_FIXTURES = 5
FIXTURE_SOURCE_OHM = MULT_FIXTURES * REF_SOURCE_OHM
# The network is fitted a decade either side of the tone. Below that, YN
# follows REF through R_p, the VRY divider and R_n behind C_n, a path that the
# model's network does not hold. With equal coupling capacitors it only scales
# the high-pass, but unequal ones bend the response below 2 kHz.
REFERENCE_BAND_HZ = (2e3, 200e3)
# adc_load of the harness on OUT and VZ
ADC_LOAD_OHM = 10e6

# one ngspice run a worker
WORKERS = 4
# model_phase reruns under a planted fault, so it is kept to two runs at a time
PHASE_WORKERS = 2


class ModelError(RuntimeError):
    """A simulation failed or a parameter cannot be measured."""


# A block bench whose operating point is off (bias_ref not started, the
# restore loop not settled) must not give parameters. VCM and VZ0 sit within
# 0.15 V of 1.0 V and 0.6 V at every corner.
VCM_RANGE = (0.85, 1.15)
VZ0_RANGE = (0.45, 0.75)
SINK_TOLERANCE = 0.01


def check_level(name, value, low, high):
    if not low <= value <= high:
        raise measure.MeasureError(f"{name} is {value:.4g}, outside {low:g} to {high:g}: wrong operating point")


# block figures

def at_frequency(data, name, frequency):
    """Complex value of an AC vector at frequency, interpolated on log f."""
    f = data["scale"]
    if not f[0] <= frequency <= f[-1]:
        raise measure.MeasureError(f"{frequency:g} Hz outside the AC sweep")
    value = data[name]
    x = np.log(f)
    return complex(np.interp(np.log(frequency), x, value.real), np.interp(np.log(frequency), x, value.imag))


def single_pole(response, reference, frequency):
    """Pole frequency of response / reference = 1 / (1 + j f / fp), from its phase at frequency."""
    lag = np.imag(reference / response)
    if not lag > 0:
        raise measure.MeasureError(f"no phase lag at {frequency:g} Hz")
    return frequency / lag


def tia_parameters(ac):
    """Rf, the closed-loop pole and the input resistance, from 1 A of AC into IPD."""
    low = at_frequency(ac, "zt", 10.0)
    tone = at_frequency(ac, "zt", measure.TONE_HZ)
    if not low.real < 0:
        raise measure.MeasureError(f"TIA transimpedance {low.real:g} ohm is not inverting")
    return {"rf": -low.real, "fp_tia": single_pole(tone, low, measure.TONE_HZ),
            "rin": abs(at_frequency(ac, "zin", measure.TONE_HZ))}


def restore_parameters(points, acs):
    """Integrator, gate low-pass and sink law from the restore fixture.

    points and acs are keyed by the DC current in A. The sink law
    1/G = rs + c / sqrt(I) goes through the two outer currents, and the middle
    one is left as a check.
    """
    currents = sorted(points)
    if len(currents) != 3:
        raise measure.MeasureError("the restore fixture needs three DC currents")
    taus, gate_poles, conductances = [], [], []
    for current in currents:
        ac = acs[current]
        integrator = at_frequency(ac, "ampo", 100.0) / at_frequency(ac, "sense", 100.0)
        taus.append(1 / (2 * np.pi * 100.0 * abs(integrator)))
        gate = at_frequency(ac, "gate", 1e3) / at_frequency(ac, "ampo", 1e3)
        gate_poles.append(single_pole(gate, 1.0, 1e3))
        conductances.append((at_frequency(ac, "isink", 10.0) / at_frequency(ac, "gate", 10.0)).real)
    isink = np.array([points[c]["isink"] for c in currents])
    if np.any(isink <= 0) or np.any(np.array(conductances) <= 0):
        raise measure.MeasureError("the sink does not conduct at every DC current")

    inverse = 1 / np.array(conductances)
    root = np.sqrt(isink)
    c_sink = (inverse[0] - inverse[2]) / (1 / root[0] - 1 / root[2])
    rs = inverse[0] - c_sink / root[0]
    if not c_sink > 0 or rs < 0:
        raise measure.MeasureError(f"sink law rs {rs:g} ohm, c {c_sink:g} has no meaning")
    vt = points[currents[1]]["ampo_v"] - rs * isink[1] - 2 * c_sink * root[1]
    middle = 1 / (rs + c_sink / root[1])
    return {"tau_int": float(np.mean(taus)), "fp_gate": float(np.mean(gate_poles)),
            "rs": rs, "c_sink": c_sink, "vt": vt,
            "sink_fit_pct": 100 * (middle / conductances[1] - 1),
            "g20_ms": 1e3 * conductances[0], "g400_ms": 1e3 * conductances[2]}


def reference_network(f, c_ref, c_yp, r_ref, source=REF_SOURCE_OHM):
    """(YP - YN) / source voltage: the source resistance, c_ref in series, c_yp and r_ref to ground."""
    s = 2j * np.pi * np.asarray(f, float)
    shunt = 1 / (1 / r_ref + s * c_yp)
    return shunt / (source + 1 / (s * c_ref) + shunt)


def fit_reference(ac):
    """c_ref, c_yp and r_ref from the AC ratio (YP - YN) / REF source, over REFERENCE_BAND_HZ."""
    f = ac["scale"]
    band = (f >= REFERENCE_BAND_HZ[0]) & (f <= REFERENCE_BAND_HZ[1])
    measured = ac["hy"][band]

    def residual(log_values):
        ratio = reference_network(f[band], *np.exp(log_values), source=FIXTURE_SOURCE_OHM) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    start = np.log([8e-12, 0.5e-12, 18e6])
    fit = least_squares(residual, start, x_scale=1.0)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.01:
        raise measure.MeasureError(f"reference coupling fit is off by {np.max(np.abs(fit.fun)):g}")
    c_ref, c_yp, r_ref = np.exp(fit.x)
    return {"c_ref": c_ref, "c_yp": c_yp, "r_ref": r_ref}


def product_constant(tran, start, stop):
    """Complex product constant K from fixtures 2 and 4, IOUT = i_off + Re(K x conj(y)) / 2.

    Both drive X at the same amplitude, fixture 4 a quarter period ahead, so
    their mean currents give the real and the imaginary part of K.
    """
    t = tran["scale"]
    offset = measure.window_mean(t, tran["i0"], start, stop)
    rows, currents = [], []
    for k in (2, QUADRATURE_FIXTURE):
        x = measure.phasor(t, tran[f"x{k}"], measure.TONE_HZ, start, stop)
        y = measure.phasor(t, tran[f"y{k}"], measure.TONE_HZ, start, stop)
        product = 0.5 * x * np.conj(y)
        if abs(product) < 1e-6:
            raise measure.MeasureError(f"fixture {k}: no product of X and Y")
        rows.append([product.real, -product.imag])
        currents.append(measure.window_mean(t, tran[f"i{k}"], start, stop) - offset)
    real, imaginary = np.linalg.solve(rows, currents)
    return complex(real, imaginary)


def mult_parameters(tran):
    """Product constant, its cubic term, its phase and the output offset.

    Each fixture k drives X at one amplitude, and the current into the filter
    is averaged over the last MULT_PERIODS tone periods. Fixture 0 has no X
    and gives the offset with the reference running. The multiplier lags Y at
    its tail nodes, so the product constant is turned by a small positive
    angle from the negative axis. The model holds that lag as a pole fp_mult
    on Y, whose loss at the tone is taken out of the constant.
    """
    t = tran["scale"]
    stop = t[-1]
    start = stop - MULT_PERIODS * measure.PERIOD
    constant = product_constant(tran, start, stop)
    if not constant.real < 0:
        raise measure.MeasureError("the product constant must be negative, X being TIAO minus VCM")
    lag = np.angle(-constant)
    if not 0 < lag < np.pi / 4:
        raise measure.MeasureError(f"product phase {np.degrees(lag):.3g} deg is no lag of a pole")
    turn = np.exp(1j * lag) * np.cos(lag)
    offset = measure.window_mean(t, tran["i0"], start, stop)
    amplitudes, constants = [], []
    for k in range(1, len(MULT_AMPLITUDES) + 1):
        x = measure.phasor(t, tran[f"x{k}"], measure.TONE_HZ, start, stop)
        y = measure.phasor(t, tran[f"y{k}"], measure.TONE_HZ, start, stop)
        product = 0.5 * (x * np.conj(y) * turn).real
        if abs(product) < 1e-6:
            raise measure.MeasureError(f"fixture {k}: no product of X and Y")
        amplitudes.append(abs(x))
        constants.append((measure.window_mean(t, tran[f"i{k}"], start, stop) - offset) / product)
    amplitudes = np.array(amplitudes)
    constants = np.array(constants)
    if not np.all(constants < 0):
        raise measure.MeasureError("the product constant must be negative, X being TIAO minus VCM")

    # K(A) = K0 (1 - 0.75 a3 A^2): the fundamental of x - a3 x^3
    slope, k0 = np.polyfit(amplitudes ** 2, constants, 1)
    fitted = k0 + slope * amplitudes ** 2
    return {"k_mult": k0, "a3": -slope / (0.75 * k0), "i_off": offset,
            "fp_mult": measure.TONE_HZ / np.tan(lag), "mult_phase_deg": np.degrees(lag),
            "mult_fit_pct": 100 * np.max(np.abs(fitted / constants - 1))}


def filter_network(f, r_l, c1, r2, c2):
    """V(IOUT) and V(LPO) for 1 A into IOUT: R_L and C1 at IOUT, then R2 and C2."""
    s = 2j * np.pi * np.asarray(f, float)
    branch = r2 + 1 / (s * c2)
    z_iout = 1 / (1 / r_l + s * c1 + 1 / branch)
    return z_iout, z_iout / (s * c2 * branch)


def filter_parameters(dc, ac):
    """R_L and the followers from DC points, C1, R2 and C2 from AC.

    The VZ follower sinks the current of R_L, so the slope of VZ against it is
    the followers' output resistance. OUT carries only the ADC load.
    """
    current = dc["scale"]
    if len(current) < 3 or np.ptp(current) <= 0:
        raise measure.MeasureError("the filter sweep needs three currents")
    r_l = np.polyfit(current, dc["rl_v"], 1)[0]
    r_out = np.polyfit(current, dc["vz_v"], 1)[0]
    if not 0 < r_out < 10e3:
        raise measure.MeasureError(f"follower output resistance {r_out:g} ohm")
    g_fol, v_fol = np.polyfit(dc["lpo_v"], dc["out_v"] * (1 + r_out / ADC_LOAD_OHM), 1)
    vz_model = v_fol + g_fol * dc["vz0_v"] + r_out * (current - dc["vz_v"] / ADC_LOAD_OHM)
    vz_error = np.max(np.abs(dc["vz_v"] - vz_model))
    if vz_error > 20e-6:
        raise measure.MeasureError(f"the VZ follower is {1e6 * vz_error:.0f} uV off the OUT follower's fit")

    # LPO alone fixes only the two coefficients of the denominator, so the
    # zero of IOUT at R2 C2 is fitted as well
    f = ac["scale"]
    band = (f >= 10) & (f <= 100e3)
    measured = np.concatenate([ac["zi"][band], ac["zf"][band]])

    def residual(log_values):
        ratio = np.concatenate(filter_network(f[band], r_l, *np.exp(log_values))) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    fit = least_squares(residual, np.log([17.5e-12, 16.8e6, 40e-12]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.01:
        raise measure.MeasureError(f"filter fit is off by {np.max(np.abs(fit.fun)):g}")
    c1, r2, c2 = np.exp(fit.x)
    return {"r_l": r_l, "c1": c1, "r2": r2, "c2": c2, "g_fol": g_fol, "v_fol": v_fol, "r_out": r_out,
            "vz0": float(dc["vz0_v"][0])}


def parameters(folder):
    """Every model parameter from the block benches' folders under folder."""
    folder = Path(folder)
    tia = folder / "tia"
    point = {k: float(v[0]) for k, v in read(tia / "op.txt", ["vcm_v", "ipd_v", "tiao_v"], min_rows=1).items()}
    check_level("VCM", point["vcm_v"], *VCM_RANGE)
    check_level("IPD minus VCM", point["ipd_v"] - point["vcm_v"], -0.02, 0.02)
    check_level("TIAO minus VCM", point["tiao_v"] - point["vcm_v"], -0.05, 0.05)
    values = {"vcm": point["vcm_v"]}
    values.update(tia_parameters(read(tia / "ac.txt", ["zt", "zin"])))

    restore = folder / "restore"
    points = {na * 1e-9: {k: float(v[0]) for k, v in
                          read(restore / f"restore_op_{na}.txt", ["isink", "ampo_v"], min_rows=1).items()}
              for na in DC_CURRENTS_NA}
    acs = {na * 1e-9: read(restore / f"restore_ac_{na}.txt", ["ampo", "sense", "gate", "isink"])
           for na in DC_CURRENTS_NA}
    for current, point in points.items():
        check_level(f"sink current at {1e6 * current:g} uA", point["isink"] / current,
                    1 - SINK_TOLERANCE, 1 + SINK_TOLERANCE)
    values.update(restore_parameters(points, acs))

    mult = folder / "mult"
    values.update(fit_reference(read(mult / "ac.txt", ["hy"])))
    tran = read(mult / "mult.txt", ["vcm0", "i0", "i1", "i2", "i3", "i4", "x1", "x2", "x3", "x4",
                                    "y1", "y2", "y3", "y4"])
    check_level("VCM of the multiplier bench", float(np.mean(tran["vcm0"])), *VCM_RANGE)
    values.update(mult_parameters(tran))

    lowpass = folder / "filter"
    check_level("VZ0", float(read(lowpass / "op.txt", ["vz0_v"], min_rows=1)["vz0_v"][0]), *VZ0_RANGE)
    names = ["rl_v", "lpo_v", "out_v", "vz_v", "vz0_v"]
    sweep = [read(lowpass / f"dc_{na}.txt", names, min_rows=1) for na in FILTER_CURRENTS_NA]
    dc = {name: np.array([float(point[name][0]) for point in sweep]) for name in names}
    dc["scale"] = np.array(FILTER_CURRENTS_NA) * 1e-9
    values.update(filter_parameters(dc, read(lowpass / "ac.txt", ["zf", "zi"])))

    values["offset_step"] = 1e-9 * offset_dac(folder / "offset_dac")["lsb_na"]
    values["gain_step"] = 1e-2 * gain_dac(folder / "gain_dac")["step_pct"]
    return values


# the model's own parameters; the rest are checks
MODEL_PARAMETERS = ("vcm", "rin", "rf", "fp_tia", "tau_int", "fp_gate", "vt", "rs", "c_sink",
                    "c_ref", "c_yp", "r_ref", "k_mult", "a3", "i_off", "fp_mult", "r_l", "c1", "r2", "c2",
                    "g_fol", "v_fol", "r_out", "vz0", "offset_step", "gain_step")


# decks

def spice_header(header, temp):
    """The corner's header at another temperature."""
    text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", header)
    if count != 1:
        raise ModelError("the corner header has no single .temp line")
    return text


def model_card(values):
    fields = " ".join(f"{name}={values[name]:.9g}" for name in MODEL_PARAMETERS)
    return f".model detector_model detector_va {fields}"


def channel_deck(header_text, netlist, osdi=None, card=None, params=None, stop="10.1m", step="0.25u"):
    """model_channel.sp for the transistors (netlist) or the model (osdi and card).

    params replaces values of the deck's .param line, and stop the run's length.
    """
    lines = CHANNEL_DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param ") and params:
            values = dict(word.split("=") for word in line.split()[1:])
            unknown = set(params) - set(values)
            if unknown:
                raise ModelError(f"model_channel.sp has no .param {sorted(unknown)}")
            values.update({k: f"{v:.9g}" if isinstance(v, float) else str(v) for k, v in params.items()})
            line = ".param " + " ".join(f"{k}={v}" for k, v in values.items())
        elif line.startswith("Xdut ") and osdi is not None:
            line = "Ndut" + line[4:].replace(" detector", " detector_model") + "\n" + card
        elif line.startswith("tran "):
            line = f"tran {step} {stop} 0 {step}"
        elif line.startswith(".include") and "detector.spice" in line and osdi is not None:
            continue
        body.append(line)
    top = [lines[0]]
    if osdi is not None:
        kept = [line for line in header_text.splitlines() if not line.startswith((".lib", ".include"))]
        top += kept + [".control", f"pre_osdi {osdi}", ".endc"]
    else:
        top += header_text.splitlines() + [f".include {netlist}"]
    return "\n".join(top + body) + "\n"


def block_deck(name, header_text, netlist):
    return bench_deck(ROOT / "benches" / f"model_{name}.sp", header_text, netlist)


def bench_deck(path, header_text, netlist):
    """A deck of the project with the corner's header and the cells, as signoff builds it."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], *header_text.splitlines(), f".include {netlist}", *lines[1:]]) + "\n"


def run_deck(folder, text):
    """Run one deck in its own folder; a failed or erroring run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if status.returncode != 0 or errors:
        raise ModelError(f"{folder}: ngspice failed ({status.returncode}): {errors[:3]}")
    return folder


def reading(folder):
    """OUT minus VZ over the last tone period, in V."""
    data = read(Path(folder) / "channel.txt", ["vo"])
    return measure.period_mean(data["scale"], data["vo"], data["scale"][-1])


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not installed")
    osdi = Path(folder) / "detector.osdi"
    status = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if status.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed: {status.stdout[-400:]} {status.stderr[-400:]}")
    return osdi


# figures

def agreement_pct(model, transistor):
    """Largest difference of the model's reading, in % of the transistor reading."""
    worst = 0.0
    for key, value in transistor.items():
        if not abs(value) > 0:
            raise measure.MeasureError(f"transistor reading at {key} is zero")
        worst = max(worst, 100 * abs(model[key] - value) / abs(value))
    return worst


def gain_spread_pct(gains, reference_temp=27):
    """Largest gain deviation over temperature from the gain at reference_temp, in %."""
    if reference_temp not in gains:
        raise measure.MeasureError(f"no gain at {reference_temp} C")
    reference = gains[reference_temp]
    if not reference > 0:
        raise measure.MeasureError("no positive gain at the reference temperature")
    return max(100 * abs(gain / reference - 1) for gain in gains.values())


def block_parameters(folder, header_text, netlist, temp, workers=1):
    """Run the four block benches and the two trim benches at temp, workers at a time, and fit the parameters."""
    folder = Path(folder)
    text = spice_header(header_text, temp)
    with ThreadPoolExecutor(workers) as pool:
        runs = [pool.submit(run_deck, folder / name, block_deck(name, text, netlist)) for name in BLOCK_DECKS]
        runs += [pool.submit(run_deck, folder / name, bench_deck(ROOT / "benches" / f"{name}.sp", text, netlist))
                 for name in TRIM_DECKS]
        for run in runs:
            run.result()
    return parameters(folder)


def run_model(folder, header_text, osdi, values, temp, params, stop="10.1m", step="0.25u"):
    """One run of model_channel.sp on the model; returns its folder."""
    deck = channel_deck(spice_header(header_text, temp), None, osdi, model_card(values), params, stop, step)
    return run_deck(folder, deck)


def run_models(pool, folder, header_text, osdi, values, runs):
    """Submit each distinct model run once; returns its reading's future by run.

    A run is (temperature, tone in uA, REF phase in degrees), and values holds
    the parameters by temperature.
    """
    def model_reading(temp, ua, phase_deg):
        name = f"model_{temp:g}C_{ua:g}uA_{phase_deg:g}deg"
        return reading(run_model(folder / name, header_text, osdi, values[temp], temp,
                                 {"itone": ua * 1e-6, "phase": phase_deg}))

    return {run: pool.submit(model_reading, *run) for run in dict.fromkeys(runs)}


def phase_runs(temp):
    """The phase bench's three readings: no tone, REF in phase and REF 90 degrees ahead."""
    return [(temp, 0, 0), (temp, PHASE_TONE_UA, 0), (temp, PHASE_TONE_UA, QUADRATURE_DEG)]


def model_channel_phase(readings, temp):
    """Phase figures of the model at temp from its readings by run, in V."""
    missing = [run for run in phase_runs(temp) if run not in readings]
    if missing:
        raise ModelError(f"no model reading for {missing}")
    return channel_phase(*(readings[run] for run in phase_runs(temp)))


def bench(folder, header, netlist, temp):
    folder = Path(folder)
    header_text = Path(header).read_text()
    temps = sorted(set(SPREAD_TEMPS) | {temp})
    osdi = compile_model(folder)
    runs = ([(temp, ua, 0) for ua in AGREE_TONES_UA]
            + [(t, ua, 0) for t in SPREAD_TEMPS for ua in (0, SPREAD_TONE_UA)] + phase_runs(temp))

    with ThreadPoolExecutor(WORKERS) as pool:
        # the phase bench itself, longest first
        transistor_phase = pool.submit(run_deck, folder / "transistor_phase",
                                       bench_deck(PHASE_DECK, spice_header(header_text, temp), netlist))
        # the transistors at 1 us, where they read within 0.03% of 0.25 us; the
        # phase bench's in-phase run is the same channel at the phase tone
        transistor = {ua: pool.submit(run_deck, folder / f"transistor_{ua}uA",
                                      channel_deck(spice_header(header_text, temp), netlist,
                                                   params={"itone": ua * 1e-6}, step=TRANSISTOR_STEP))
                      for ua in AGREE_TONES_UA if ua != PHASE_TONE_UA}
        blocks = {t: pool.submit(block_parameters, folder / f"blocks_{t:g}C", header_text, netlist, t)
                  for t in temps}
        values = {t: future.result() for t, future in blocks.items()}
        readings = run_models(pool, folder, header_text, osdi, values, runs)
        transistor = {ua: reading(future.result()) for ua, future in transistor.items()}
        transistor[PHASE_TONE_UA] = post_reading(transistor_phase.result() / "phase_in.txt")
        readings = {run: future.result() for run, future in readings.items()}
        transistor_phase = phase(transistor_phase.result())["phase_signed_deg"]
    transistor = {ua: transistor[ua] for ua in AGREE_TONES_UA}
    model = {ua: readings[temp, ua, 0] for ua in AGREE_TONES_UA}

    model_phase = model_channel_phase(readings, temp)["phase_signed_deg"]
    gains = {t: (readings[t, SPREAD_TONE_UA, 0] - readings[t, 0, 0]) / SPREAD_TONE_UA for t in SPREAD_TEMPS}
    figures = {"agree_pct": agreement_pct(model, transistor),
               "gain_spread_pct": gain_spread_pct(gains),
               "phase_err_deg": abs(model_phase - transistor_phase),
               "model_phase_deg": model_phase, "transistor_phase_deg": transistor_phase}
    for ua in AGREE_TONES_UA:
        figures[f"transistor_{ua}ua_mv"] = 1e3 * transistor[ua]
        figures[f"model_{ua}ua_mv"] = 1e3 * model[ua]
    for t in SPREAD_TEMPS:
        figures[f"gain_{t:g}c_mv_ua".replace("-", "m")] = 1e3 * gains[t]
    figures.update(printed_parameters(values[temp]))
    return figures


def phase_bench(folder, header, netlist, temp):
    """The model's channel phase and gain at the corner, with parameters from the block benches there."""
    folder = Path(folder)
    header_text = Path(header).read_text()
    osdi = compile_model(folder)
    values = {temp: block_parameters(folder / f"blocks_{temp:g}C", header_text, netlist, temp, PHASE_WORKERS)}
    with ThreadPoolExecutor(PHASE_WORKERS) as pool:
        futures = run_models(pool, folder, header_text, osdi, values, phase_runs(temp))
        readings = {run: future.result() for run, future in futures.items()}
    figures = model_channel_phase(readings, temp)
    figures.update(printed_parameters(values[temp]))
    return figures


# parameters as printed, in the units of the design notes
PRINTED = (("vcm", "vcm_v", 1), ("rin", "rin_ohm", 1), ("rf", "rf_kohm", 1e-3), ("fp_tia", "fp_tia_khz", 1e-3),
           ("tau_int", "tau_int_ms", 1e3), ("fp_gate", "fp_gate_khz", 1e-3), ("g20_ms", "g20_ms", 1),
           ("g400_ms", "g400_ms", 1), ("sink_fit_pct", "sink_fit_pct", 1), ("c_ref", "c_ref_pf", 1e12),
           ("c_yp", "c_yp_pf", 1e12), ("r_ref", "r_ref_mohm", 1e-6), ("k_mult", "k_mult_ua_v2", 1e6),
           ("a3", "a3_per_v2", 1), ("mult_fit_pct", "mult_fit_pct", 1), ("i_off", "i_off_na", 1e9),
           ("fp_mult", "fp_mult_mhz", 1e-6), ("mult_phase_deg", "mult_phase_deg", 1),
           ("r_l", "r_l_mohm", 1e-6), ("c1", "c1_pf", 1e12), ("r2", "r2_mohm", 1e-6), ("c2", "c2_pf", 1e12),
           ("g_fol", "g_fol", 1), ("v_fol", "v_fol_mv", 1e3), ("r_out", "r_out_ohm", 1),
           ("vz0", "vz0_v", 1), ("offset_step", "offset_step_na", 1e9), ("gain_step", "gain_step_pct", 1e2))


def printed_parameters(values):
    return {f"param_{label}": scale * values[name] for name, label, scale in PRINTED}


def command_environment():
    """Folder, header, netlist and temperature that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise ModelError(f"{missing} is not set") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["phase"]):
        print("usage: python3 -m lunartone.model [phase]", file=sys.stderr)
        return 2
    command, run = ("model_phase", phase_bench) if argv else ("model", bench)
    try:
        folder, header, netlist, temp = command_environment()
    except ModelError as error:
        print(f"{command}: {error}", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, temp)
    except (ModelError, ValueError, OSError) as error:
        print(f"{command}: {error}", file=sys.stderr)
        return 1
    return print_figures(command, figures)


if __name__ == "__main__":
    sys.exit(main())
