import numpy as np
import pytest

from lunartone import post
from lunartone.measure import MeasureError
from lunartone.wrdata import DataError

CODES = np.arange(-32, 32)


def dac_current(weights, lsb=2.5e-9, leakage=0.0):
    """IOUT of a DAC whose bits B0..B5 weigh as given, B5 negative, at each signed code."""
    words = CODES % 64
    bits = (words[:, None] >> np.arange(6)) & 1
    return lsb * bits @ np.asarray(weights, dtype=float) + leakage


def write_sweep(folder, iout, codes=CODES, idd=None):
    """The bench's staircase: each code held until its window ends, 1 us samples."""
    idd = np.full(len(codes), 200e-9) if idd is None else idd
    ends = post.DAC_FIRST_END + post.DAC_HOLD * np.arange(len(codes))
    t = np.arange(0, ends[-1] + 0.5e-6, 1e-6)
    index = np.minimum(np.searchsorted(ends, t - 1e-9), len(codes) - 1)
    columns = [t, np.asarray(iout)[index], np.asarray(idd)[index], np.full(len(t), 1.25e-6),
               np.asarray(codes, dtype=float)[index]]
    lines = ["time iout idd ib_core code"]
    lines += [" ".join(f"{v:.10e}" for v in row) for row in zip(*columns)]
    (folder / "offset_dac.txt").write_text("\n".join(lines) + "\n")


def test_ideal_dac(tmp_path):
    write_sweep(tmp_path, dac_current([1, 2, 4, 8, 16, -32], leakage=5e-12))
    figures = post.offset_dac(tmp_path)
    assert figures["lsb_na"] == pytest.approx(2.5)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["nonmonotonic"] == 0
    assert figures["range_pos_na"] == pytest.approx(77.505)
    assert figures["range_neg_na"] == pytest.approx(-79.995)
    assert figures["zero_pa"] == pytest.approx(5)
    assert figures["ib_core_na"] == pytest.approx(1250)


def test_swapped_bits(tmp_path):
    # B3 and B4 swapped: 15 to 16 and -17 to -16 fall by 15 LSB, 7 to 8 rises by 9
    write_sweep(tmp_path, dac_current([1, 2, 4, 16, 8, -32]))
    figures = post.offset_dac(tmp_path)
    assert figures["lsb_na"] == pytest.approx(2.5)
    assert figures["dnl_lsb"] == pytest.approx(16)
    assert figures["nonmonotonic"] == 2


def test_sign_mirror_error(tmp_path):
    # a sink 1% strong makes the step from -1 to 0 1.32 LSB of an end-point LSB of 63.32 / 63
    write_sweep(tmp_path, dac_current([1, 2, 4, 8, 16, -32.32]))
    figures = post.offset_dac(tmp_path)
    lsb = 63.32 / 63
    assert figures["lsb_na"] == pytest.approx(2.5 * lsb)
    assert figures["dnl_lsb"] == pytest.approx(1.32 / lsb - 1)


def test_supply_is_the_largest(tmp_path):
    idd = np.full(len(CODES), 200e-9)
    idd[40] = 203e-9
    write_sweep(tmp_path, dac_current([1, 2, 4, 8, 16, -32]), idd=idd)
    assert post.offset_dac(tmp_path)["supply_na"] == pytest.approx(203)


def test_falling_transfer(tmp_path):
    write_sweep(tmp_path, -dac_current([1, 2, 4, 8, 16, -32]))
    with pytest.raises(MeasureError, match="falls"):
        post.offset_dac(tmp_path)


def test_sweep_cut_short(tmp_path):
    write_sweep(tmp_path, dac_current([1, 2, 4, 8, 16, -32])[:40], codes=CODES[:40])
    with pytest.raises(MeasureError, match="staircase ends"):
        post.offset_dac(tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="missing"):
        post.offset_dac(tmp_path)


def test_false_operating_point(tmp_path):
    # code -23 with the ladder off: only the bias copy's 40 nA from VDD
    iout = dac_current([1, 2, 4, 8, 16, -32])
    idd = np.full(len(CODES), 200e-9)
    iout[9], idd[9] = 0.0, 40e-9
    write_sweep(tmp_path, iout, idd=idd)
    with pytest.raises(MeasureError, match="codes -23: false"):
        post.offset_dac(tmp_path)
