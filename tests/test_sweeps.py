import numpy as np
import pytest

from lunartone import measure, sweeps
from lunartone.wrdata import DataError


def write_channel(folder, t, vo):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["time vo"] + [f"{a:.12e} {b:.12e}" for a, b in zip(t, vo)]
    (folder / "channel.txt").write_text("\n".join(lines) + "\n")


def test_reading_window_mean_and_beat_ripple(tmp_path):
    t = np.arange(0, 10e-3, 0.25e-6)
    beat = 1e3
    vo = 0.2 + 0.01 * np.sin(2 * np.pi * beat * t) + 0.003 * np.sin(2 * np.pi * 40e3 * t)
    write_channel(tmp_path, t, vo)
    mean, ripple = sweeps.reading_window(tmp_path, 1 / beat)
    assert mean == pytest.approx(200.0, abs=0.01)
    # a one-period mean of the tone shrinks a 1 kHz beat by sinc(1/20)
    assert ripple == pytest.approx(10.0 * np.sinc(beat * measure.PERIOD), rel=2e-3)


def test_reading_window_steady_reading_has_no_ripple(tmp_path):
    t = np.arange(0, 2e-3, 0.25e-6)
    write_channel(tmp_path, t, 0.05 + 0.002 * np.sin(2 * np.pi * 40e3 * t))
    mean, ripple = sweeps.reading_window(tmp_path, measure.PERIOD)
    assert mean == pytest.approx(50.0, abs=1e-3)
    assert ripple < 1e-3


def test_reading_window_missing_run_fails(tmp_path):
    with pytest.raises(DataError):
        sweeps.reading_window(tmp_path, measure.PERIOD)


def test_collect_marks_a_missing_corner_failed(tmp_path):
    source = tmp_path / "run"
    for corner in ("tt", "fast_hot"):
        folder = source / "spec" / "sweeps" / corner
        folder.mkdir(parents=True)
        for name, (column, extra) in sweeps.SWEEPS.items():
            header = ",".join([column, "reading_mv", *extra, "status"])
            row = ",".join(["5", "214.5", *(["1.0"] * len(extra)), "ok"])
            (folder / f"sweep_{name}.csv").write_text(header + "\n" + row + "\n")
    missing = sweeps.collect(source, tmp_path / "out", "make sweeps")
    assert len(missing) == len(sweeps.SWEEPS)
    lines = (tmp_path / "out" / "model_ref_phase.csv").read_text().splitlines()
    assert lines[0].startswith("# model sweep written by `make sweeps`")
    assert lines[1] == "corner,phase_deg,reading_mv,status"
    assert lines[2:] == ["tt,5,214.5,ok", "slow_cold,,,failed", "fast_hot,5,214.5,ok"]
    temperature = (tmp_path / "out" / "model_temperature.csv").read_text().splitlines()
    assert temperature[1] == "corner,temp_c,reading_mv,gain_mv_ua,status"
    assert temperature[3] == "slow_cold,,,,failed"
