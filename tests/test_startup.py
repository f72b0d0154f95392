import shutil
from pathlib import Path

import pytest

from lunartone import post
from lunartone.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "startup"


def use(folder, en, ramp):
    shutil.copy(CASES / en, folder / "startup_en.txt")
    shutil.copy(CASES / ramp, folder / "startup_ramp.txt")


def test_good_takes_the_later(tmp_path):
    use(tmp_path, "en_good.txt", "ramp_good.txt")
    figures = post.startup(tmp_path)
    assert figures["t_en_us"] == pytest.approx(40, abs=1)
    assert figures["t_ramp_us"] == pytest.approx(25, abs=1)
    assert figures["t_us"] == figures["t_en_us"]


@pytest.mark.parametrize("en, ramp", [("en_dead.txt", "ramp_good.txt"), ("en_good.txt", "ramp_dead.txt")])
def test_dead_reference_fails(tmp_path, en, ramp):
    use(tmp_path, en, ramp)
    with pytest.raises(MeasureError, match="ib_core ends at"):
        post.startup(tmp_path)


def test_late_reference_gives_the_late_time(tmp_path):
    use(tmp_path, "en_good.txt", "ramp_late.txt")
    figures = post.startup(tmp_path)
    assert figures["t_ramp_us"] == pytest.approx(210, abs=1)
    assert figures["t_us"] == figures["t_ramp_us"]


def test_reference_rising_at_the_end_fails(tmp_path):
    use(tmp_path, "en_good.txt", "ramp_unsettled.txt")
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


@pytest.mark.parametrize("en, ramp, message", [
    ("en_early.txt", "ramp_good.txt", "does not rise"),
    ("en_held.txt", "ramp_good.txt", "fast path"),
    ("en_short.txt", "ramp_good.txt", "stopped"),
])
def test_bad_en_run_fails(tmp_path, en, ramp, message):
    use(tmp_path, en, ramp)
    with pytest.raises(MeasureError, match=message):
        post.startup(tmp_path)


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "en_good.txt", tmp_path / "startup_en.txt")
    with pytest.raises(ValueError, match="missing"):
        post.startup(tmp_path)


def test_ramp_peak_on_the_running_mean(tmp_path):
    # 29 uA of blocks plus a 40 uA triangle in the TIA at 1.2 ms; the 150 uA
    # spike of 3 ns in restore at 0.8 ms shows only in the raw largest sample
    use(tmp_path, "en_good.txt", "ramp_good.txt")
    figures = post.startup(tmp_path)
    assert figures["ramp_peak_ua"] == pytest.approx(68.9, abs=0.05)
    assert figures["ramp_peak_ms"] == pytest.approx(1.2, abs=0.001)
    assert figures["ramp_tia_ua"] == pytest.approx(47.9, abs=0.05)
    assert figures["ramp_bias_ua"] == pytest.approx(4.0, abs=0.01)
    assert figures["ramp_spike_ua"] == pytest.approx(179, abs=0.5)


@pytest.mark.parametrize("ramp, peak, at, block", [
    ("ramp_two_bumps.txt", 68.9, 1.2, "ramp_tia_ua"),
    ("ramp_two_bumps_swapped.txt", 78.9, 1.6, "ramp_bias_ua"),
])
def test_ramp_peak_takes_the_larger_bump(tmp_path, ramp, peak, at, block):
    use(tmp_path, "en_good.txt", ramp)
    figures = post.startup(tmp_path)
    assert figures["ramp_peak_ua"] == pytest.approx(peak, abs=0.05)
    assert figures["ramp_peak_ms"] == pytest.approx(at, abs=0.001)
    assert figures[block] > 40


def test_ramp_without_supply_currents_fails(tmp_path):
    use(tmp_path, "en_good.txt", "ramp_no_supply.txt")
    with pytest.raises(ValueError, match="idd"):
        post.startup(tmp_path)
