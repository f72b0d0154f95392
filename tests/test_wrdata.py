from pathlib import Path

import numpy as np
import pytest

from lunartone.wrdata import DataError, read

CASES = Path(__file__).parent / "cases"


def test_transient_columns():
    data = read(CASES / "wrdata_tran.txt", ["vo"])
    assert list(data["time"]) == [0.0, 1e-3, 3e-3]
    assert data["vo"][2] == pytest.approx(0.4)


def test_complex_pairs_match_rc_response():
    data = read(CASES / "wrdata_ac.txt", ["v(b)", "i(v1)"])
    corner = 1 / (2 * np.pi * 1e3 * 1e-6)
    expected = 1 / (1 + 1j * data["frequency"] / corner)
    assert np.allclose(data["v(b)"], expected, atol=1e-6)
    # the source current returns through the resistor, so it is negative in ngspice
    assert np.allclose(data["i(v1)"], -(1 - expected) / 1e3, atol=1e-9)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt",
                                  "wrdata_no_header.txt", "wrdata_nan.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(DataError):
        read(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(DataError, match="no vector"):
        read(CASES / "wrdata_tran.txt", ["iref"])


def test_operating_point_is_one_row():
    data = read(CASES / "wrdata_op.txt", ["isink", "ampo_v"], min_rows=1)
    assert data["isink"][0] == pytest.approx(2.0010859398e-05)
    assert data["ampo_v"][0] == pytest.approx(0.61303041881)


def test_one_row_is_too_short_for_a_sweep():
    with pytest.raises(DataError):
        read(CASES / "wrdata_op.txt")
