import shutil
from pathlib import Path

import pytest

from lunartone import post
from lunartone.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def run_case(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "start.txt")
    return post.start(tmp_path)


def test_clean_start(tmp_path):
    figures = run_case(tmp_path, "start_clean.txt")
    assert figures["converged"] == 1
    assert figures["rail_us"] == 0
    assert figures["gate_overshoot_mv"] == pytest.approx(119.98, abs=0.01)
    assert figures["gate_final_v"] == pytest.approx(0.73002, abs=1e-5)
    assert figures["settle_us"] == pytest.approx(400)
    assert figures["ipd_min_v"] == pytest.approx(0.8)


def test_railed_start(tmp_path):
    figures = run_case(tmp_path, "start_railed.txt")
    assert figures["rail_us"] == pytest.approx(400.1, abs=1e-3)
    assert figures["gate_peak_v"] == pytest.approx(1.22)
    assert figures["gate_overshoot_mv"] == pytest.approx(493.5, abs=0.1)
    assert figures["settle_us"] == pytest.approx(3000)
    assert figures["ipd_min_v"] == pytest.approx(0.25)


def test_stopped_run_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="stopped at 209.0 us"):
        run_case(tmp_path, "start_stopped.txt")
    assert "converged = 0" in capsys.readouterr().out


def test_unsettled_tiao_fails(tmp_path):
    with pytest.raises(MeasureError, match="not within 10 mV"):
        run_case(tmp_path, "start_unsettled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        post.start(tmp_path)


def test_stopped_run_exits_nonzero(tmp_path, monkeypatch):
    shutil.copy(CASES / "start_stopped.txt", tmp_path / "start.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["start"]) == 1
