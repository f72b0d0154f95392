"""Long sweeps on the channel model, too long for CI.

`python3 -m lunartone.sweeps` is the command bench `sweeps` of sweeps/model.toml:
at its corner it takes the model's parameters from the block benches and writes
one CSV a sweep in $SIGNOFF_DIR. `python3 -m lunartone.sweeps collect DIR OUT`
gathers the corners' CSVs into OUT, each headed by the run that made it.
"""
import csv
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model, post
from .wrdata import read

CORNERS = ("tt", "slow_cold", "fast_hot")

TONES_UA = (0.1, 0.2, 0.5, 1, 2, 5, 10, 15, 20)
FREQUENCIES_HZ = (1e3, 2e3, 5e3, 10e3, 15e3, 20e3, 25e3, 30e3, 50e3, 100e3, 200e3)
REF_OFFSETS_HZ = (-2000, -1000, -500, 500, 1000, 2000)
PHASES_DEG = (0, 30, 60, 90, 120, 150, 180)
DC_CURRENTS_UA = (20, 50, 100, 200, 300, 400)
TEMPS_C = (-40, 0, 27, 55, 85)
TONE_UA = 5

# (file, name of the swept column, further columns)
SWEEPS = {
    "tone_amplitude": ("tone_ua", ()),
    "tone_frequency": ("frequency_hz", ()),
    "ref_offset": ("offset_hz", ("ripple_mv",)),
    "ref_phase": ("phase_deg", ()),
    "dc_current": ("idc_ua", ()),
    "temperature": ("temp_c", ("gain_mv_ua",)),
}


def reading_window(folder, period):
    """Mean of OUT minus VZ over the last period, and half its peak-to-peak
    one-tone-period mean within it, in mV."""
    data = read(Path(folder) / "channel.txt", ["vo"])
    t, vo = data["scale"], data["vo"]
    mean = measure.window_mean(t, vo, t[-1] - period, t[-1])
    stops = np.linspace(t[-1] - period, t[-1], 41)
    smooth = measure.running_mean(t, vo, stops, measure.PERIOD)
    return 1e3 * mean, 1e3 * np.ptp(smooth) / 2


def points(pool, folder, header_text, osdi, values, temp):
    """Submit every model run of one corner; returns {sweep: [(x, future)]}.

    Each future gives the extra columns' values after the reading.
    """
    def submit(name, params, period, stop="10.1m", step="0.25u", at=temp, parameters=None):
        def run():
            run_folder = model.run_model(folder / name, header_text, osdi, parameters or values, at,
                                         params, stop, step)
            return reading_window(run_folder, period)
        return pool.submit(run)

    tone = TONE_UA * 1e-6
    jobs = {name: [] for name in SWEEPS}
    for ua in TONES_UA:
        jobs["tone_amplitude"].append((ua, submit(f"tone_{ua:g}uA", {"itone": ua * 1e-6}, measure.PERIOD)))
    for frequency in FREQUENCIES_HZ:
        step = f"{min(0.25e-6, 1 / (200 * frequency)):.3g}"
        jobs["tone_frequency"].append((frequency, submit(
            f"frequency_{frequency:g}Hz", {"itone": tone, "ftone": frequency, "fref": frequency},
            1 / frequency, step=step)))
    for offset in REF_OFFSETS_HZ:
        jobs["ref_offset"].append((offset, submit(
            f"offset_{offset:g}Hz", {"itone": tone, "fref": measure.TONE_HZ + offset}, 1 / abs(offset))))
    for phase in PHASES_DEG:
        jobs["ref_phase"].append((phase, submit(f"phase_{phase:g}deg", {"itone": tone, "phase": phase},
                                                measure.PERIOD)))
    for ua in DC_CURRENTS_UA:
        jobs["dc_current"].append((ua, submit(f"dc_{ua:g}uA", {"itone": tone, "idc": ua * 1e-6},
                                              measure.PERIOD)))
    return jobs


def corner(folder, header, netlist, temp):
    """Every sweep at the corner of this run; writes sweep CSVs into folder."""
    folder = Path(folder)
    header_text = Path(header).read_text()
    osdi = model.compile_model(folder)
    failed = 0
    with ThreadPoolExecutor(model.WORKERS) as pool:
        blocks = {t: pool.submit(model.block_parameters, folder / f"blocks_{t:g}C", header_text, netlist, t)
                  for t in sorted(set(TEMPS_C) | {temp})}
        values = {}
        for t, future in blocks.items():
            try:
                values[t] = future.result()
            except (model.ModelError, ValueError, OSError) as error:
                print(f"sweeps: block benches at {t:g} C: {error}", file=sys.stderr)
        if temp not in values:
            raise model.ModelError(f"no parameters at the corner's own {temp:g} C")
        jobs = points(pool, folder, header_text, osdi, values[temp], temp)

        temperature = {}
        for t in TEMPS_C:
            if t not in values:
                temperature[t] = None
                continue
            temperature[t] = [pool.submit(lambda t=t, ua=ua: reading_window(
                model.run_model(folder / f"temperature_{t:g}C_{ua}uA", header_text, osdi, values[t], t,
                                {"itone": ua * 1e-6}), measure.PERIOD)) for ua in (0, TONE_UA)]

        rows = {name: [] for name in SWEEPS}
        for name, entries in jobs.items():
            for x, future in entries:
                try:
                    rows[name].append((x, *future.result(), "ok"))
                except (model.ModelError, ValueError, OSError) as error:
                    print(f"sweeps: {name} at {x:g}: {error}", file=sys.stderr)
                    rows[name].append((x, float("nan"), float("nan"), "failed"))
        for t, futures in temperature.items():
            try:
                if futures is None:
                    raise model.ModelError("no parameters")
                zero, tone = (future.result()[0] for future in futures)
                rows["temperature"].append((t, tone, (tone - zero) / TONE_UA, "ok"))
            except (model.ModelError, ValueError, OSError) as error:
                print(f"sweeps: temperature at {t:g} C: {error}", file=sys.stderr)
                rows["temperature"].append((t, float("nan"), float("nan"), "failed"))

    for name, (column, extra) in SWEEPS.items():
        with open(folder / f"sweep_{name}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow([column, "reading_mv", *extra, "status"])
            for x, value, second, status in rows[name]:
                writer.writerow([f"{x:g}", f"{value:.6g}", *([f"{second:.6g}"] if extra else []), status])
                failed += status != "ok"
    return failed


def collect(source, target, command):
    """Join the corners' sweep CSVs under source into target, one file a sweep."""
    source, target = Path(source), Path(target)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=model.ROOT).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, cwd=model.ROOT).stdout.strip()
    today = datetime.date.today().isoformat()
    missing = []
    target.mkdir(parents=True, exist_ok=True)
    for name, (column, extra) in SWEEPS.items():
        lines = [f"# model sweep written by `make sweeps` (lunartone/sweeps.py) from `{command}`, "
                 f"commit {commit}{' with local changes' if dirty else ''}, {today}; the Verilog-A model "
                 f"with parameters from the block benches (schematic, mult_core extracted) at each corner",
                 ",".join(["corner", column, "reading_mv", *extra, "status"])]
        for corner_name in CORNERS:
            path = source / "spec" / "sweeps" / corner_name / f"sweep_{name}.csv"
            if not path.is_file():
                missing.append(str(path))
                lines.append(f"{corner_name},,,{',' * len(extra)}failed")
                continue
            rows = path.read_text().splitlines()[1:]
            lines += [f"{corner_name},{row}" for row in rows]
        (target / f"model_{name}.csv").write_text("\n".join(lines) + "\n")
    return missing


def table(path, columns):
    """Rows of a recorded results CSV (comment line, header, rows) as dicts of strings."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#") or lines[1].split(",")[:len(columns)] != list(columns):
        raise measure.MeasureError(f"{path}: no comment line and header {','.join(columns)}")
    header = lines[1].split(",")
    return [dict(zip(header, line.split(","))) for line in lines[2:] if line.strip()]


def difference_pct(model_value, transistor_value):
    if not abs(transistor_value) > 0:
        raise measure.MeasureError("zero transistor value")
    return 100 * (model_value / transistor_value - 1)


def compare(results):
    """Model sweeps against the recorded transistor results, one row a shared point.

    Returns (rows, failed): a point that either side records as failed is
    written as failed.
    """
    results = Path(results)
    rows, failed = [], 0

    def add(figure, corner_name, x, model_row, model_key, transistor_value):
        nonlocal failed
        if model_row is None or model_row["status"] != "ok" or transistor_value is None:
            rows.append((figure, corner_name, x, "", "", "", "failed"))
            failed += 1
            return
        value = float(model_row[model_key])
        rows.append((figure, corner_name, x, f"{value:.6g}", f"{transistor_value:.6g}",
                     f"{difference_pct(value, transistor_value):.3g}", "ok"))

    amplitude = {(r["corner"], float(r["tone_ua"])): r
                 for r in table(results / "model_tone_amplitude.csv", ("corner", "tone_ua"))}
    for row in table(results / "transfer.csv", ("corner", "tone_ua", "reading_mv", "status")):
        tone = float(row["tone_ua"])
        if tone > 0:
            add("reading_mv", row["corner"], f"{tone:g} uA", amplitude.get((row["corner"], tone)), "reading_mv",
                float(row["reading_mv"]) if row["status"] == "ok" else None)

    temperature = {float(r["temp_c"]): r for r in table(results / "model_temperature.csv", ("corner", "temp_c"))
                   if r["corner"] == "tt"}
    for row in table(results / "gain_temperature.csv", ("temp_c", "gain_mv_ua", "status")):
        temp = float(row["temp_c"])
        add("gain_mv_ua", "tt", f"{temp:g} C", temperature.get(temp), "gain_mv_ua",
            float(row["gain_mv_ua"]) if row["status"] == "ok" else None)

    # change of the reading from 20 to 400 uA: the dcstep run just before its
    # step and at its end, and the model's DC sweep at both ends
    step = table(results / "dcstep_response.csv", ("corner", "time_ms", "reading_mv", "status"))
    dc = {(r["corner"], float(r["idc_ua"])): r for r in table(results / "model_dc_current.csv", ("corner", "idc_ua"))}
    for corner_name in CORNERS:
        points = [r for r in step if r["corner"] == corner_name]
        before = [r for r in points if float(r["time_ms"]) <= 1e3 * post.STEP_TIME]
        low, high = dc.get((corner_name, 20.0)), dc.get((corner_name, 400.0))
        transistor_change = None
        if before and points and all(r["status"] == "ok" for r in (before[-1], points[-1])):
            transistor_change = 100 * (float(points[-1]["reading_mv"]) / float(before[-1]["reading_mv"]) - 1)
        if low is None or high is None or "ok" != low["status"] or "ok" != high["status"] or transistor_change is None:
            rows.append(("dc_change_pct", corner_name, "20 to 400 uA", "", "", "", "failed"))
            failed += 1
            continue
        model_change = 100 * (float(high["reading_mv"]) / float(low["reading_mv"]) - 1)
        rows.append(("dc_change_pct", corner_name, "20 to 400 uA", f"{model_change:.3g}",
                     f"{transistor_change:.3g}", f"{model_change - transistor_change:.3g}", "ok"))
    return rows, failed


def write_comparison(results, command):
    rows, failed = compare(results)
    lines = [f"# model against transistors written by `make sweeps` (lunartone/sweeps.py) from `{command}` and "
             f"the transistor CSVs of `make results`; difference in % of the transistor value (for "
             f"dc_change_pct in points of %)", "figure,corner,point,model,transistor,difference,status"]
    lines += [",".join(row) for row in rows]
    (Path(results) / "model_vs_transistor.csv").write_text("\n".join(lines) + "\n")
    return failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["collect"]:
        if len(argv) != 4:
            print("usage: python3 -m lunartone.sweeps collect SOURCE TARGET COMMAND", file=sys.stderr)
            return 2
        missing = collect(*argv[1:])
        for path in missing:
            print(f"sweeps: {path} is missing; its corner is written as failed", file=sys.stderr)
        try:
            failed = write_comparison(argv[2], argv[3])
        except (ValueError, OSError) as error:
            print(f"sweeps: no comparison with the transistors: {error}", file=sys.stderr)
            return 1
        if failed:
            print(f"sweeps: {failed} compared points failed", file=sys.stderr)
        return 1 if missing or failed else 0
    try:
        folder, header, netlist, temp = model.command_environment()
    except model.ModelError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 2
    try:
        failed = corner(folder, header, netlist, temp)
    except (model.ModelError, ValueError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    print(f"failed_points = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
