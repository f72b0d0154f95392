"""Figures of each bench, from the files its deck wrote in $SIGNOFF_DIR.

Run as `python3 -m lunartone.post BENCH`; prints one `name = number` line a figure.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .wrdata import read

# tones of the linearity bench, nA peak; 0 is the offset point
LINEARITY_TONES_NA = (0, 500, 1000, 2000, 5000, 10000)

# The noise bench refers its baseband noise with its own gain, read 6 ms after
# a 5 uA tone starts from the settled operating point (within 0.2% of final).
NOISE_BANDWIDTH_HZ = 200.0
NOISE_TONE = 5e-6
NOISE_TONE_START = 1e-3
NOISE_GAIN_STOP = 7e-3

# dcstep bench: 20 to 400 uA at 14 ms, reading back within 2% of its final value
# and compared with the one at the end of the run, 10 ms after the step
STEP_TIME = 14e-3
STEP_STOP = 24e-3
RECOVERY_BAND = 0.02
# The reading settles after EN with a time constant of about 1.4 ms at
# slow_cold, and was still 0.24% from final at 10 ms. Its change over the last
# 2 ms before the step, some three times its remaining error, must stay within
# a tenth of the 2% dc_step limit.
STEP_DRIFT_WINDOW = 2e-3
STEP_DRIFT_PCT = 0.2
# The last reading is taken as final only if the recovered reading holds for 2 ms
# before the run ends.
RECOVERY_HOLD = 2e-3

# tia_peak_ua is the largest current from the TIA output stage into TIAO (Rf with
# Cf and the TIAO loads, not its own Miller capacitors) over the last 20 tone
# periods of the 10 uA run
TIA_WINDOW = 1e-3

# Operating-point limits of the loop benches. The values quoted are the extremes
# that tia_loop, restore_loop and follower_loop print at the three corners and
# the four crossings of make crossings, at 20 and 400 uA where the bench has a
# DC level.

# TIAO sits -1.04 to +0.31 mV from VCM, so 20 mV leaves a factor of 19.
TIAO_WINDOW_V = 0.02

# The integrator output and sink gate span 0.49 V (fast_hot, 20 uA) to 1.48 V
# (slow_cold, 400 uA, 1.52 V below VDD). The follower output-stage gates keep
# at least 0.50 V from VSS and 0.62 V from VDD. A railed output sits within
# about 0.1 V of its rail, and 0.25 V leaves 0.24 V to the closest good value.
RAIL_MARGIN_V = 0.25

# OUT and VZ sit 0.06 to 0.41 mV above their inputs, so 5 mV leaves a factor of 12.
FOLLOWER_ERROR_V = 5e-3

# No node moves more than 1.2 uV after the operating point (along a transient
# tail, or between the points of the channel's transients 1 ms apart). An
# unsettled restore loop moves by millivolts within its 0.12 to 0.54 ms time
# constant, and 0.1 mV is still far below what would change the AC figures.
DRIFT_LIMIT_V = 1e-4
# Below this an operating-point row holds no supply: ngspice gives 1 for a
# vector of an analysis that kept no operating point.
MIN_VDD_V = 2.5


# offset bench: no tone up to 8.1 ms, then 5 uA read at 13.1 ms
OFFSET_TONE_START = 8.1e-3
OFFSET_STOP = 13.1e-3
# the trimmed run, no tone
OFFSET_TRIMMED_STOP = 8.1e-3
OFFSET_CODES = (-32, 31)
# offset_drift bench: the search run to 10.1 ms, then each temperature's run
# with no tone up to 10.1 ms and 5 uA read at 16.1 ms
DRIFT_TONE_START = 10.1e-3
DRIFT_STOP = 16.1e-3
# every corner reads 25 to 100 mV/uA; below 1 mV/uA the channel is not detecting
OFFSET_MIN_GAIN = 1e-3

# mult_gain bench: X and Y at -+50 mV
MULT_VX = 0.05
MULT_VY = 0.05

# dcstep bench: tone at the TIA and restore nodes over 1 ms windows, 1 ms
# before the step and 8.5 ms after it, where the reading has recovered at
# every corner and crossing (5.4 ms at most)
TONE_WINDOWS = (("low", STEP_TIME - 1e-3), ("high", STEP_TIME + 8.5e-3))
TONE_WINDOW = 1e-3
TONE_NODES = ("tiao", "ipd_v", "vcm", "vcmf", "gate")
# the 5 uA tone gives some 75 mV at TIAO; below 1 uV the TIA is not working
TONE_MIN_V = 1e-6


def reading(path, stop=None):
    """OUT minus VZ averaged over one tone period, ending at stop or at the run's end."""
    data = read(path, ["vo"])
    end = data["scale"][-1] if stop is None else stop
    return measure.period_mean(data["scale"], data["vo"], end)


def supply(folder):
    data = read(folder / "supply.txt", ["idd", "vo"])
    t = data["scale"]
    return {
        "idd_ua": 1e6 * measure.period_mean(t, data["idd"], t[-1]),
        "reading_mv": 1e3 * measure.period_mean(t, data["vo"], t[-1]),
    }


def linearity(folder):
    tones = np.array(LINEARITY_TONES_NA) * 1e-3
    readings = np.array([reading(folder / f"lin_{na}.txt") for na in LINEARITY_TONES_NA]) * 1e3
    span = tones > 0
    slope, _, _ = measure.line_fit(tones[span], readings[span])
    loudest = read(folder / f"lin_{LINEARITY_TONES_NA[-1]}.txt", ["itia"])
    tail = loudest["scale"] >= loudest["scale"][-1] - TIA_WINDOW
    return {
        "gain_mv_ua": slope,
        "nonlin_pct_fs": measure.nonlinearity_pct_fs(tones[span], readings[span]),
        "zero_mv": readings[0],
        "tia_peak_ua": 1e6 * np.max(np.abs(loudest["itia"][tail])),
    }


def offset(folder):
    """Offset at code 0 and, from a second run, at the code that the deck's search chose, in uA of tone."""
    data = read(folder / "offset.txt", ["vo"])
    t = data["scale"]
    if t[-1] < OFFSET_STOP * (1 - 1e-6):
        raise measure.MeasureError(f"offset run ends at {1e3 * t[-1]:.4g} ms of {1e3 * OFFSET_STOP:g} ms")
    zero = measure.period_mean(t, data["vo"], OFFSET_TONE_START)
    tone = measure.period_mean(t, data["vo"], OFFSET_STOP)
    gain = (tone - zero) / 5.0
    if gain < OFFSET_MIN_GAIN:
        raise measure.MeasureError(f"no gain: {1e3 * gain:g} mV/uA")
    step = search_step(folder / "offset_code.txt")
    code, _ = trim_code(folder / "offset_code.txt", -zero / step, OFFSET_CODES)
    again = read(folder / "offset_trimmed.txt", ["vo"])
    if again["scale"][-1] < OFFSET_TRIMMED_STOP * (1 - 1e-6):
        raise measure.MeasureError(f"trimmed run ends at {1e3 * again['scale'][-1]:.4g} ms "
                                   f"of {1e3 * OFFSET_TRIMMED_STOP:g} ms")
    trimmed = measure.period_mean(again["scale"], again["vo"], OFFSET_TRIMMED_STOP)
    return {
        "offset_ua": zero / gain,
        "gain_mv_ua": 1e3 * gain,
        "offset_trimmed_ua": trimmed / gain,
        "offset_code": code,
        "offset_step_ua": step / gain,
    }


def offset_drift(folder):
    """Offset at -40 and 85 C with the code that the search found at 27 C, in uA of tone."""
    start = read(folder / "offset_27.txt", ["vo"])
    if start["scale"][-1] < DRIFT_TONE_START * (1 - 1e-6):
        raise measure.MeasureError(f"search run ends at {1e3 * start['scale'][-1]:.4g} ms")
    zero = measure.period_mean(start["scale"], start["vo"], DRIFT_TONE_START)
    step = search_step(folder / "offset_code.txt")
    code, _ = trim_code(folder / "offset_code.txt", -zero / step, OFFSET_CODES)
    figures = {"offset_code": code}
    for name in ("cold", "hot"):
        data = read(folder / f"offset_{name}.txt", ["vo"])
        t = data["scale"]
        if t[-1] < DRIFT_STOP * (1 - 1e-6):
            raise measure.MeasureError(f"{name} run ends at {1e3 * t[-1]:.4g} ms of {1e3 * DRIFT_STOP:g} ms")
        trimmed = measure.period_mean(t, data["vo"], DRIFT_TONE_START)
        gain = (measure.period_mean(t, data["vo"], DRIFT_STOP) - trimmed) / 5.0
        if gain < OFFSET_MIN_GAIN:
            raise measure.MeasureError(f"{name}: no gain: {1e3 * gain:g} mV/uA")
        figures[f"offset_{name}_ua"] = trimmed / gain
        figures[f"gain_{name}_mv_ua"] = 1e3 * gain
    return figures


def search_step(path):
    """The step that a search deck wrote beside its code (lsb = ...)."""
    for line in Path(path).read_text().splitlines():
        name, _, number = line.partition("=")
        if name.strip() == "lsb" and number.strip():
            step = float(number)
            if step > 0:
                return step
    raise measure.MeasureError(f"{Path(path).name}: no code or step")


def trim_code(path, wanted, codes):
    """The code that a search deck applied, read from path and checked against wanted.

    wanted is the unrounded code that the written readings ask for. The deck
    measures the same windows, so the two agree unless its measurement failed;
    a code that rounds the other way at a half step is accepted.
    """
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, number = line.partition("=")
        if number.strip():
            values[name.strip()] = float(number)
    if {"code", "lsb"} - values.keys():
        raise measure.MeasureError(f"{Path(path).name}: no code or step")
    code = values["code"]
    expected = float(np.clip(wanted, codes[0], codes[1]))
    if code not in range(codes[0], codes[1] + 1) or abs(code - expected) > 0.5 + 1e-3:
        raise measure.MeasureError(f"the deck applied code {code:g}, the readings ask for {expected:.3f}")
    return int(code), values["lsb"]


def change_pct(path, stop, reference_stop):
    """Change of the reading at stop against the one at reference_stop, in %."""
    value = reading(path, stop=stop)
    reference = reading(path, stop=reference_stop)
    if reference <= 0:
        raise measure.MeasureError(f"{path.name}: no positive reading at {reference_stop:g} s")
    return 100 * abs(value - reference) / reference, reference


def dcstep(folder):
    path = folder / "dcstep.txt"
    drift, _ = change_pct(path, STEP_TIME - STEP_DRIFT_WINDOW, STEP_TIME)
    if drift > STEP_DRIFT_PCT:
        raise measure.MeasureError(f"reading drifts {drift:.3g}% in the {1e3 * STEP_DRIFT_WINDOW:g} ms before "
                                   f"the step, {STEP_DRIFT_PCT:g}% allowed")
    change, low = change_pct(path, STEP_STOP, STEP_TIME)
    data = read(path, ["vo", "supply", *TONE_NODES])
    t = data["scale"]
    recovery = measure.recovery_time(t, data["vo"], STEP_TIME, RECOVERY_BAND, RECOVERY_HOLD)
    after = t >= STEP_TIME
    return {"change_pct": change, "reading_mv": 1e3 * low, "drift_pct": drift,
            "ipd_peak_v": np.max(data["ipd_v"][after]),
            "ipd_over_vdd_v": np.max((data["ipd_v"] - data["supply"])[after]),
            "recovery_ms": 1e3 * recovery,
            **tone_paths(data)}


def tone_paths(data):
    """Tone at each node in TONE_NODES at 20 uA and again at 400 uA (DR10)."""
    t = data["scale"]
    figures = {}
    for label, start in TONE_WINDOWS:
        tones = {node: measure.phasor(t, data[node], measure.TONE_HZ, start, start + TONE_WINDOW)
                 for node in TONE_NODES}
        if abs(tones["tiao"]) < TONE_MIN_V:
            raise measure.MeasureError(f"no tone at TIAO at {label} DC")
        for node, tone in tones.items():
            figures[f"{node.removesuffix('_v')}_{label}_mv"] = 1e3 * abs(tone)
        # in-phase part of the sink gate's tone against TIAO's, which sets its share of the gain
        figures[f"gate_{label}_inphase_mv"] = 1e3 * (tones["gate"] * np.conj(tones["tiao"])).real / abs(tones["tiao"])
    figures["tiao_change_pct"] = 100 * (figures["tiao_high_mv"] / figures["tiao_low_mv"] - 1)
    return figures


def mult_gain(folder):
    """Product constant IOUT / (vx vy) from the four corners of +-50 mV on X and Y.

    X is TIAO minus VCM, so the constant is negative (DR6); the mean of the four
    points keeps only the offset and the even terms.
    """
    data = read(folder / "mult_gain.txt", ["iout_yp", "iout_yn"])
    vx = data["scale"]
    if len(vx) != 2 or not np.allclose(vx, [-MULT_VX, MULT_VX]):
        raise measure.MeasureError(f"X points {vx} are not -+{MULT_VX:g} V")
    product = (data["iout_yp"][1] - data["iout_yp"][0]) - (data["iout_yn"][1] - data["iout_yn"][0])
    return {"k_ua_v2": 1e6 * product / (4 * MULT_VX * MULT_VY),
            "iout_mean_na": 1e9 * np.mean([data["iout_yp"], data["iout_yn"]])}


def gain_dac(folder):
    """R_L trim of lpf over its 32 codes, in % of the code-0 value and in LSB.

    The LSB is the mean step from code -16 to +15; dnl_lsb is the largest
    departure of one step from it.
    """
    data = read(folder / "gain_dac.txt", ["rl", "rl_ref", "leak", "idd"])
    codes = data["scale"]
    if not np.array_equal(codes, np.arange(-16, 16)):
        raise measure.MeasureError(f"codes {codes} are not -16 to +15")
    rl, reference = data["rl"], data["rl_ref"]
    if np.any(rl <= 0) or np.any(reference <= 0) or np.ptp(reference) > 0:
        raise measure.MeasureError("R_L or its reference is not a positive resistance")
    zero = rl[codes == 0][0]
    steps = np.diff(rl)
    mean_step = (rl[-1] - rl[0]) / (len(rl) - 1)
    return {"step_pct": 100 * mean_step / zero,
            "dnl_lsb": np.max(np.abs(steps / mean_step - 1)),
            "nonmonotonic": float(np.count_nonzero(steps <= 0)),
            "range_pos_pct": 100 * (rl[-1] / zero - 1),
            "range_neg_pct": 100 * (rl[0] / zero - 1),
            "zero_err_pct": 100 * (zero / reference[0] - 1),
            "max_step_pct": 100 * np.max(steps) / zero,
            "leak_na": 1e9 * np.max(np.abs(data["leak"])),
            "idd_na": 1e9 * np.max(np.abs(data["idd"]))}


def settle(folder):
    error, _ = change_pct(folder / "settle.txt", 10.1e-3, 20.1e-3)
    return {"err_pct": error}


def hd3(folder):
    data = read(folder / "hd3.txt", ["iout"])
    return {"hd3_dbc": measure.hd3_dbc(data["scale"], data["iout"], periods=10)}


def near_rail(value, vdd):
    return value < RAIL_MARGIN_V or value > vdd - RAIL_MARGIN_V


def drift(data, nodes):
    """Largest peak-to-peak swing among the named nodes over the rows, and its node."""
    swings = {label: np.ptp(data[name]) for name, label in nodes.items()}
    label = max(swings, key=swings.get)
    return swings[label], label


def check_operating_point(vdd, offsets, rails, swing):
    """Fail with every limit that is broken; offsets are (label, error, limit) in volts."""
    problems = []
    for label, error, limit in offsets:
        if abs(error) > limit:
            problems.append(f"{label} is {1e3 * error:+.1f} mV off (limit {1e3 * limit:g} mV)")
    for label, value in rails.items():
        if near_rail(value, vdd):
            problems.append(f"{label} at {value:.3f} V is within {RAIL_MARGIN_V:g} V of a rail")
    size, label = swing
    if size > DRIFT_LIMIT_V:
        problems.append(f"{label} moves {1e3 * size:.3g} mV after the operating point, "
                        f"so the transient had not settled (limit {1e3 * DRIFT_LIMIT_V:g} mV)")
    if problems:
        raise measure.MeasureError("wrong operating point: " + "; ".join(problems))


def channel_operating_point(folder, name="op_tail.txt"):
    """TIAO against VCM, restore integrator output and sink gate, from op_tail.txt.

    Each row is the operating point of one AC run, the first from the
    shortest transient, the last from one 1 ms longer; their difference is
    the drift.
    """
    names = ["vdd_v", "tiao_v", "vcm_v", "ampo_v", "gate_v"]
    data = read(folder / name, names)
    if np.any(data["vdd_v"] < MIN_VDD_V):
        raise measure.MeasureError(f"{name}: VDD at {np.min(data['vdd_v']):.3g} V, "
                                   "so an operating point was not read")
    start = {name: data[name][0] for name in names}
    error = start["tiao_v"] - start["vcm_v"]
    swing = drift(data, {"tiao_v": "TIAO", "vcm_v": "VCM", "ampo_v": "integrator output",
                         "gate_v": "sink gate"})
    check_operating_point(
        start["vdd_v"],
        [("TIAO against VCM", error, TIAO_WINDOW_V)],
        {"integrator output": start["ampo_v"], "sink gate": start["gate_v"]},
        swing)
    return {"tiao_dc_v": start["tiao_v"], "tiao_vcm_mv": 1e3 * error,
            "sink_gate_v": start["gate_v"], "op_drift_uv": 1e6 * swing[0]}


def follower_operating_point(folder):
    """Each follower's output against its input, and its output-stage gates, from op_tail.txt."""
    gates = {"out_xn_v": "OUT follower gate XN", "out_xp_v": "OUT follower gate XP",
             "vz_xn_v": "VZ follower gate XN", "vz_xp_v": "VZ follower gate XP"}
    names = ["vdd_v", "lpo_v", "out_v", "vz0_v", "vz_v", *gates]
    data = read(folder / "op_tail.txt", names)
    start = {name: data[name][0] for name in names}
    errors = {"OUT": start["out_v"] - start["lpo_v"], "VZ": start["vz_v"] - start["vz0_v"]}
    swing = drift(data, {"out_v": "OUT", "vz_v": "VZ", **gates})
    check_operating_point(
        start["vdd_v"],
        [(f"{label} against its input", error, FOLLOWER_ERROR_V) for label, error in errors.items()],
        {label: start[name] for name, label in gates.items()},
        swing)
    return {"out_dc_error_mv": 1e3 * errors["OUT"], "vz_dc_error_mv": 1e3 * errors["VZ"],
            "op_drift_uv": 1e6 * swing[0]}


def loop(folder, stem):
    """Loop gain from stem_v.txt and stem_i.txt: unity-gain frequency, margin, DC gain."""
    runs = []
    for suffix in ("v", "i"):
        data = read(folder / f"{stem}_{suffix}.txt", ["vf", "vr", "ip"])
        runs.append((data["vf"], data["vr"], data["ip"]))
        frequency = data["scale"]
    gain = measure.loop_gain(*runs)
    unity, margin = measure.crossover(frequency, gain)
    return unity, margin, 20 * np.log10(abs(gain[0]))


def tia_loop(folder):
    operating_point = channel_operating_point(folder)
    unity, margin, _ = loop(folder, "lg")
    return {"pm_deg": margin, "ugf_khz": unity / 1e3, **operating_point}


def follower_loop(folder):
    """Both followers: OUT (lg) and VZ (lgz); the worse one is the figure."""
    operating_point = follower_operating_point(folder)
    unity, margin, dc_db = loop(folder, "lg")
    _, margin_vz, dc_db_vz = loop(folder, "lgz")
    return {"pm_deg": min(margin, margin_vz), "dc_gain_db": min(dc_db, dc_db_vz),
            "ugf_khz": unity / 1e3, **operating_point}


# restore_loop opens both loops of the restore block in its steady state and
# again in acquisition, with the bench holding PRE high: operating-point file,
# outer-loop stem, integrator-loop stem and the level PRE must have
RESTORE_STATES = {
    "steady": ("op_tail.txt", "lg", "lgint", False),
    "acquisition": ("op_tail_acq.txt", "lgacq", "lgacqint", True),
}


def restore_operating_point(folder, name, acquiring):
    """TIAO against VCM, integrator output, sink gate and drift of one state, and PRE at its rail.

    A hold that did not reach the one-shot leaves PRE low, and the acquisition
    figures would then repeat the steady ones.
    """
    data = read(folder / name, ["vdd_v", "pre_v"])
    vdd, pre = data["vdd_v"][0], data["pre_v"][0]
    held = pre > vdd - RAIL_MARGIN_V
    released = pre < RAIL_MARGIN_V
    if (acquiring and not held) or (not acquiring and not released):
        state = "acquisition" if acquiring else "steady state"
        raise measure.MeasureError(f"wrong operating point: PRE at {pre:.3f} V in {name}, "
                                   f"so the {state} is not what was simulated")
    return channel_operating_point(folder, name)


def restore_loop(folder):
    """Both restore loops in both states; the margin is the worst of the four.

    The corner stays the steady outer loop's, since acquisition is faster by design.
    """
    figures = {}
    for state, (name, outer, inner, acquiring) in RESTORE_STATES.items():
        operating_point = restore_operating_point(folder, name, acquiring)
        unity, margin, _ = loop(folder, outer)
        _, margin_int, _ = loop(folder, inner)
        figures[state] = {"corner_hz": unity, "pm_deg": margin, "pm_int_deg": margin_int,
                          **operating_point}
    steady, acquisition = figures["steady"], figures["acquisition"]
    return {
        "corner_hz": steady["corner_hz"],
        "pm_deg": min(steady["pm_deg"], steady["pm_int_deg"],
                      acquisition["pm_deg"], acquisition["pm_int_deg"]),
        "pm_outer_deg": steady["pm_deg"],
        "pm_int_deg": steady["pm_int_deg"],
        "corner_acq_hz": acquisition["corner_hz"],
        "pm_acq_deg": acquisition["pm_deg"],
        "pm_acq_int_deg": acquisition["pm_int_deg"],
        "tiao_dc_v": steady["tiao_dc_v"],
        "tiao_vcm_mv": steady["tiao_vcm_mv"],
        "sink_gate_v": steady["sink_gate_v"],
        "op_drift_uv": steady["op_drift_uv"],
        "tiao_vcm_acq_mv": acquisition["tiao_vcm_mv"],
        "sink_gate_acq_v": acquisition["sink_gate_v"],
        "op_drift_acq_uv": acquisition["op_drift_uv"],
    }


# startup bench: design currents into the blocks, from bias_ref's 0.25 uA a
# branch with sinks 4:1:2:2 and mult_core's 1.25 uA tail bias
STARTUP_DESIGN_A = {"ib_tia": 1e-6, "ib_rst": 0.25e-6, "ib_folo": 0.5e-6, "ib_folz": 0.5e-6,
                    "ib_core": 1.25e-6}
STARTUP_BAND = 0.05
# the ramp case is timed from VDD crossing 95% of the corner's supply
STARTUP_SUPPLY_SHARE = 0.95
# Both runs go on past the release of the VCM fast path, so that the last
# tone period is the steady state. It is taken as final only if the fast path
# has let go and every current has held its band for 200 us before the end.
STARTUP_STOP = {"en": 2.2e-3, "ramp": 3e-3}
STARTUP_HOLD = 200e-6
# VDD pin current of the ramp run, and each block's share, from 0 V to the end
# of the run, fast path included. The peak is taken on a 1 us running mean:
# the enable logic's edges draw spikes of a few ns (about 0.5 pC), which the
# supply's decoupling delivers, and the raw largest sample is printed beside it.
RAMP_BLOCKS = ("bias", "tia", "rst", "core", "folo", "folz")
RAMP_PEAK_WINDOW = 1e-6


def startup(folder):
    """Later of all bias currents into 5% of final, after EN rises and after a supply ramp."""
    def crossing(t, y, level):
        above = np.nonzero(y >= level)[0]
        if len(above) == 0 or above[0] == 0:
            return None
        k = above[0]
        return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])

    times = {}
    for case in ("en", "ramp"):
        data = read(folder / f"startup_{case}.txt", ["supply", "enable", "fast_path", *STARTUP_DESIGN_A])
        t = data["scale"]
        if t[-1] < STARTUP_STOP[case] * (1 - 1e-6):
            raise measure.MeasureError(f"{case} run stopped at {1e6 * t[-1]:.1f} us "
                                       f"of {1e6 * STARTUP_STOP[case]:g} us")
        supply = data["supply"][-1]
        held = t[data["fast_path"] > supply / 2]
        if len(held) and t[-1] - held[-1] < STARTUP_HOLD:
            raise measure.MeasureError(f"{case} run: the VCM fast path lets go only "
                                       f"{1e6 * (t[-1] - held[-1]):.1f} us before the end")

        # EN edge, or the supply ramp's start and its 95% point
        if case == "en":
            trigger = crossing(t, data["enable"], supply / 2)
            start = trigger
        else:
            trigger = crossing(t, data["supply"], STARTUP_SUPPLY_SHARE * supply)
            start = t[0]
        if trigger is None:
            raise measure.MeasureError(f"{case} run: no rising trigger")

        later = 0.0
        for name, design in STARTUP_DESIGN_A.items():
            current = np.abs(data[name])
            final = measure.window_mean(t, current, t[-1] - measure.PERIOD, t[-1])
            if not 0.5 * design <= final <= 2 * design:
                raise measure.MeasureError(f"{case} run: {name} ends at {1e6 * final:.4g} uA, "
                                           f"outside 0.5 to 2 times {1e6 * design:g} uA")
            if np.interp(start, t, current) > final / 2:
                raise measure.MeasureError(f"{case} run: {name} is already on at "
                                           f"{1e6 * start:.1f} us and does not rise")
            outside = np.nonzero((t >= trigger) & (np.abs(current - final) > STARTUP_BAND * final))[0]
            if len(outside) == 0:
                settled = trigger
            elif outside[-1] == len(t) - 1:
                raise measure.MeasureError(f"{case} run: {name} never settles within the data")
            else:
                settled = t[outside[-1] + 1]
            if t[-1] - settled < STARTUP_HOLD:
                raise measure.MeasureError(f"{case} run: {name} holds its band only "
                                           f"{1e6 * (t[-1] - settled):.1f} us before the end")
            later = max(later, settled - trigger)
        times[case] = later

    figures = {"t_us": 1e6 * max(times.values()), "t_en_us": 1e6 * times["en"],
               "t_ramp_us": 1e6 * times["ramp"]}
    figures.update(ramp_peak(folder / "startup_ramp.txt"))
    return figures


def ramp_peak(path):
    """Largest VDD current through the supply ramp and the fast path, with each block's share."""
    names = ["idd", *(f"idd_{block}" for block in RAMP_BLOCKS)]
    data = read(path, names)
    t = data["scale"]
    stops = np.arange(t[0] + RAMP_PEAK_WINDOW, t[-1], RAMP_PEAK_WINDOW / 2)
    if len(stops) < 2:
        raise measure.MeasureError(f"{path.name}: too short for a {1e6 * RAMP_PEAK_WINDOW:g} us mean")
    mean = measure.running_mean(t, data["idd"], stops, RAMP_PEAK_WINDOW)
    k = int(np.argmax(mean))
    blocks = {f"ramp_{block}_ua": 1e6 * measure.window_mean(t, data[f"idd_{block}"],
                                                           stops[k] - RAMP_PEAK_WINDOW, stops[k])
              for block in RAMP_BLOCKS}
    return {"ramp_peak_ua": 1e6 * mean[k], "ramp_peak_ms": 1e3 * stops[k],
            "ramp_spike_ua": 1e6 * np.max(data["idd"]), **blocks}


def noise(folder):
    tia = read(folder / "noise_tia.txt", ["tia_in"])
    out = read(folder / "noise_out.txt", ["out_v"])
    gain = noise_gain(folder / "noise_gain.txt")
    density = np.abs(tia["tia_in"])
    near_tone = np.interp(measure.TONE_HZ, tia["scale"], density)
    mixed = np.sqrt(2 * near_tone ** 2 * NOISE_BANDWIDTH_HZ)
    baseband = measure.band_rms(out["scale"], out["out_v"], out["scale"][0], NOISE_BANDWIDTH_HZ)
    total = np.hypot(mixed, baseband / gain)
    return {"in_rms_na": 1e9 * total, "tia_pa_rthz": 1e12 * near_tone, "gain_mv_ua": 1e-3 * gain}


def noise_gain(path):
    """Detection gain in V/A from the 5 uA tone that starts at NOISE_TONE_START."""
    data = read(path, ["vo"])
    t = data["scale"]
    if t[-1] < NOISE_GAIN_STOP * (1 - 1e-6):
        raise measure.MeasureError(f"gain run ends at {1e3 * t[-1]:.4g} ms of {1e3 * NOISE_GAIN_STOP:g} ms")
    zero = measure.period_mean(t, data["vo"], NOISE_TONE_START)
    gain = (measure.period_mean(t, data["vo"], NOISE_GAIN_STOP) - zero) / NOISE_TONE
    if gain < OFFSET_MIN_GAIN / 1e-6:
        raise measure.MeasureError(f"no gain: {1e-3 * gain:g} mV/uA")
    return gain


# start bench: the standby current is the VDD pin current averaged over the
# second half of the 100 us with EN low
STANDBY_WINDOW = (50e-6, 100e-6)


def start(folder):
    """Standby current, then the no-tone start after EN: TIA time at a rail,
    sink-gate overshoot, TIAO settling.

    IPD and TIAO against VDD are taken over the whole run, EN low included.
    """
    enable = 100e-6
    stop = 3.1e-3
    band = 10e-3
    rail_margin = 0.2

    data = read(folder / "start.txt", ["supply", "tiao", "vcm", "gate", "pd", "idd"])
    t = data["scale"]
    if t[-1] < stop * (1 - 1e-6):
        print("converged = 0")
        raise measure.MeasureError(f"run stopped at {1e6 * t[-1]:.1f} us of {1e6 * stop:g} us")
    after = t >= enable

    # TIAO within 0.2 V of either supply
    tiao = data["tiao"]
    railed = ((tiao > data["supply"] - rail_margin) | (tiao < rail_margin)).astype(float)
    span = after[:-1] & after[1:]
    rail_s = np.sum((np.diff(t) * (railed[:-1] + railed[1:]) / 2)[span])

    # gate peak against the mean of the last 100 us
    final = measure.window_mean(t, data["gate"], t[-1] - 100e-6, t[-1])
    peak = data["gate"][after].max()

    # last exit from the band around VCM
    outside = np.nonzero(after & (np.abs(tiao - data["vcm"]) > band))[0]
    if len(outside) and outside[-1] == len(t) - 1:
        raise measure.MeasureError(f"TIAO not within {1e3 * band:g} mV of VCM at the end")
    settled = t[outside[-1] + 1] if len(outside) else enable

    standby = measure.window_mean(t, data["idd"], *STANDBY_WINDOW)

    return {
        "converged": 1,
        "standby_ua": 1e6 * abs(standby),
        "standby_signed_ua": 1e6 * standby,
        "rail_us": 1e6 * rail_s,
        "gate_overshoot_mv": 1e3 * (peak - final),
        "gate_peak_v": peak,
        "gate_final_v": final,
        "settle_us": 1e6 * (settled - enable),
        "ipd_min_v": data["pd"][after].min(),
        "ipd_over_vdd_v": np.max(data["pd"] - data["supply"]),
        "tiao_over_vdd_v": np.max(tiao - data["supply"]),
    }


# ripple and phase benches: tone of the channel that gives the gain, uA peak
RIPPLE_TONE_UA = 5.0
PHASE_TONE_UA = 5.0
# The 5 uA tone reads at least 125 mV at the lowest gain that any corner
# allows (25 mV/uA), so a tone reading under 10 mV means the channel is dead
# and its phase has no meaning.
PHASE_MIN_V = 10e-3


def ripple(folder):
    """Reading change from supply ripple, in uA of tone, against the clean supply's offset.

    The clean runs are the phase bench's no-tone and in-phase runs.
    """
    rippled = reading(folder / "ripple_on.txt")
    offset = reading(folder / "phase_off.txt")
    gain = (reading(folder / "phase_in.txt") - offset) / RIPPLE_TONE_UA
    if not gain > 0:
        raise measure.MeasureError(f"no positive gain: {gain:g} V/uA")
    change = rippled - offset
    return {"change_ua": abs(change) / gain, "change_signed_ua": change / gain,
            "change_mv": 1e3 * change, "gain_mv_ua": 1e3 * gain, "offset_mv": 1e3 * offset}


def channel_phase(offset, inphase, quadrature):
    """Phase figures from the no-tone, in-phase and quadrature readings, in V.

    REF of the quadrature reading leads by 90 degrees. A negative in-phase
    reading gives a phase near 180 degrees.
    """
    inphase -= offset
    quadrature -= offset
    if np.hypot(inphase, quadrature) < PHASE_MIN_V:
        raise measure.MeasureError(f"tone reads {1e3 * np.hypot(inphase, quadrature):.3g} mV, "
                                   f"under {1e3 * PHASE_MIN_V:g} mV: no channel phase")
    signed = np.degrees(np.arctan2(quadrature, inphase))
    return {"phase_deg": abs(signed), "phase_signed_deg": signed,
            "inphase_mv": 1e3 * inphase, "quadrature_mv": 1e3 * quadrature,
            "gain_mv_ua": 1e3 * inphase / PHASE_TONE_UA, "offset_mv": 1e3 * offset}


def phase(folder):
    return channel_phase(*(reading(folder / f"phase_{name}.txt") for name in ("off", "in", "quad")))


def phase_bench(folder):
    """The phase bench's phase figures and, where its gain allows, its ripple figures.

    A channel whose in-phase reading is not positive has a phase (near 180
    degrees) but no ripple in uA of tone; its ripple figures are then left
    out, with the reason on stderr, so that the supply_ripple row has no value
    while channel_phase still judges the phase.
    """
    figures = phase(folder)
    try:
        figures.update(ripple(folder))
    except measure.MeasureError as error:
        print(f"phase: no ripple figures: {error}", file=sys.stderr)
    return figures


# level_up bench: eleven shifters, checked at settled points of three runs.
# Each checkpoint is (run, the end of the last supply or input event before
# it, checkpoint time); the outputs must hold their value over the window
# that ends at the checkpoint.
LEVEL_UP_BITS = 11
LEVEL_UP_CHECKPOINTS = (
    ("vdd_first", 1.01e-3, 1.35e-3),
    ("vdd_first", 1.5e-3, 1.8e-3),
    ("vddd_first", 1.2e-3, 1.6e-3),
    ("vddd_absent", 0.0, 0.25e-3),
    ("vddd_absent", 0.35e-3, 0.5e-3),
    ("vddd_absent", 0.6e-3, 0.85e-3),
    ("vddd_absent", 0.901e-3, 1.15e-3),
)
LEVEL_UP_WINDOW = 50e-6
# A supply counts as settled within 1% of its final value. Under 0.7 V VDDD
# is absent or too low (the bench holds it at 0 and 0.65 V), and vddd_good
# must hold every output low; its threshold is aimed near 0.9 V.
LEVEL_UP_SUPPLY_BAND = 0.01
LEVEL_UP_LOW_V = 0.7


def falling_crossing(x, y, level):
    """x where y falls through level, which it must do exactly once."""
    above = np.asarray(y) > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(falls) != 1 or len(rises) or not above[0]:
        raise measure.MeasureError(f"{len(falls)} falling and {len(rises)} rising crossings of "
                                   f"{level:.4g} V, one fall from above expected")
    k = falls[0]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def level_up_checkpoint(data, since, stop):
    """Wrong outputs, settling time, VDDD current and shifter 0's current at one checkpoint.

    The expected output is the input bit with VDDD at its final value and 0 with
    VDDD under LEVEL_UP_LOW_V; a checkpoint in any other supply state is an error.
    """
    t = data["scale"]
    if t[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"run ends at {1e6 * t[-1]:.1f} us, before the checkpoint at {1e6 * stop:g} us")
    window = (t >= stop - LEVEL_UP_WINDOW) & (t <= stop)
    supply = data["vdd"][window]
    logic = data["vddd"][window]
    if np.any(np.abs(supply - data["vdd"][-1]) > LEVEL_UP_SUPPLY_BAND * data["vdd"][-1]):
        raise measure.MeasureError(f"VDD is not settled at {1e6 * stop:g} us")
    if np.all(np.abs(logic - data["vddd"][-1]) <= LEVEL_UP_SUPPLY_BAND * data["vddd"][-1]):
        good = True
    elif np.all(logic < LEVEL_UP_LOW_V):
        good = False
    else:
        raise measure.MeasureError(f"VDDD is neither settled nor low at {1e6 * stop:g} us")

    wrong = 0
    last_wrong = since
    span = (t >= since) & (t <= stop)
    for bit in range(LEVEL_UP_BITS):
        levels = data[f"p{bit}"][window]
        if np.ptp(levels) > 0.5:
            raise measure.MeasureError(f"input {bit} changes inside the window before {1e6 * stop:g} us")
        expected = good and levels[0] > 0.5
        high = data[f"out{bit}"] > data["vdd"] / 2
        wrong += bool(np.any(high[window] != expected))
        missed = np.nonzero(span & (high != expected))[0]
        if len(missed):
            last_wrong = max(last_wrong, t[min(missed[-1] + 1, len(t) - 1)])

    shifter = None
    if good and data["p0"][window][0] > 0.5:
        shifter = measure.window_mean(t, data["ishift"], stop - LEVEL_UP_WINDOW, stop)
    return {"wrong": wrong, "settle": last_wrong - since,
            "logic": np.max(np.abs(data["ilogic"][window])), "shifter": shifter}


def level_up(folder):
    """Wrong outputs over every checkpoint, thresholds of a shifter and of VDDD, currents."""
    names = ["vdd", "vddd", "okb", "ilogic", "ishift",
             *(f"out{bit}" for bit in range(LEVEL_UP_BITS)), *(f"p{bit}" for bit in range(LEVEL_UP_BITS))]
    runs = {run: read(folder / f"level_up_{run}.txt", names)
            for run in dict.fromkeys(run for run, _, _ in LEVEL_UP_CHECKPOINTS)}
    checks = [level_up_checkpoint(runs[run], since, stop) for run, since, stop in LEVEL_UP_CHECKPOINTS]
    shifter = [check["shifter"] for check in checks if check["shifter"] is not None]
    if not shifter:
        raise measure.MeasureError("no checkpoint with VDDD up and bit 0 set")

    # bit 0's input swept down from VDDD, then VDDD swept up, at the corner's VDD
    sweep = read(folder / "level_up_input.txt", ["in0", "out0", "vdd"])
    threshold = falling_crossing(sweep["in0"], sweep["out0"], sweep["vdd"][0] / 2)
    logic = read(folder / "level_up_vddd.txt", ["okb", "vdd"])
    logic_threshold = falling_crossing(logic["scale"], logic["okb"], logic["vdd"][0] / 2)

    return {"wrong_bits": sum(check["wrong"] for check in checks),
            "checked_bits": LEVEL_UP_BITS * len(checks),
            "threshold_v": threshold,
            "vddd_threshold_v": logic_threshold,
            "vddd_ua": 1e6 * max(check["logic"] for check in checks),
            "shifter_na": 1e9 * max(shifter),
            "settle_us": 1e6 * max(check["settle"] for check in checks)}

# offset DAC bench: the 64 codes of the two's complement word, in order
DAC_CODES = np.arange(-32, 32)
# offset_dac staircase: the first code ends at 300 us, then one every 40 us
DAC_FIRST_END = 300e-6
DAC_HOLD = 40e-6
DAC_WINDOW = 10e-6
# The ladder draws the same current at every code. A DC point whose supply
# falls away from the others is a false operating point with the ladder off,
# which ngspice now and then accepts after gmin stepping.
DAC_SUPPLY_SPREAD = 0.02


def staircase(data):
    """Per-code means of a DAC staircase, with the code as the scale."""
    t = data["scale"]
    ends = DAC_FIRST_END + DAC_HOLD * (DAC_CODES - DAC_CODES[0])
    if t[-1] < ends[-1] * (1 - 1e-6):
        raise measure.MeasureError(f"staircase ends at {1e3 * t[-1]:.4g} ms of {1e3 * ends[-1]:g} ms")
    out = {"scale": DAC_CODES.astype(float)}
    for name in ("iout", "idd", "ib_core"):
        out[name] = np.array([measure.window_mean(t, data[name], end - DAC_WINDOW, end) for end in ends])
    held = np.array([measure.window_mean(t, data["code"], end - DAC_WINDOW, end) for end in ends])
    if not np.allclose(held, DAC_CODES, atol=1e-3):
        raise measure.MeasureError("the bench's code does not follow the staircase")
    return out


def offset_dac(folder):
    """Steps, range, code-0 leakage and supply of the offset DAC from its code staircase.

    Each code is read as the mean over the last DAC_WINDOW of its hold. The LSB
    is the end-point fit. A positive code must add current into IOUT, so a
    falling transfer is an error rather than a DAC with a negative LSB.
    """
    data = staircase(read(folder / "offset_dac.txt", ["iout", "idd", "ib_core", "code"]))
    codes = data["scale"]
    supply = data["idd"]
    spread = np.abs(supply / np.median(supply) - 1)
    if np.any(spread > DAC_SUPPLY_SPREAD):
        bad = codes[spread > DAC_SUPPLY_SPREAD]
        raise measure.MeasureError(f"supply off the median by over {100 * DAC_SUPPLY_SPREAD:g}% "
                                   f"at codes {', '.join(f'{c:g}' for c in bad)}: false operating points")
    iout = data["iout"]
    lsb = (iout[-1] - iout[0]) / (len(iout) - 1)
    if lsb <= 0:
        raise measure.MeasureError(f"IOUT falls from code -32 to 31 ({1e9 * lsb:.3g} nA a step)")
    steps = np.diff(iout) / lsb
    zero = np.flatnonzero(codes == 0)[0]
    return {"lsb_na": 1e9 * lsb,
            "dnl_lsb": float(np.max(np.abs(steps - 1))),
            "nonmonotonic": int(np.count_nonzero(steps <= 0)),
            "range_pos_na": 1e9 * iout[-1],
            "range_neg_na": 1e9 * iout[0],
            "zero_pa": 1e12 * iout[zero],
            "supply_na": 1e9 * np.max(supply),
            "ib_core_na": 1e9 * data["ib_core"][zero]}


BENCHES = {
    "supply": supply, "linearity": linearity, "offset": offset, "dcstep": dcstep,
    "settle": settle, "hd3": hd3, "tia_loop": tia_loop, "follower_loop": follower_loop,
    "restore_loop": restore_loop, "startup": startup, "noise": noise,
    "mult_gain": mult_gain,
    "gain_dac": gain_dac,
    "start": start,
    "phase": phase_bench,
    "offset_drift": offset_drift,
    "level_up": level_up,
    "offset_dac": offset_dac,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lunartone.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](Path(folder))
    except (ValueError, OSError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return print_figures(argv[0], figures)


def print_figures(bench, figures):
    """Print `name = number` lines for signoff; a non-finite figure fails the bench."""
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
