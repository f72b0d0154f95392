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


def write_results(folder, model_reading=214.0, transistor_reading=200.0, step_status="ok"):
    head = "# test case\n"
    (folder / "model_tone_amplitude.csv").write_text(
        head + "corner,tone_ua,reading_mv,status\n" + "".join(
            f"{c},5,{model_reading},ok\n" for c in sweeps.CORNERS))
    (folder / "transfer.csv").write_text(
        head + "corner,tone_ua,reading_mv,status\n" + "".join(
            f"{c},0,1.0,ok\n{c},5,{transistor_reading},ok\n" for c in sweeps.CORNERS))
    (folder / "model_temperature.csv").write_text(
        head + "corner,temp_c,reading_mv,gain_mv_ua,status\ntt,27,214,42.0,ok\ntt,85,199,39.0,ok\n")
    (folder / "gain_temperature.csv").write_text(head + "temp_c,gain_mv_ua,status\n27,42.0,ok\n85,40.0,ok\n")
    (folder / "model_dc_current.csv").write_text(
        head + "corner,idc_ua,reading_mv,status\n" + "".join(
            f"{c},20,200.0,ok\n{c},400,201.0,ok\n" for c in sweeps.CORNERS))
    (folder / "dcstep_response.csv").write_text(
        head + "corner,time_ms,reading_mv,status\n" + "".join(
            f"{c},13.95,100.0,ok\n{c},14,100.0,ok\n{c},19,90.0,ok\n{c},24,102.0,{step_status}\n"
            for c in sweeps.CORNERS))


def test_compare_known_differences(tmp_path):
    write_results(tmp_path)
    rows, failed = sweeps.compare(tmp_path)
    assert failed == 0
    by_key = {(row[0], row[1], row[2]): row for row in rows}
    assert float(by_key["reading_mv", "tt", "5 uA"][5]) == pytest.approx(7.0)
    assert float(by_key["gain_mv_ua", "tt", "85 C"][5]) == pytest.approx(-2.5)
    # model 0.5% against transistor 2% from 20 to 400 uA
    assert float(by_key["dc_change_pct", "fast_hot", "20 to 400 uA"][5]) == pytest.approx(-1.5)
    assert "0 uA" not in {row[2] for row in rows}


def test_compare_model_below_transistor_is_negative(tmp_path):
    write_results(tmp_path, model_reading=190.0, transistor_reading=200.0)
    rows, _ = sweeps.compare(tmp_path)
    assert float(rows[0][5]) == pytest.approx(-5.0)


def test_compare_failed_transistor_point_stays_failed(tmp_path):
    write_results(tmp_path, step_status="failed")
    rows, failed = sweeps.compare(tmp_path)
    assert failed == 3
    assert [row[-1] for row in rows if row[0] == "dc_change_pct"] == ["failed"] * 3


def test_compare_missing_file_fails(tmp_path):
    write_results(tmp_path)
    (tmp_path / "gain_temperature.csv").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        sweeps.compare(tmp_path)
