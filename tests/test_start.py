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
    # 1.2 uA at 50 us falling to 0.4 uA at EN: the second half of EN low
    assert figures["standby_ua"] == pytest.approx(0.8)
    assert figures["rail_us"] == 0
    assert figures["gate_overshoot_mv"] == pytest.approx(119.98, abs=0.01)
    assert figures["gate_final_v"] == pytest.approx(0.73002, abs=1e-5)
    assert figures["settle_us"] == pytest.approx(400)
    assert figures["ipd_min_v"] == pytest.approx(0.8)
    assert figures["ipd_over_vdd_v"] == pytest.approx(-1.32)
    assert figures["tiao_over_vdd_v"] == pytest.approx(-1.65)


def test_railed_start(tmp_path):
    figures = run_case(tmp_path, "start_railed.txt")
    assert figures["rail_us"] == pytest.approx(400.1, abs=1e-3)
    assert figures["gate_peak_v"] == pytest.approx(1.22)
    assert figures["gate_overshoot_mv"] == pytest.approx(493.5, abs=0.1)
    assert figures["settle_us"] == pytest.approx(3000)
    assert figures["ipd_min_v"] == pytest.approx(0.25)
    assert figures["tiao_over_vdd_v"] == pytest.approx(-0.15)


def test_forward_photodiode_with_en_low(tmp_path):
    figures = run_case(tmp_path, "start_forward.txt")
    assert figures["standby_ua"] == pytest.approx(0.2)
    assert figures["standby_signed_ua"] == pytest.approx(-0.2)
    assert figures["ipd_over_vdd_v"] == pytest.approx(0.606)
    assert figures["tiao_over_vdd_v"] == pytest.approx(-1.55)
    assert figures["ipd_min_v"] == pytest.approx(0.736)


def test_overshoot_on_the_en_edge(tmp_path):
    # TIAO above VDD with EN low, IPD above VDD only after EN rises
    figures = run_case(tmp_path, "start_edge.txt")
    assert figures["standby_ua"] == pytest.approx(491)
    assert figures["ipd_over_vdd_v"] == pytest.approx(0.12)
    assert figures["tiao_over_vdd_v"] == pytest.approx(0.05)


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


def test_missing_supply_current_fails(tmp_path):
    lines = (CASES / "start_clean.txt").read_text().splitlines()
    (tmp_path / "start.txt").write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(ValueError, match="idd"):
        post.start(tmp_path)


def test_stopped_run_exits_nonzero(tmp_path, monkeypatch):
    shutil.copy(CASES / "start_stopped.txt", tmp_path / "start.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["start"]) == 1
