import shutil
from pathlib import Path

import numpy as np
import pytest

from lunartone import model, post
from lunartone.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def bench_folder(tmp_path, case):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


# phase

def test_phase_known_lag(tmp_path):
    figures = post.phase(bench_folder(tmp_path, "phase_lag"))
    assert figures["phase_signed_deg"] == pytest.approx(-4.0, abs=1e-4)
    assert figures["phase_deg"] == pytest.approx(4.0, abs=1e-4)
    assert figures["inphase_mv"] == pytest.approx(200 * np.cos(np.radians(4)), rel=1e-5)
    assert figures["offset_mv"] == pytest.approx(1.0, rel=1e-5)


def test_phase_of_swapped_inputs_is_near_180(tmp_path):
    figures = post.phase(bench_folder(tmp_path, "phase_swapped"))
    assert figures["phase_signed_deg"] == pytest.approx(176.0, abs=1e-4)
    assert figures["phase_deg"] == pytest.approx(176.0, abs=1e-4)
    assert figures["inphase_mv"] < 0


def test_phase_of_a_dead_channel_fails(tmp_path):
    with pytest.raises(MeasureError, match="no channel phase"):
        post.phase(bench_folder(tmp_path, "phase_dead"))


def test_phase_without_its_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        post.phase(tmp_path)


def test_phase_bench_exits_non_zero_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["phase"]) == 1
    assert "phase_deg" not in capsys.readouterr().out


def test_phase_bench_of_swapped_inputs_prints_the_phase_without_ripple(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path, "phase_swapped")
    shutil.copy(folder / "phase_off.txt", folder / "ripple_on.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["phase"]) == 0
    captured = capsys.readouterr()
    assert "phase_deg = 176" in captured.out
    assert "change_ua" not in captured.out
    assert "no ripple figures: no positive gain" in captured.err


def test_phase_bench_prints_both_groups(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path, "ripple_up")
    shutil.copy(folder / "phase_in.txt", folder / "phase_quad.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["phase"]) == 0
    out = capsys.readouterr().out
    assert "phase_deg = " in out and "change_ua = 0.01" in out


def test_phase_lead_and_lag_from_readings():
    lead = post.channel_phase(0.0, 0.1, 0.01)["phase_signed_deg"]
    assert lead == pytest.approx(np.degrees(np.arctan(0.1)))
    assert post.channel_phase(0.0, 0.1, -0.01)["phase_signed_deg"] == pytest.approx(-lead)
    assert post.channel_phase(0.0, -0.1, 0.0)["phase_deg"] == pytest.approx(180.0)


# ripple

def test_ripple_known_change(tmp_path):
    figures = post.ripple(bench_folder(tmp_path, "ripple_up"))
    assert figures["gain_mv_ua"] == pytest.approx(42.0, rel=1e-5)
    assert figures["change_ua"] == pytest.approx(0.01, rel=1e-4)
    assert figures["change_signed_ua"] == pytest.approx(0.01, rel=1e-4)


def test_ripple_change_downwards_is_a_magnitude(tmp_path):
    figures = post.ripple(bench_folder(tmp_path, "ripple_down"))
    assert figures["change_ua"] == pytest.approx(0.005, rel=1e-4)
    assert figures["change_signed_ua"] == pytest.approx(-0.005, rel=1e-4)
    assert figures["change_mv"] == pytest.approx(-0.21, rel=1e-4)


def test_ripple_without_gain_fails(tmp_path):
    with pytest.raises(MeasureError, match="gain"):
        post.ripple(bench_folder(tmp_path, "ripple_no_gain"))


def test_ripple_without_its_clean_run_fails(tmp_path):
    folder = bench_folder(tmp_path, "ripple_up")
    (folder / "phase_off.txt").unlink()
    with pytest.raises(ValueError, match="missing"):
        post.ripple(folder)


# the model's product phase

def quadrature_tran(lag_deg, k0=-17e-6, offset=0.5e-9):
    """Fixtures 0 to 4 of the multiplier bench with the product lagging by lag_deg."""
    t = np.arange(0, 0.6e-3, 0.25e-6)
    phase = 2 * np.pi * 20e3 * t
    lag = np.radians(lag_deg)
    y = 0.19 * np.sin(phase + 0.04)
    inside = 0.19 * np.cos(lag) * np.sin(phase + 0.04 - lag)
    data = {"scale": t, "i0": np.full_like(t, offset)}
    shifts = {1: 0.0, 2: 0.0, 3: 0.0, 4: np.pi / 2}
    amplitudes = {1: 15e-3, 2: 75e-3, 3: 150e-3, 4: 75e-3}
    for k in shifts:
        x = -amplitudes[k] * np.sin(phase + shifts[k])
        data[f"x{k}"] = x
        data[f"y{k}"] = y
        data[f"i{k}"] = offset + k0 * x * inside
    return data


def test_product_phase_known_lag():
    values = model.mult_parameters(quadrature_tran(0.8))
    assert values["mult_phase_deg"] == pytest.approx(0.8, abs=2e-3)
    assert values["fp_mult"] == pytest.approx(20e3 / np.tan(np.radians(0.8)), rel=3e-3)
    assert values["k_mult"] == pytest.approx(-17e-6, rel=1e-3)


def test_product_lead_fails():
    with pytest.raises(MeasureError, match="no lag"):
        model.mult_parameters(quadrature_tran(-0.8))
