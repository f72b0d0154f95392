import numpy as np
import pytest

from lunartone import post
from lunartone.measure import MeasureError
from lunartone.wrdata import DataError

CODES = np.arange(-16, 16)
R0 = 1.5e6


def write_table(folder, rl, reference=R0, leak=None, idd=None, codes=CODES):
    columns = {"rl": rl, "rl_ref": np.full(len(codes), reference),
               "leak": np.full(len(codes), -2e-12) if leak is None else leak,
               "idd": np.full(len(codes), 5e-12) if idd is None else idd}
    rows = np.column_stack([codes] + list(columns.values()))
    text = "code " + " ".join(columns) + "\n"
    text += "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    (folder / "gain_dac.txt").write_text(text + "\n")


def test_ideal_trim(tmp_path):
    write_table(tmp_path, R0 * (1 + 0.01 * CODES))
    figures = post.gain_dac(tmp_path)
    assert figures["step_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["nonmonotonic"] == 0
    assert figures["range_pos_pct"] == pytest.approx(15.0, rel=1e-9)
    assert figures["range_neg_pct"] == pytest.approx(-16.0, rel=1e-9)
    assert figures["zero_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["max_step_pct"] == pytest.approx(1.0, rel=1e-9)
    assert figures["leak_na"] == pytest.approx(0.002, rel=1e-9)
    assert figures["idd_na"] == pytest.approx(0.005, rel=1e-9)


def test_switch_resistance_at_the_carry(tmp_path):
    # three more switches of 1 kohm on from code -1 to 0, and the first step
    # 3 kohm short, so that the end points keep the LSB at 15 kohm
    step = 15e3
    rl = R0 + step * CODES + np.where(CODES >= 0, 0.0, -3e3)
    rl[0] += 3e3
    write_table(tmp_path, rl, reference=R0 - 150)
    figures = post.gain_dac(tmp_path)
    lsb = (rl[-1] - rl[0]) / 31
    assert lsb == pytest.approx(step, rel=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.2, rel=1e-9)
    assert figures["max_step_pct"] == pytest.approx(100 * 18e3 / R0, rel=1e-9)
    assert figures["zero_err_pct"] == pytest.approx(100 * 150 / (R0 - 150), rel=1e-9)


def test_step_of_the_wrong_sign_is_counted(tmp_path):
    rl = R0 * (1 + 0.01 * CODES)
    rl[CODES == 8] = rl[CODES == 7] - 1e3
    write_table(tmp_path, rl)
    figures = post.gain_dac(tmp_path)
    assert figures["nonmonotonic"] == 1
    assert figures["dnl_lsb"] > 1


def test_leakage_of_either_sign_is_a_magnitude(tmp_path):
    leak = np.full(32, 1e-12)
    leak[5] = -0.3e-9
    write_table(tmp_path, R0 * (1 + 0.01 * CODES), leak=leak)
    assert post.gain_dac(tmp_path)["leak_na"] == pytest.approx(0.3, rel=1e-9)


def test_missing_codes_fail(tmp_path):
    codes = np.arange(0, 32)
    write_table(tmp_path, R0 * (1 + 0.01 * codes), codes=codes)
    with pytest.raises(MeasureError):
        post.gain_dac(tmp_path)


def test_cut_short_table_fails(tmp_path):
    codes = np.arange(-16, 10)
    write_table(tmp_path, R0 * (1 + 0.01 * codes), codes=codes)
    with pytest.raises(MeasureError):
        post.gain_dac(tmp_path)


def test_moving_reference_fails(tmp_path):
    write_table(tmp_path, R0 * (1 + 0.01 * CODES), reference=R0)
    text = (tmp_path / "gain_dac.txt").read_text().splitlines()
    words = text[5].split()
    words[2] = f"{1.01 * R0:.12e}"
    text[5] = " ".join(words)
    (tmp_path / "gain_dac.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        post.gain_dac(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        post.gain_dac(tmp_path)


def test_bench_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain_dac"]) == 1
    assert capsys.readouterr().out == ""
