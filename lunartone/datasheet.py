"""Datasheet curves drawn from the recorded results in doc/results (make datasheet)."""
import argparse
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, post  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
STATUSES = ("ok", "failed")
SIZE_IN = (6.4, 4.0)
DPI = 100

READING_LABEL = "OUT minus VZ (mV)"
EN_RISE_MS = 0.1
STEP_MS = 1e3 * post.STEP_TIME
VIEW_BEFORE_STEP_MS = 2.0


class DatasheetError(ValueError):
    """A results file is missing or unreadable, or a curve cannot be drawn from it."""


# reading results

class Table:
    """Rows of one results CSV, with the comment line that names its source."""

    def __init__(self, path, source, rows):
        self.path = path
        self.source = source
        self.rows = rows

    def ok(self, **match):
        return [row for row in self.rows if row["status"] == "ok" and _matches(row, match)]

    def failed(self, **match):
        return [row for row in self.rows if row["status"] == "failed" and _matches(row, match)]

    def groups(self, key):
        return list(dict.fromkeys(row[key] for row in self.rows))


def _matches(row, match):
    return all(row[key] == value for key, value in match.items())


def read_table(path, columns, group="corner"):
    """Read a results CSV: one comment line, exactly the header columns, then rows.

    The group column holds a corner name (or a number, for idc_ua), the last
    column the status, and every other column a number. An ok row needs every
    number, and a failed row may leave them empty.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line must be a comment naming the file's source")
    if len(lines) < 2 or lines[1].split(",") != list(columns):
        raise DatasheetError(f"{path}: header must be {','.join(columns)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        words = line.split(",")
        if len(words) != len(columns):
            raise DatasheetError(f"{path}:{number}: {len(words)} fields, header has {len(columns)}")
        row = dict(zip(columns, (word.strip() for word in words)))
        if row["status"] not in STATUSES:
            raise DatasheetError(f"{path}:{number}: status {row['status']!r} is neither ok nor failed")
        if group == "corner" and row["corner"] not in CORNERS:
            raise DatasheetError(f"{path}:{number}: unknown corner {row['corner']!r}")
        for name in columns[:-1]:
            if name == "corner":
                continue
            row[name] = _number(path, number, name, row[name], row["status"] == "ok")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no data rows")
    return Table(path, lines[0].lstrip("#").strip(), rows)


def _number(path, number, name, word, required):
    if word == "" and not required:
        return None
    try:
        value = float(word)
    except ValueError:
        raise DatasheetError(f"{path}:{number}: {name} is not a number: {word!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{number}: {name} is not finite")
    return value


# drawing

def new_figure():
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def mark_failed(axes, xs, color, label=None):
    """Failed points as crosses on the x axis, at the x they were run at."""
    axes.plot(xs, [0] * len(xs), "x", color=color, markersize=7, clip_on=False,
              transform=axes.get_xaxis_transform(), label=label)


def finish(figure, axes, tables, path):
    """Legend, source footer and a small PNG."""
    axes.legend(fontsize=7, loc="best")
    sources = [f"{table.path.name}: {table.source}" for table in tables]
    footer = "\n".join(textwrap.fill(text, 150) for text in sources)
    lines = footer.count("\n") + 1
    figure.text(0.01, 0.01, footer, fontsize=5, color="0.35", va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.025 + 0.022 * lines, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def require_points(table, count):
    if count == 0:
        raise DatasheetError(f"{table.path}: no ok points to draw")


def corner_curves(axes, table, x, y, marker="", prefix=""):
    """One line a corner through its ok points, crosses for its failed ones; returns the ok count."""
    drawn = 0
    for corner in CORNERS:
        good = sorted(table.ok(corner=corner), key=lambda row: row[x])
        failed = table.failed(corner=corner)
        if good:
            axes.plot([row[x] for row in good], [row[y] for row in good], marker=marker,
                      color=COLORS[corner], label=f"{prefix}{corner}", markersize=4)
        if failed:
            mark_failed(axes, [row[x] for row in failed if row[x] is not None], COLORS[corner],
                        f"{prefix}{corner}, failed")
        drawn += len(good)
    return drawn


# the curves

def fit(rows):
    """Slope and intercept of the straight line through the nonzero tones."""
    span = [row for row in rows if row["tone_ua"] > 0]
    try:
        slope, intercept, _ = measure.line_fit([row["tone_ua"] for row in span],
                                               [row["reading_mv"] for row in span])
    except measure.MeasureError as error:
        raise DatasheetError(f"{error}, {len(span)} nonzero tones") from None
    return slope, intercept


def transfer(results, out):
    table = read_table(results / "transfer.csv", ["corner", "tone_ua", "reading_mv", "status"])
    require_points(table, len(table.ok()))
    fits = {}
    for corner in CORNERS:
        if table.ok(corner=corner):
            try:
                fits[corner] = fit(table.ok(corner=corner))
            except DatasheetError as error:
                raise DatasheetError(f"{table.path}: {corner}: {error}") from None
    figure, axes = new_figure()
    for corner in CORNERS:
        color = COLORS[corner]
        good = table.ok(corner=corner)
        if corner in fits:
            slope, intercept = fits[corner]
            tones = [0, max(row["tone_ua"] for row in good)]
            axes.plot(tones, [slope * tone + intercept for tone in tones], color=color, linewidth=0.9)
            axes.plot([row["tone_ua"] for row in good], [row["reading_mv"] for row in good], "o",
                      color=color, markersize=4, label=f"{corner}, {slope:.1f} mV/uA")
        bad = [row["tone_ua"] for row in table.failed(corner=corner)]
        if bad:
            mark_failed(axes, bad, color, f"{corner}, failed")
    axes.set_xlabel("tone (uA peak), 200 uA DC")
    axes.set_ylabel(READING_LABEL)
    axes.set_title("Transfer with fitted lines (transistors)", fontsize=10)
    finish(figure, axes, [table], out / "datasheet_transfer.png")


def frequency(results, out):
    table = read_table(results / "model_tone_frequency.csv", ["corner", "frequency_hz", "reading_mv", "status"])
    if any(row["frequency_hz"] is not None and row["frequency_hz"] <= 0 for row in table.rows):
        raise DatasheetError(f"{table.path}: a frequency at or below 0 Hz cannot go on a log axis")
    figure, axes = new_figure()
    drawn = corner_curves(axes, table, "frequency_hz", "reading_mv", marker=".")
    require_points(table, drawn)
    axes.set_xscale("log")
    axes.set_xlabel("tone frequency (Hz)")
    axes.set_ylabel(READING_LABEL)
    axes.set_title("Reading against tone frequency (model)", fontsize=10)
    finish(figure, axes, [table], out / "datasheet_frequency.png")


def phase(results, out):
    table = read_table(results / "model_ref_phase.csv", ["corner", "phase_deg", "reading_mv", "status"])
    figure, axes = new_figure()
    drawn = corner_curves(axes, table, "phase_deg", "reading_mv", marker=".")
    require_points(table, drawn)
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("reference phase against the tone (deg)")
    axes.set_ylabel(READING_LABEL)
    axes.set_title("Reading against reference phase (model)", fontsize=10)
    finish(figure, axes, [table], out / "datasheet_phase.png")


def temperature(results, out):
    transistors = read_table(results / "gain_temperature.csv", ["temp_c", "gain_mv_ua", "status"], group=None)
    model = read_table(results / "model_temperature.csv",
                       ["corner", "temp_c", "reading_mv", "gain_mv_ua", "status"])
    figure, axes = new_figure()
    drawn = corner_curves(axes, model, "temp_c", "gain_mv_ua", prefix="model, ")
    require_points(model, drawn)
    good = transistors.ok()
    require_points(transistors, len(good))
    axes.plot([row["temp_c"] for row in good], [row["gain_mv_ua"] for row in good], "o",
              color="black", markersize=5, label="transistors, tt process at 3.3 V")
    bad = [row["temp_c"] for row in transistors.failed()]
    if bad:
        mark_failed(axes, bad, "black", "transistors, failed")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("gain (mV/uA)")
    axes.set_title("Gain over temperature", fontsize=10)
    finish(figure, axes, [transistors, model], out / "datasheet_temperature.png")


def dcstep(results, out):
    table = read_table(results / "dcstep_response.csv", ["corner", "time_ms", "reading_mv", "status"])
    figure, axes = new_figure()
    drawn = corner_curves(axes, table, "time_ms", "reading_mv")
    require_points(table, drawn)

    # The start-up transient before the step would set the scale, so the view
    # begins shortly before the step.
    shown = [row["reading_mv"] for row in table.ok() if row["time_ms"] >= STEP_MS - VIEW_BEFORE_STEP_MS]
    if not shown:
        raise DatasheetError(f"{table.path}: no ok points after {STEP_MS - VIEW_BEFORE_STEP_MS:g} ms")
    margin = 0.05 * (max(shown) - min(shown)) or 1.0
    axes.set_xlim(STEP_MS - VIEW_BEFORE_STEP_MS, max(row["time_ms"] for row in table.ok()))
    axes.set_ylim(min(shown) - margin, max(shown) + margin)
    axes.axvline(STEP_MS, color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlabel(f"time (ms), DC steps from 20 to 400 uA at {STEP_MS:g} ms")
    axes.set_ylabel(f"{READING_LABEL}, one-period mean")
    axes.set_title("Reading of a 5 uA tone through a DC step (transistors)", fontsize=10)
    finish(figure, axes, [table], out / "datasheet_dcstep.png")


def startup(results, out):
    table = read_table(results / "startup.csv", ["idc_ua", "time_ms", "reading_mv", "status"], group=None)
    figure, axes = new_figure()
    drawn = 0
    for index, idc in enumerate(table.groups("idc_ua")):
        color = f"C{index}"
        good = table.ok(idc_ua=idc)
        if good:
            axes.plot([row["time_ms"] for row in good], [row["reading_mv"] for row in good],
                      color=color, label=f"{idc:g} uA DC")
        if table.failed(idc_ua=idc):
            mark_failed(axes, [], color, f"{idc:g} uA DC, failed")
        drawn += len(good)
    require_points(table, drawn)
    axes.axvline(EN_RISE_MS, color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xlabel(f"time (ms), EN rises at {EN_RISE_MS:g} ms")
    axes.set_ylabel(f"{READING_LABEL}, one-period mean")
    axes.set_title("Reading of a 5 uA tone after EN rises, tt (transistors)", fontsize=10)
    finish(figure, axes, [table], out / "datasheet_startup.png")


CURVES = {"transfer": transfer, "frequency": frequency, "phase": phase,
          "temperature": temperature, "dcstep": dcstep, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunartone.datasheet")
    parser.add_argument("--results", type=Path, default=Path("doc/results"), help="folder of the CSV files")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("names", nargs="*", metavar="NAME", help=f"some of {', '.join(CURVES)} (default all)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in CURVES]
    if unknown:
        parser.error(f"unknown curve {', '.join(unknown)}")

    status = 0
    for name in args.names or CURVES:
        try:
            CURVES[name](args.results, args.out)
        except (ValueError, OSError) as error:
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        finally:
            plt.close("all")
        print(f"datasheet_{name}.png", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
