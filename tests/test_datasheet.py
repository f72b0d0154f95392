import shutil
from pathlib import Path

import pytest

from lunartone import datasheet

CASES = Path(__file__).parent / "cases"
TRANSFER = ["corner", "tone_ua", "reading_mv", "status"]

# every results file, from its hand-written case
GOOD = {
    "transfer.csv": "datasheet_transfer.csv",
    "gain_temperature.csv": "datasheet_gain_temperature.csv",
    "dcstep_response.csv": "datasheet_dcstep_response.csv",
    "startup.csv": "datasheet_startup.csv",
    "model_tone_frequency.csv": "datasheet_model_tone_frequency.csv",
    "model_ref_phase.csv": "datasheet_model_ref_phase.csv",
    "model_temperature.csv": "datasheet_model_temperature.csv",
}


def results_folder(tmp_path, **replace):
    folder = tmp_path / "results"
    folder.mkdir()
    for name, case in {**GOOD, **replace}.items():
        if case:
            shutil.copy(CASES / case, folder / name)
    return folder


# reader

def test_reader_keeps_failed_rows():
    table = datasheet.read_table(CASES / "datasheet_transfer.csv", TRANSFER)
    assert len(table.rows) == 18
    assert table.source.startswith("test case")
    assert [row["tone_ua"] for row in table.failed()] == [2.0]
    assert table.failed()[0]["reading_mv"] is None
    assert len(table.ok(corner="fast_hot")) == 5


def test_reader_takes_idc_as_a_number():
    table = datasheet.read_table(CASES / "datasheet_startup.csv", ["idc_ua", "time_ms", "reading_mv", "status"],
                                 group=None)
    assert table.groups("idc_ua") == [20.0, 400.0]
    assert table.failed(idc_ua=400.0)[0]["time_ms"] is None


@pytest.mark.parametrize("case, message", [
    ("absent.csv", "missing"),
    ("datasheet_no_comment.csv", "comment"),
    ("datasheet_wrong_header.csv", "header"),
    ("datasheet_short_row.csv", "fields"),
    ("datasheet_bad_status.csv", "status"),
    ("datasheet_bad_corner.csv", "corner"),
    ("datasheet_text_number.csv", "not a number"),
    ("datasheet_ok_blank.csv", "not a number"),
    ("datasheet_nan.csv", "not finite"),
    ("datasheet_header_only.csv", "no data rows"),
])
def test_reader_rejects_bad_files(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_table(CASES / case, TRANSFER)


def test_model_header_is_checked():
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_table(CASES / "datasheet_model_tone_frequency.csv",
                             ["corner", "phase_deg", "reading_mv", "status"])


# fitted line

def test_fit_through_known_points():
    rows = [{"tone_ua": tone, "reading_mv": 2 + 43 * tone} for tone in (0.5, 1, 2, 5, 10)]
    slope, intercept = datasheet.fit(rows)
    assert slope == pytest.approx(43)
    assert intercept == pytest.approx(2)


def test_fit_leaves_out_the_zero_tone():
    rows = [{"tone_ua": 0, "reading_mv": 30.0}] + [{"tone_ua": tone, "reading_mv": 43 * tone}
                                                  for tone in (1, 2, 5)]
    assert datasheet.fit(rows) == pytest.approx((43, 0), abs=1e-9)


def test_fit_needs_three_tones():
    with pytest.raises(datasheet.DatasheetError, match="three"):
        datasheet.fit([{"tone_ua": tone, "reading_mv": tone} for tone in (0, 1, 2)])


# curves

def test_every_curve_is_written(tmp_path):
    out = tmp_path / "doc"
    assert datasheet.main(["--results", str(results_folder(tmp_path)), "--out", str(out)]) == 0
    for name in datasheet.CURVES:
        path = out / f"datasheet_{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 60_000


@pytest.mark.parametrize("name, curve", [
    ("transfer.csv", "transfer"), ("gain_temperature.csv", "temperature"),
    ("model_temperature.csv", "temperature"), ("model_tone_frequency.csv", "frequency"),
    ("model_ref_phase.csv", "phase"), ("dcstep_response.csv", "dcstep"), ("startup.csv", "startup"),
])
def test_missing_file_fails_its_curve(tmp_path, capsys, name, curve):
    out = tmp_path / "doc"
    assert datasheet.main(["--results", str(results_folder(tmp_path, **{name: None})), "--out", str(out)]) == 1
    assert f"{name}: missing" in capsys.readouterr().err
    assert not (out / f"datasheet_{curve}.png").exists()
    assert (out / "datasheet_startup.png").exists() or curve == "startup"


def test_garbled_file_fails(tmp_path, capsys):
    folder = results_folder(tmp_path, **{"model_ref_phase.csv": "datasheet_short_row.csv"})
    assert datasheet.main(["--results", str(folder), "--out", str(tmp_path / "doc"), "phase"]) == 1
    assert "header" in capsys.readouterr().err


def test_zero_frequency_fails(tmp_path, capsys):
    folder = results_folder(tmp_path, **{"model_tone_frequency.csv": "datasheet_zero_frequency.csv"})
    assert datasheet.main(["--results", str(folder), "--out", str(tmp_path / "doc"), "frequency"]) == 1
    assert "log axis" in capsys.readouterr().err


def test_all_failed_draws_nothing(tmp_path, capsys):
    folder = results_folder(tmp_path, **{"transfer.csv": "datasheet_all_failed.csv"})
    assert datasheet.main(["--results", str(folder), "--out", str(tmp_path / "doc"), "transfer"]) == 1
    assert "no ok points" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet_transfer.png").exists()


def test_unknown_curve_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main(["--results", str(tmp_path), "noise"])
