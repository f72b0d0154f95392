"""Transistor results for the datasheet, reduced from bench runs into CSV files (make results)."""
import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .wrdata import read

CONFIG = "signoff/detector.toml"
# the drift bench, outside CI: the offset code found at 27 C, then -40 and 85 C
DRIFT_CONFIG = "sweeps/trim_drift.toml"
DRIFT_SAMPLES = 30
CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURES_C = (-40, 0, 27, 55, 85)
STARTUP_IDC_A = (2e-5, 4e-4)
POINTS = 400

# stop times of the bench decks' tran lines and the EN edge they share
LINEARITY_STOP = 10.1e-3
SETTLE_STOP = 20.1e-3
EN_RISE = 100e-6

FIGURE = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$")
# a run's line in the output of signoff sim: "offset tt temp=-40.0: offset_ua=0.0382, gain_mv_ua=44.9"
PRINTED = re.compile(r"^(\w+) (\w+)(?: (\w+)=(\S+))?: \w+=[^,\s]+(?:, \w+=[^,\s]+)*$")


class ResultError(ValueError):
    """A bench run cannot be reduced into a recorded result."""


# run folders

def printed_runs(output):
    """(bench, corner, parameter, value) of every run whose figures signoff sim printed."""
    runs = set()
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            bench, corner, parameter, value = match.groups()
            runs.add((bench, corner, parameter, None if value is None else float(value)))
    return runs


def run_folder(runs, printed, bench, corner, parameter=None, value=None):
    """Folder of one run under runs/spec/bench, named corner or corner_parameter_value.

    signoff sim must have printed the run's figures. Its exit status cannot tell
    a failed run from a row missed at a corner that the row does not cover
    (function_typ at fast_hot), so the printed figures decide.
    """
    base = Path(runs) / "spec" / bench
    where = corner if parameter is None else f"{corner} {parameter}={value:g}"
    if (bench, corner, parameter, value) not in printed:
        raise ResultError(f"{bench} {where}: signoff sim printed no figures for this run")
    if parameter is None:
        folder = base / corner
        if folder.is_dir():
            return folder
    elif base.is_dir():
        prefix = f"{corner}_{parameter}_"
        for folder in sorted(base.iterdir()):
            if folder.is_dir() and folder.name.startswith(prefix):
                try:
                    if float(folder.name[len(prefix):]) == value:
                        return folder
                except ValueError:
                    continue
    raise ResultError(f"{base}: no run folder for {where}")


def check_post(folder):
    """The bench's post must have run and printed only `name = number` lines.

    A run that its own post rejects is written as failed too, even where its
    waveforms can still be read.
    """
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise ResultError(f"{folder}: no post.log, the run failed before its post")
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    if not lines or not all(FIGURE.match(line) for line in lines):
        raise ResultError(f"{log}: the bench's post failed")


def transient(path, names, stop):
    """Waveforms of a transient that must have reached its stop time."""
    data = read(path, names)
    end = data["scale"][-1]
    if end < stop * (1 - 1e-6):
        raise ResultError(f"{path}: run ends at {1e3 * end:.4g} ms of {1e3 * stop:g} ms")
    return data


# reductions, each returning rows of the CSV and whether every row is ok

def transfer_rows(runs, printed):
    rows, ok = [], True
    for corner in CORNERS:
        tones = [na / 1e3 for na in post.LINEARITY_TONES_NA]
        try:
            folder = run_folder(runs, printed, "linearity", corner)
            check_post(folder)
        except ValueError as error:
            report(error)
            rows += [[corner, f"{tone:g}", "", "failed"] for tone in tones]
            ok = False
            continue
        for na, tone in zip(post.LINEARITY_TONES_NA, tones):
            path = folder / f"lin_{na}.txt"
            try:
                transient(path, ["vo"], LINEARITY_STOP)
                rows.append([corner, f"{tone:g}", f"{1e3 * post.reading(path):.6g}", "ok"])
            except ValueError as error:
                report(error)
                rows.append([corner, f"{tone:g}", "", "failed"])
                ok = False
    return rows, ok


def gain_temperature_rows(runs, printed):
    rows, ok = [], True
    for temp in TEMPERATURES_C:
        try:
            folder = run_folder(runs, printed, "offset", "tt", "temp", temp)
            check_post(folder)
            transient(folder / "offset.txt", ["vo"], post.OFFSET_STOP)
            gain = post.offset(folder)["gain_mv_ua"]
            rows.append([f"{temp:g}", f"{gain:.6g}", "ok"])
        except ValueError as error:
            report(error)
            rows.append([f"{temp:g}", "", "failed"])
            ok = False
    return rows, ok


def running_reading(path, stop, start):
    """One-period running mean of OUT minus VZ at POINTS times from start to stop, in ms and mV."""
    data = transient(path, ["vo"], stop)
    t = data["scale"]
    stops = np.linspace(max(start, t[0] + measure.PERIOD), t[-1], POINTS)
    readings = measure.running_mean(t, data["vo"], stops)
    return 1e3 * stops, 1e3 * readings


def dcstep_rows(runs, printed):
    rows, ok = [], True
    for corner in CORNERS:
        try:
            folder = run_folder(runs, printed, "dcstep", corner)
            check_post(folder)
            times, readings = running_reading(folder / "dcstep.txt", post.STEP_STOP, 0.0)
            rows += [[corner, f"{time:.6g}", f"{value:.6g}", "ok"] for time, value in zip(times, readings)]
        except ValueError as error:
            report(error)
            rows.append([corner, "", "", "failed"])
            ok = False
    return rows, ok


def startup_rows(runs, printed):
    rows, ok = [], True
    for idc in STARTUP_IDC_A:
        label = f"{1e6 * idc:g}"
        try:
            folder = run_folder(runs, printed, "settle", "tt", "idc", idc)
            check_post(folder)
            times, readings = running_reading(folder / "settle.txt", SETTLE_STOP, EN_RISE)
            rows += [[label, f"{time:.6g}", f"{value:.6g}", "ok"] for time, value in zip(times, readings)]
        except ValueError as error:
            report(error)
            rows.append([label, "", "", "failed"])
            ok = False
    return rows, ok


def drift_rows(runs, printed):
    """Each mismatch sample's code and trimmed offsets from its post.log.

    signoff sim prints one summary line for all samples, so each sample's own
    post output decides.
    """
    rows, ok = [], True
    for sample in range(1, DRIFT_SAMPLES + 1):
        folder = Path(runs) / "spec" / "offset_drift" / f"tt_sample_{sample}"
        try:
            check_post(folder)
            figures = {}
            for line in (folder / "post.log").read_text().splitlines():
                name, _, number = line.partition("=")
                if number.strip():
                    figures[name.strip()] = float(number)
            rows.append([sample, f"{figures['offset_code']:g}", f"{figures['offset_cold_ua']:.5g}",
                         f"{figures['offset_hot_ua']:.5g}", "ok"])
        except (ValueError, KeyError) as error:
            report(f"sample {sample}: {error}")
            rows.append([sample, "", "", "", "failed"])
            ok = False
    return rows, ok


# figures printed after a run

def largest_deviation_pct(temps, gains, reference=27):
    """Signed gain deviation from the gain at reference with the largest magnitude, in %."""
    temps = list(temps)
    if reference not in temps:
        raise ResultError(f"no gain at {reference:g} C")
    base = gains[temps.index(reference)]
    if base <= 0:
        raise ResultError(f"no positive gain at {reference:g} C")
    deviations = [100 * (gain / base - 1) for gain in gains]
    return max(deviations, key=abs)


def summary(name, rows):
    """A line or two of figures from the rows of one CSV."""
    good = [row for row in rows if row[-1] == "ok"]
    if name == "transfer":
        lines = []
        for corner in CORNERS:
            points = [(float(row[1]), float(row[2])) for row in good if row[0] == corner and float(row[1]) > 0]
            if len(points) >= 3:
                tones, readings = zip(*points)
                slope, intercept, _ = measure.line_fit(tones, readings)
                lines.append(f"{corner} {slope:.4g} mV/uA, {intercept:+.3g} mV")
        return ", ".join(lines)
    if name == "gain_temperature":
        temps = [float(row[0]) for row in good]
        gains = [float(row[1]) for row in good]
        if 27 in temps:
            spread = largest_deviation_pct(temps, gains)
            return f"{min(gains):.4g} to {max(gains):.4g} mV/uA, largest deviation from 27 C {spread:+.3g}%"
    if name == "trim_drift":
        lines = []
        for column, label in ((2, "-40 C"), (3, "85 C")):
            values = np.array([float(row[column]) for row in good])
            if len(values):
                mean, sigma = values.mean(), values.std(ddof=1) if len(values) > 1 else 0.0
                lines.append(f"{label} {mean - 3 * sigma:+.3f} to {mean + 3 * sigma:+.3f} uA (mean +-3 sigma of {len(values)})")
        return ", ".join(lines)
    if name in ("dcstep_response", "startup"):
        labels = dict.fromkeys(row[0] for row in good)
        finals = [f"{label}: {float([row for row in good if row[0] == label][-1][2]):.5g} mV at the end"
                  for label in labels]
        return ", ".join(finals)
    return ""


# commands and files

def command(bench, corners, out, at=None, jobs=2):
    config = DRIFT_CONFIG if bench == "offset_drift" else CONFIG
    words = ["signoff", "sim", config, bench, "--corner", ",".join(corners)]
    if at:
        words += ["--at", at]
    if bench == "offset":
        # The offset row asks for 30 mismatch samples at every point, and the gain
        # curve wants the nominal circuit alone.
        words += ["--samples", "0"]
    if bench == "offset_drift":
        words += ["--samples", str(DRIFT_SAMPLES)]
    return words + ["--out", str(out), "-j", str(jobs)]


def header_line(words):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    target = "make trim-drift" if "offset_drift" in words else "make results"
    return (f"# {target} (lunartone/results.py): {' '.join(words)} at commit {commit} on {date}, "
            "schematic blocks with the extracted mult_core")


def write_csv(path, comment, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(comment + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def report(error):
    print(f"results: {error}", file=sys.stderr)


RESULTS = {
    "transfer": (("linearity", CORNERS, None), ["corner", "tone_ua", "reading_mv", "status"], transfer_rows),
    "gain_temperature": (("offset", ("tt",), "temp=" + ",".join(f"{t:g}" for t in TEMPERATURES_C)),
                         ["temp_c", "gain_mv_ua", "status"], gain_temperature_rows),
    "dcstep_response": (("dcstep", CORNERS, None), ["corner", "time_ms", "reading_mv", "status"], dcstep_rows),
    "startup": (("settle", ("tt",), "idc=" + ",".join(f"{i:g}" for i in STARTUP_IDC_A)),
                ["idc_ua", "time_ms", "reading_mv", "status"], startup_rows),
    "trim_drift": (("offset_drift", ("tt",), None),
                   ["sample", "offset_code", "offset_cold_ua", "offset_hot_ua", "status"], drift_rows),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunartone.results")
    parser.add_argument("--results", type=Path, default=Path("doc/results"), help="folder for the CSV files")
    parser.add_argument("--runs", type=Path, default=Path("build/results"), help="folder for the bench runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("names", nargs="*", metavar="NAME", help=f"some of {', '.join(RESULTS)} (default all)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in RESULTS]
    if unknown:
        parser.error(f"unknown result {', '.join(unknown)}")

    status = 0
    for name in args.names or RESULTS:
        (bench, corners, at), columns, reduce = RESULTS[name]
        out = args.runs / name
        words = command(bench, corners, out, at, args.jobs)
        comment = header_line(words)
        print(" ".join(words), flush=True)
        output = []
        with subprocess.Popen(words, stdout=subprocess.PIPE, text=True) as sim:
            for line in sim.stdout:
                print(line, end="", flush=True)
                output.append(line)
        if sim.returncode != 0:
            print(f"{name}: signoff sim exited with {sim.returncode}, each run is judged by its printed figures",
                  flush=True)
        rows, ok = reduce(out, printed_runs("".join(output)))
        if not ok:
            status = 1
        write_csv(args.results / f"{name}.csv", comment, columns, rows)
        try:
            line = summary(name, rows)
        except ValueError as error:
            report(f"{name}: {error}")
            line, status = "", 1
        print(f"{name}: {sum(row[-1] == 'ok' for row in rows)} ok, "
              f"{sum(row[-1] == 'failed' for row in rows)} failed" + (f"; {line}" if line else ""), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
