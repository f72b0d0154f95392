import numpy as np
import pytest

from lunartone import trim
from lunartone.measure import MeasureError
from test_post import tone_reading, write

# readings at the ends of the gain_trim phases, in V
ZERO, GAIN, TRIMMED_GAIN, TRIMMED_ZERO, DAC_HIGH, DAC_LOW = 0.002, 0.0385, 0.0431, 0.0021, 0.0950, -0.0950


def write_run(folder, code=12, step=0.01, stop=trim.TONE):
    def reading(name, first, second, end):
        t = np.linspace(0, end, int(end / 0.5e-6) + 1)
        level = np.where(t < trim.ZERO + 1e-6, first, second)
        write(folder / name, "time", {"scale": t, "vo": tone_reading(t, level)})
    reading("gain_code0.txt", ZERO, ZERO + 5 * GAIN, stop)
    reading("gain_trimmed.txt", TRIMMED_ZERO, TRIMMED_ZERO + 5 * TRIMMED_GAIN, trim.TONE)
    reading("gain_offset_up.txt", DAC_HIGH, DAC_HIGH, trim.ZERO)
    reading("gain_offset_down.txt", DAC_LOW, DAC_LOW, trim.ZERO)
    (folder / "gain_code.txt").write_text(f"code = {code:e}\nlsb = {step:e}\ngain = {GAIN:e}\n")


def test_gain_figures(tmp_path):
    write_run(tmp_path)
    figures = trim.gain_figures(tmp_path)
    assert figures["gain_mv_ua"] == pytest.approx(38.5, rel=1e-3)
    assert figures["gain_code"] == 12
    assert figures["gain_trimmed_mv_ua"] == pytest.approx(43.1, rel=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(0.2326, rel=1e-2)
    assert figures["offset_reach_pos_ua"] == pytest.approx((DAC_HIGH - TRIMMED_ZERO) / TRIMMED_GAIN, rel=1e-3)
    assert figures["offset_reach_neg_ua"] == pytest.approx((TRIMMED_ZERO - DAC_LOW) / TRIMMED_GAIN, rel=1e-3)


def test_gain_code_off_the_search_fails(tmp_path):
    write_run(tmp_path, code=9)
    with pytest.raises(MeasureError, match="code"):
        trim.gain_figures(tmp_path)


def test_gain_code_is_clipped(tmp_path):
    write_run(tmp_path, code=15, step=0.005)
    assert trim.gain_figures(tmp_path)["gain_code"] == 15


def test_gain_short_run_fails(tmp_path):
    write_run(tmp_path, stop=12e-3)
    with pytest.raises(MeasureError, match="ends at"):
        trim.gain_figures(tmp_path)
