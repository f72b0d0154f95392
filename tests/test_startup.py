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


def test_current_on_before_en_fails(tmp_path):
    use(tmp_path, "en_early.txt", "ramp_good.txt")
    with pytest.raises(MeasureError, match="does not rise"):
        post.startup(tmp_path)


def test_fast_path_held_to_the_end_fails(tmp_path):
    use(tmp_path, "en_held.txt", "ramp_good.txt")
    with pytest.raises(MeasureError, match="fast path"):
        post.startup(tmp_path)


def test_stopped_run_fails(tmp_path):
    use(tmp_path, "en_short.txt", "ramp_good.txt")
    with pytest.raises(MeasureError, match="stopped"):
        post.startup(tmp_path)


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "en_good.txt", tmp_path / "startup_en.txt")
    with pytest.raises(ValueError, match="missing"):
        post.startup(tmp_path)
