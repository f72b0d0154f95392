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

# the noise bench has no transient, so its input referral uses the typical design gain
NOMINAL_GAIN_V_PER_A = 50e-3 / 1e-6
NOISE_BANDWIDTH_HZ = 200.0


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
    return {
        "gain_mv_ua": slope,
        "nonlin_pct_fs": measure.nonlinearity_pct_fs(tones[span], readings[span]),
        "zero_mv": readings[0],
    }


def offset(folder):
    zero = reading(folder / "offset_0.txt")
    tone = reading(folder / "offset_5000.txt")
    gain = (tone - zero) / 5.0
    if gain <= 0:
        raise measure.MeasureError(f"no positive gain: {gain:g} V/uA")
    return {"offset_ua": zero / gain, "gain_mv_ua": 1e3 * gain}


def change_pct(path, stop, reference_stop):
    """Change of the reading at stop against the one at reference_stop, in %."""
    value = reading(path, stop=stop)
    reference = reading(path, stop=reference_stop)
    if reference <= 0:
        raise measure.MeasureError(f"{path.name}: no positive reading at {reference_stop:g} s")
    return 100 * abs(value - reference) / reference, reference


def dcstep(folder):
    change, low = change_pct(folder / "dcstep.txt", 20e-3, 10e-3)
    return {"change_pct": change, "reading_mv": 1e3 * low}


def settle(folder):
    error, _ = change_pct(folder / "settle.txt", 10.1e-3, 20.1e-3)
    return {"err_pct": error}


def hd3(folder):
    data = read(folder / "hd3.txt", ["iout"])
    return {"hd3_dbc": measure.hd3_dbc(data["scale"], data["iout"], periods=10)}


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
    unity, margin, _ = loop(folder, "lg")
    return {"pm_deg": margin, "ugf_khz": unity / 1e3}


def follower_loop(folder):
    """Both followers: OUT (lg) and VZ (lgz); the worse one is the figure."""
    unity, margin, dc_db = loop(folder, "lg")
    _, margin_vz, dc_db_vz = loop(folder, "lgz")
    return {"pm_deg": min(margin, margin_vz), "dc_gain_db": min(dc_db, dc_db_vz),
            "ugf_khz": unity / 1e3}


def restore_loop(folder):
    unity, margin, _ = loop(folder, "lg")
    _, margin_int, _ = loop(folder, "lgint")
    return {"corner_hz": unity, "pm_deg": min(margin, margin_int),
            "pm_outer_deg": margin, "pm_int_deg": margin_int}


def startup(folder):
    times = []
    for name, trigger in (("startup_en.txt", 20e-6), ("startup_ramp.txt", 1e-3)):
        data = read(folder / name, ["iref"])
        current = np.abs(data["iref"])
        times.append(measure.settle_time(data["scale"], current, trigger, 0.05))
    return {"t_us": 1e6 * max(times), "t_en_us": 1e6 * times[0], "t_ramp_us": 1e6 * times[1]}


def noise(folder):
    tia = read(folder / "noise_tia.txt", ["tia_in"])
    out = read(folder / "noise_out.txt", ["out_v"])
    density = np.abs(tia["tia_in"])
    near_tone = np.interp(measure.TONE_HZ, tia["scale"], density)
    mixed = np.sqrt(2 * near_tone ** 2 * NOISE_BANDWIDTH_HZ)
    baseband = measure.band_rms(out["scale"], out["out_v"], out["scale"][0], NOISE_BANDWIDTH_HZ)
    total = np.hypot(mixed, baseband / NOMINAL_GAIN_V_PER_A)
    return {"in_rms_na": 1e9 * total, "tia_pa_rthz": 1e12 * near_tone}


def start(folder):
    """No-tone start after EN: TIA time at a rail, sink-gate overshoot, TIAO settling."""
    enable = 100e-6
    stop = 3.1e-3
    band = 10e-3
    rail_margin = 0.2

    data = read(folder / "start.txt", ["supply", "tiao", "vcm", "gate", "pd"])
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

    return {
        "converged": 1,
        "rail_us": 1e6 * rail_s,
        "gate_overshoot_mv": 1e3 * (peak - final),
        "gate_peak_v": peak,
        "gate_final_v": final,
        "settle_us": 1e6 * (settled - enable),
        "ipd_min_v": data["pd"][after].min(),
    }


BENCHES = {
    "supply": supply, "linearity": linearity, "offset": offset, "dcstep": dcstep,
    "settle": settle, "hd3": hd3, "tia_loop": tia_loop, "follower_loop": follower_loop,
    "restore_loop": restore_loop, "startup": startup, "noise": noise,
    "start": start,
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
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{argv[0]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
