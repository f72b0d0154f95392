import shutil
from pathlib import Path

import pytest

from lunartone import post, results

CASES = Path(__file__).parent / "cases"

# every run that the reductions look for, as signoff sim prints it
PRINTED = ({("linearity", corner, None, None) for corner in results.CORNERS}
           | {("dcstep", corner, None, None) for corner in results.CORNERS}
           | {("offset", "tt", "temp", float(temp)) for temp in results.TEMPERATURES_C}
           | {("settle", "tt", "idc", idc) for idc in results.STARTUP_IDC_A})


def run(tmp_path, bench, name, files, log="results_post.log"):
    """A run folder as signoff sim leaves it; files maps the bench's names to cases."""
    folder = tmp_path / "spec" / bench / name
    folder.mkdir(parents=True)
    for target, case in files.items():
        shutil.copy(CASES / case, folder / target)
    if log:
        shutil.copy(CASES / log, folder / "post.log")
    return folder


def linearity_run(tmp_path, corner, **replace):
    files = {f"lin_{na}.txt": "results_reading.txt" for na in post.LINEARITY_TONES_NA}
    files.update(replace)
    return run(tmp_path, "linearity", corner, {name: case for name, case in files.items() if case})


# run folders

def test_run_folder_matches_the_printed_value(tmp_path):
    run(tmp_path, "offset", "tt_temp_-40.0", {})
    run(tmp_path, "settle", "tt_idc_0.0004", {})
    assert results.run_folder(tmp_path, PRINTED, "offset", "tt", "temp", -40).name == "tt_temp_-40.0"
    assert results.run_folder(tmp_path, PRINTED, "settle", "tt", "idc", 4e-4).name == "tt_idc_0.0004"


def test_run_folder_missing_fails(tmp_path):
    run(tmp_path, "offset", "tt_temp_27.0", {})
    with pytest.raises(results.ResultError, match="no run folder"):
        results.run_folder(tmp_path, PRINTED, "offset", "tt", "temp", 85)
    with pytest.raises(results.ResultError, match="no run folder"):
        results.run_folder(tmp_path, PRINTED, "linearity", "tt")


def test_run_without_printed_figures_fails(tmp_path):
    run(tmp_path, "offset", "tt_temp_27.0", {})
    with pytest.raises(results.ResultError, match="printed no figures"):
        results.run_folder(tmp_path, PRINTED - {("offset", "tt", "temp", 27.0)}, "offset", "tt", "temp", 27)


def test_printed_runs_from_sim_output():
    output = "\n".join([
        "offset tt temp=-40.0: offset_ua=0.038213, gain_mv_ua=44.943",
        "settle tt idc=2e-05: err_pct=0.0051003",
        "linearity fast_hot: gain_mv_ua=34.039, nonlin_pct_fs=0.2109",
        "dcstep slow_cold: failed",
        "row function_typ, missed on the schematic: 34.0393 mV/uA (at least 40, at most 60) at fast_hot",
        "Not a sign-off. Schematic of bias_ref, tia, restore, refin, lpf and 1 more; runs in build/x/spec",
    ])
    assert results.printed_runs(output) == {("offset", "tt", "temp", -40.0), ("settle", "tt", "idc", 2e-5),
                                            ("linearity", "fast_hot", None, None)}


# transfer

def test_transfer_reading_is_the_last_period_mean(tmp_path):
    for corner in results.CORNERS:
        linearity_run(tmp_path, corner)
    rows, ok = results.transfer_rows(tmp_path, PRINTED)
    assert ok
    assert len(rows) == 3 * len(post.LINEARITY_TONES_NA)
    assert rows[0] == ["tt", "0", "200", "ok"]
    assert [row[1] for row in rows[:6]] == ["0", "0.5", "1", "2", "5", "10"]


@pytest.mark.parametrize("case", ["results_reading_short.txt", "wrdata_garbled.txt", None])
def test_transfer_bad_tone_is_written_failed(tmp_path, case):
    for corner in results.CORNERS:
        linearity_run(tmp_path, corner, **({"lin_5000.txt": case} if corner == "slow_cold" else {}))
    rows, ok = results.transfer_rows(tmp_path, PRINTED)
    assert not ok
    assert ["slow_cold", "5", "", "failed"] in rows
    assert sum(row[-1] == "failed" for row in rows) == 1
    assert len(rows) == 18


def test_transfer_failed_post_fails_the_corner(tmp_path):
    linearity_run(tmp_path, "tt")
    run(tmp_path, "linearity", "slow_cold",
        {f"lin_{na}.txt": "results_reading.txt" for na in post.LINEARITY_TONES_NA},
        log="results_post_failed.log")
    rows, ok = results.transfer_rows(tmp_path, PRINTED)
    assert not ok
    assert [row[-1] for row in rows if row[0] == "tt"] == ["ok"] * 6
    assert [row[-1] for row in rows if row[0] == "slow_cold"] == ["failed"] * 6
    assert [row[-1] for row in rows if row[0] == "fast_hot"] == ["failed"] * 6


def test_missing_post_log_fails(tmp_path):
    folder = run(tmp_path, "dcstep", "tt", {"dcstep.txt": "results_step.txt"}, log=None)
    with pytest.raises(results.ResultError, match="no post.log"):
        results.check_post(folder)


# gain over temperature

def offset_runs(tmp_path, low_at=None, missing_at=None):
    for temp in results.TEMPERATURES_C:
        if temp == missing_at:
            continue
        case = "results_offset_low.txt" if temp == low_at else "results_offset.txt"
        run(tmp_path, "offset", f"tt_temp_{float(temp)}", {"offset.txt": case, "offset_code.txt": "results_offset_code.txt", "offset_trimmed.txt": "results_offset_trimmed.txt"})


def test_gain_from_the_two_readings(tmp_path):
    offset_runs(tmp_path)
    rows, ok = results.gain_temperature_rows(tmp_path, PRINTED)
    assert ok
    assert [row[0] for row in rows] == ["-40", "0", "27", "55", "85"]
    assert all(float(row[1]) == pytest.approx(43) for row in rows)


def test_gain_failures_are_kept(tmp_path):
    offset_runs(tmp_path, low_at=0, missing_at=85)
    rows, ok = results.gain_temperature_rows(tmp_path, PRINTED)
    assert not ok
    assert rows[1] == ["0", "", "failed"]
    assert rows[4] == ["85", "", "failed"]
    assert [row[-1] for row in rows] == ["ok", "failed", "ok", "ok", "failed"]


@pytest.mark.parametrize("gains, expected", [([45.0, 43.0, 40.0], -6.977), ([40.0, 43.0, 45.0], -6.977),
                                             ([41.0, 43.0, 46.0], 6.977), ([46.0, 43.0, 41.0], 6.977)])
def test_largest_deviation_keeps_its_sign(gains, expected):
    assert results.largest_deviation_pct([-40, 27, 85], gains) == pytest.approx(expected, abs=1e-3)


def test_largest_deviation_needs_the_reference():
    with pytest.raises(results.ResultError, match="27"):
        results.largest_deviation_pct([-40, 85], [45.0, 40.0])


# transient readings

def test_running_reading_across_a_step(tmp_path):
    run(tmp_path, "dcstep", "tt", {"dcstep.txt": "results_step.txt"})
    rows, ok = results.dcstep_rows(tmp_path, PRINTED)
    assert not ok
    tt = [row for row in rows if row[0] == "tt"]
    assert len(tt) == results.POINTS
    assert float(tt[0][1]) == pytest.approx(0.05)
    assert float(tt[-1][1]) == pytest.approx(24)
    before = [float(row[2]) for row in tt if float(row[1]) <= 13.99]
    after = [float(row[2]) for row in tt if float(row[1]) >= 14.06]
    assert before == pytest.approx([100] * len(before))
    assert after == pytest.approx([300] * len(after))
    assert ["slow_cold", "", "", "failed"] in rows and ["fast_hot", "", "", "failed"] in rows


def test_startup_starts_at_en(tmp_path):
    for name in ("tt_idc_2e-05", "tt_idc_0.0004"):
        run(tmp_path, "settle", name, {"settle.txt": "results_settle.txt"})
    rows, ok = results.startup_rows(tmp_path, PRINTED)
    assert ok
    assert [row[0] for row in rows] == ["20"] * results.POINTS + ["400"] * results.POINTS
    assert float(rows[0][1]) == pytest.approx(0.1)
    assert float(rows[0][2]) == pytest.approx(0, abs=1e-9)
    assert float(rows[-1][2]) == pytest.approx(200)


def test_short_transient_fails(tmp_path):
    run(tmp_path, "dcstep", "tt", {"dcstep.txt": "results_reading_short.txt"})
    with pytest.raises(results.ResultError, match="run ends"):
        results.running_reading(tmp_path / "spec/dcstep/tt/dcstep.txt", post.STEP_STOP, 0.0)


# files

def test_csv_starts_with_its_source(tmp_path):
    path = tmp_path / "doc" / "transfer.csv"
    words = results.command("linearity", results.CORNERS, Path("build/results/transfer"))
    results.write_csv(path, results.header_line(words), ["corner", "tone_ua", "reading_mv", "status"],
                      [["tt", "0", "1.5", "ok"], ["tt", "0.5", "", "failed"]])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# make results (lunartone/results.py): signoff sim signoff/detector.toml linearity")
    assert "at commit " in lines[0] and "extracted mult_core" in lines[0]
    assert lines[1:] == ["corner,tone_ua,reading_mv,status", "tt,0,1.5,ok", "tt,0.5,,failed"]


def test_offset_command_runs_no_samples():
    words = results.command("offset", ("tt",), Path("out"), "temp=-40,27")
    assert words[words.index("--samples") + 1] == "0"
    assert "--samples" not in results.command("dcstep", results.CORNERS, Path("out"))
