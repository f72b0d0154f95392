import numpy as np
import pytest

from lunartone import post
from lunartone.measure import MeasureError
from test_post import write

VDD = 3.3
VDDD = 1.2
PATTERN = (1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0)
DELAY = 10e-6


def ramp(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


# supplies and pattern flip of the deck's three runs
RUNS = {
    "vdd_first": {"stop": 1.8e-3, "flip": 1.0,
                  "vdd": [(0, 0), (10e-6, 0), (1.01e-3, VDD)],
                  "vddd": [(0, 0), (1.4e-3, 0), (1.45e-3, 0.65), (1.5e-3, VDDD)]},
    "vddd_first": {"stop": 1.6e-3, "flip": 1.0,
                   "vdd": [(0, 0), (0.2e-3, 0), (1.2e-3, VDD)],
                   "vddd": [(0, 0), (10e-6, 0), (60e-6, 0.65), (110e-6, VDDD)]},
    "vddd_absent": {"stop": 1.15e-3, "flip": 0.9e-3,
                    "vdd": [(0, VDD), (1, VDD)],
                    "vddd": [(0, 0), (0.3e-3, 0), (0.35e-3, 0.65), (0.55e-3, 0.65), (0.6e-3, VDDD)]},
}


def bits(t, flip):
    return [np.where(t < flip, bit, 1 - bit) for bit in PATTERN]


def write_run(folder, name, stuck=None, glitch=None, stop=None, vddd=None):
    """A run whose outputs follow the expected values DELAY late.

    stuck = (bit, level) holds an output; glitch = (bit, start, stop) inverts it.
    """
    run = RUNS[name]
    t = np.arange(0, (stop or run["stop"]) + 0.5e-6, 1e-6)
    supply = ramp(t, run["vdd"])
    logic = ramp(t, vddd or run["vddd"])
    late = np.maximum(t - DELAY, 0)
    good = np.abs(ramp(late, vddd or run["vddd"]) - VDDD) <= 0.01 * VDDD
    columns = {"scale": t, "vdd": supply, "vddd": logic, "okb": np.where(good, 0, supply),
               "ilogic": np.where(t > 0.1e-3, -2e-11, -3e-9), "ishift": np.full(len(t), 4.2e-9)}
    outputs = {}
    for bit, level in enumerate(bits(late, run["flip"])):
        out = np.where(good & (level > 0.5), supply, 0.0)
        if stuck and stuck[0] == bit:
            out = np.full(len(t), stuck[1] * supply)
        if glitch and glitch[0] == bit:
            inside = (t >= glitch[1]) & (t <= glitch[2])
            out = np.where(inside, supply - out, out)
        outputs[f"out{bit}"] = out
    patterns = {f"p{bit}": level for bit, level in enumerate(bits(t, run["flip"]))}
    write(folder / f"level_up_{name}.txt", "time", {**columns, **outputs, **patterns})


def write_sweeps(folder, threshold=0.47, logic_threshold=0.87):
    sweep = np.arange(0, 1.4 + 1e-9, 2e-3)
    level = VDDD - sweep
    out = VDD * np.clip((level - threshold) / 0.02 + 0.5, 0, 1)
    write(folder / "level_up_input.txt", "v-sweep",
          {"scale": sweep, "in0": level, "out0": out, "vdd": np.full(len(sweep), VDD)})
    okb = VDD * np.clip(0.5 - (sweep - logic_threshold) / 0.01, 0, 1)
    write(folder / "level_up_vddd.txt", "v-sweep", {"scale": sweep, "okb": okb, "vdd": np.full(len(sweep), VDD)})


def write_bench(folder, **changes):
    for name in RUNS:
        write_run(folder, name, **changes.get(name, {}))
    write_sweeps(folder)


def test_level_up_clean_run(tmp_path):
    write_bench(tmp_path)
    figures = post.level_up(tmp_path)
    assert figures["wrong_bits"] == 0
    assert figures["checked_bits"] == 77
    assert figures["threshold_v"] == pytest.approx(0.47, abs=1e-6)
    assert figures["vddd_threshold_v"] == pytest.approx(0.87, abs=1e-6)
    assert figures["vddd_ua"] == pytest.approx(2e-5, rel=1e-6)
    assert figures["shifter_na"] == pytest.approx(4.2, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(1e6 * DELAY, abs=1.01)


def test_level_up_stuck_output_counts_at_each_checkpoint(tmp_path):
    # bit 1 is clear until the flip, so only the last of the seven checkpoints expects it high
    write_bench(tmp_path, vdd_first={"stuck": (1, 1)}, vddd_first={"stuck": (1, 1)},
                vddd_absent={"stuck": (1, 1)})
    assert post.level_up(tmp_path)["wrong_bits"] == 6


def test_level_up_glitch_inside_window_counts_once(tmp_path):
    write_bench(tmp_path, vddd_first={"glitch": (3, 1.58e-3, 1.585e-3)})
    figures = post.level_up(tmp_path)
    assert figures["wrong_bits"] == 1
    assert figures["settle_us"] == pytest.approx(386, abs=1.01)


def test_level_up_short_run_fails(tmp_path):
    write_bench(tmp_path, vddd_absent={"stop": 1.0e-3})
    with pytest.raises(MeasureError, match="before the checkpoint"):
        post.level_up(tmp_path)


def test_level_up_checkpoint_in_a_ramp_fails(tmp_path):
    slow = [(0, 0), (1.4e-3, 0), (1.45e-3, 0.65), (1.9e-3, VDDD)]
    write_bench(tmp_path, vdd_first={"vddd": slow})
    with pytest.raises(MeasureError, match="neither settled nor low"):
        post.level_up(tmp_path)


def test_level_up_sweep_without_a_flip_fails(tmp_path):
    write_bench(tmp_path)
    sweep = np.arange(0, 1.4 + 1e-9, 2e-3)
    write(tmp_path / "level_up_vddd.txt", "v-sweep",
          {"scale": sweep, "okb": np.full(len(sweep), VDD), "vdd": np.full(len(sweep), VDD)})
    with pytest.raises(MeasureError, match="0 falling"):
        post.level_up(tmp_path)


def test_level_up_missing_run_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "level_up_vddd_first.txt").unlink()
    with pytest.raises(ValueError, match="missing"):
        post.level_up(tmp_path)


def test_falling_crossing_interpolates():
    x = np.array([0.0, 1.0, 2.0])
    assert post.falling_crossing(x, np.array([3.0, 1.0, 0.0]), 2.0) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        post.falling_crossing(x, np.array([3.0, 0.0, 3.0]), 2.0)
