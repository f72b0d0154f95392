"""Gain trim search on the transistor channel, run by signoff as a command bench."""

import sys
from pathlib import Path

from . import measure
from .model import ModelError, bench_deck, command_environment, run_deck
from .post import print_figures, search_step, trim_code
from .wrdata import read

ROOT = Path(__file__).resolve().parent.parent
GAIN_DECK = ROOT / "benches" / "gain_trim.sp"

GAIN_CODES = (-16, 15)
GAIN_TARGET = 43.0e-3
TONE_UA = 5.0
# every run of gain_trim.sp: no tone until ZERO, 5 uA until TONE
ZERO, TONE = 10.1e-3, 16.1e-3


def run_readings(path, stops):
    data = read(Path(path), ["vo"])
    t = data["scale"]
    if t[-1] < stops[-1] * (1 - 1e-6):
        raise measure.MeasureError(f"{Path(path).name} ends at {1e3 * t[-1]:.4g} ms of {1e3 * stops[-1]:g} ms")
    return [measure.period_mean(t, data["vo"], stop) for stop in stops]


def gain_figures(folder):
    """Gain at code 0, the code that the search chose, the trimmed gain and the offset DAC's reach."""
    folder = Path(folder)
    zero, tone = run_readings(folder / "gain_code0.txt", (ZERO, TONE))
    trimmed_zero, trimmed_tone = run_readings(folder / "gain_trimmed.txt", (ZERO, TONE))
    high, = run_readings(folder / "gain_offset_up.txt", (ZERO,))
    low, = run_readings(folder / "gain_offset_down.txt", (ZERO,))
    gain = (tone - zero) / TONE_UA
    trimmed = (trimmed_tone - trimmed_zero) / TONE_UA
    if gain <= 0 or trimmed <= 0:
        raise measure.MeasureError(f"no gain: {1e3 * gain:g} and {1e3 * trimmed:g} mV/uA")
    step = search_step(folder / "gain_code.txt")
    code, _ = trim_code(folder / "gain_code.txt", (GAIN_TARGET / gain - 1) / step, GAIN_CODES)
    return {
        "gain_mv_ua": 1e3 * gain,
        "gain_code": code,
        "gain_trimmed_mv_ua": 1e3 * trimmed,
        "gain_error_pct": abs(100 * (trimmed / GAIN_TARGET - 1)),
        "offset_reach_pos_ua": (high - trimmed_zero) / trimmed,
        "offset_reach_neg_ua": (trimmed_zero - low) / trimmed,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["gain"]:
        print("usage: python3 -m lunartone.trim gain", file=sys.stderr)
        return 2
    try:
        folder, header, netlist, _ = command_environment()
        run = run_deck(Path(folder) / "gain_trim", bench_deck(GAIN_DECK, Path(header).read_text(), netlist))
        figures = gain_figures(run)
    except (ModelError, ValueError, OSError) as error:
        print(f"gain_trim: {error}", file=sys.stderr)
        return 1
    return print_figures("gain_trim", figures)


if __name__ == "__main__":
    sys.exit(main())
