import shutil
from pathlib import Path

import numpy as np
import pytest

from lunartone import post
from lunartone.measure import MeasureError


def write(path, scale_name, columns):
    """Write a wrdata-style file; complex columns take two columns under one name."""
    names, values = [scale_name], [columns.pop("scale")]
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    rows = np.column_stack(values)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows)
    path.write_text(text + "\n")


def tone_reading(t, level):
    return level + 0.3 * level * np.cos(2 * np.pi * 40e3 * t) + 1e-3 * np.sin(2 * np.pi * 20e3 * t)


def write_reading(path, level, stop=10e-3, step=None, **more):
    """A reading file; more maps further vector names to functions of time."""
    t = np.linspace(0, stop, int(stop / 0.5e-6) + 1)
    vo = tone_reading(t, level) if step is None else tone_reading(t, np.where(t < step[0], level, step[1]))
    write(path, "time", {"scale": t, "vo": vo, **{name: column(t) for name, column in more.items()}})


# tones at the TIA and restore nodes that the dcstep bench also records
NODE_TONES = {
    "tiao": lambda t: 1.0 + 0.08 * np.cos(2 * np.pi * 20e3 * t),
    "vcm": lambda t: 1.0 + 5e-3 * np.cos(2 * np.pi * 20e3 * t + 0.7),
    "vcmf": lambda t: 1.0 + 0.5e-3 * np.cos(2 * np.pi * 20e3 * t),
    "gate": lambda t: 0.6 + 0.1e-3 * np.cos(2 * np.pi * 20e3 * t),
}


def tia_current(na):
    return lambda t: 1e-9 * na * np.sin(2 * np.pi * 20e3 * t) + 20e-9


def resting_ipd(t):
    return np.full(len(t), 1.007)


def steady_supply(t):
    return np.full(len(t), 3.3)


def test_linearity_gain_and_bow(tmp_path):
    # 50 mV/uA with a 1 mV bow at 5 uA
    for na in post.LINEARITY_TONES_NA:
        level = 0.05 * na / 1e3 + (1e-3 if na == 5000 else 0) + 2e-3
        write_reading(tmp_path / f"lin_{na}.txt", level, itia=tia_current(na))
    figures = post.linearity(tmp_path)
    assert figures["gain_mv_ua"] == pytest.approx(50, rel=2e-3)
    assert figures["zero_mv"] == pytest.approx(2, abs=1e-3)
    assert 0.1 < figures["nonlin_pct_fs"] < 0.2
    assert figures["tia_peak_ua"] == pytest.approx(10.02, rel=1e-3)


def test_tia_peak_takes_the_larger_half_wave(tmp_path):
    for na in post.LINEARITY_TONES_NA:
        write_reading(tmp_path / f"lin_{na}.txt", 0.05 * na / 1e3,
                      itia=lambda t: np.minimum(tia_current(na)(t), 8e-6))
    assert post.linearity(tmp_path)["tia_peak_ua"] == pytest.approx(9.98, rel=1e-3)


def test_linearity_reports_an_inverted_channel(tmp_path):
    for na in post.LINEARITY_TONES_NA:
        write_reading(tmp_path / f"lin_{na}.txt", -0.05 * na / 1e3, itia=tia_current(na))
    assert post.linearity(tmp_path)["gain_mv_ua"] == pytest.approx(-50, rel=1e-3)


def test_linearity_missing_tone_fails(tmp_path):
    for na in post.LINEARITY_TONES_NA[:-1]:
        write_reading(tmp_path / f"lin_{na}.txt", 0.05 * na / 1e3, itia=tia_current(na))
    with pytest.raises(ValueError):
        post.linearity(tmp_path)


def write_offset(folder, zero, trimmed, gain, code, step=3.3e-3, stop=None):
    """No-tone reading then 5 uA from OFFSET_TONE_START, and the trimmed run with no tone."""
    stop = post.OFFSET_STOP if stop is None else stop
    t = np.linspace(0, stop, int(stop / 0.5e-6) + 1)
    level = np.where(t < post.OFFSET_TONE_START + 1e-6, zero, zero + 5 * gain)
    write(folder / "offset.txt", "time", {"scale": t, "vo": tone_reading(t, level)})
    t = np.linspace(0, post.OFFSET_TRIMMED_STOP, int(post.OFFSET_TRIMMED_STOP / 0.5e-6) + 1)
    write(folder / "offset_trimmed.txt", "time", {"scale": t, "vo": tone_reading(t, np.full_like(t, trimmed))})
    (folder / "offset_code.txt").write_text(f"code = {code:e}\nlsb = {step:e}\nzero = {zero:e}\n")


@pytest.mark.parametrize("zero, expected, code", [(0.010, 0.2, -3), (-0.010, -0.2, 3)])
def test_offset_is_divided_by_own_gain(tmp_path, zero, expected, code):
    write_offset(tmp_path, zero, 0.0001, 0.05, code)
    figures = post.offset(tmp_path)
    assert figures["offset_ua"] == pytest.approx(expected, rel=1e-3)
    assert figures["offset_trimmed_ua"] == pytest.approx(0.002, rel=1e-2)
    assert figures["offset_code"] == code
    assert figures["offset_step_ua"] == pytest.approx(0.066, rel=1e-3)


def test_offset_code_is_clipped(tmp_path):
    write_offset(tmp_path, 0.2, 0.09, 0.05, -32)
    assert post.offset(tmp_path)["offset_code"] == -32


def test_offset_wrong_code_fails(tmp_path):
    write_offset(tmp_path, 0.010, 0.0001, 0.05, -2)
    with pytest.raises(MeasureError, match="code"):
        post.offset(tmp_path)


def test_offset_missing_code_fails(tmp_path):
    write_offset(tmp_path, 0.010, 0.0001, 0.05, -3)
    (tmp_path / "offset_code.txt").write_text("code = -3\n")
    with pytest.raises(MeasureError, match="no code"):
        post.offset(tmp_path)


def test_offset_without_gain_fails(tmp_path):
    write_offset(tmp_path, 0.01, 0.01, 0.0, -3)
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


def test_offset_short_run_fails(tmp_path):
    write_offset(tmp_path, 0.01, 0.0001, 0.05, -3, stop=12e-3)
    with pytest.raises(MeasureError, match="ends at"):
        post.offset(tmp_path)


@pytest.mark.parametrize("after", [0.2475, 0.2525])
def test_dcstep_change(tmp_path, after):
    write_reading(tmp_path / "dcstep.txt", 0.25, stop=post.STEP_STOP, step=(post.STEP_TIME + 0.2e-3, after), ipd_v=resting_ipd, supply=steady_supply, **NODE_TONES)
    figures = post.dcstep(tmp_path)
    assert figures["change_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["recovery_ms"] == 0
    assert figures["ipd_peak_v"] == pytest.approx(1.007)


def test_dcstep_stress_figures(tmp_path):
    # TIA railed for 2 ms with IPD at 3.7 V, then the reading recovers from
    # 0.5 of its value with 1 ms; the one-period mean lags by 1.025
    t = np.linspace(0, post.STEP_STOP, 48001)
    step = post.STEP_TIME
    recovering = np.exp(-np.clip(t - step - 2e-3, 0, None) / 1e-3)
    level = np.select([t < step, t < step + 2e-3], [0.25, 0.0], 0.25 * (1 - 0.5 * recovering))
    ipd = np.where((t >= step) & (t < step + 2e-3), 3.7, 1.007)
    write(tmp_path / "dcstep.txt", "time", {"scale": t, "vo": tone_reading(t, level), "ipd_v": ipd, "supply": steady_supply(t),
                                            **{name: tone(t) for name, tone in NODE_TONES.items()}})
    figures = post.dcstep(tmp_path)
    lag = 1e-3 / 50e-6 * (np.exp(50e-6 / 1e-3) - 1)
    assert figures["recovery_ms"] == pytest.approx(2 + np.log(0.5 * lag / 0.02), abs=0.01)
    assert figures["ipd_peak_v"] == pytest.approx(3.7)


def test_dcstep_fails_without_a_settled_end(tmp_path):
    t = np.linspace(0, post.STEP_STOP, 48001)
    step = post.STEP_TIME
    level = np.where(t < step, 0.25, 0.25 * (1 - 0.5 * np.exp(-np.clip(t - step, 0, None) / 5e-3)))
    write(tmp_path / "dcstep.txt", "time", {"scale": t, "vo": tone_reading(t, level), "ipd_v": resting_ipd(t), "supply": steady_supply(t),
                                            **{name: tone(t) for name, tone in NODE_TONES.items()}})
    with pytest.raises(MeasureError, match="needed to take the last value as final"):
        post.dcstep(tmp_path)


def test_settle_error(tmp_path):
    t = np.linspace(0, 20.1e-3, 40201)
    vo = 0.25 * (1 - np.exp(-np.clip(t - 0.1e-3, 0, None) / 2.5e-3))
    write(tmp_path / "settle.txt", "time", {"scale": t, "vo": vo})
    assert post.settle(tmp_path)["err_pct"] == pytest.approx(100 * np.exp(-4), rel=0.05)


def test_supply_current_and_reading(tmp_path):
    t = np.linspace(0, 5e-3, 10001)
    idd = 31e-6 + 2e-6 * np.sin(2 * np.pi * 20e3 * t)
    write(tmp_path / "supply.txt", "time", {"scale": t, "idd": idd, "vo": tone_reading(t, 0.25)})
    figures = post.supply(tmp_path)
    assert figures["idd_ua"] == pytest.approx(31, rel=1e-4)
    assert figures["reading_mv"] == pytest.approx(250, rel=1e-4)


def use_case(folder, case):
    shutil.copy(Path(__file__).parent / "cases" / case, folder / "op_tail.txt")


def write_loop(folder, stem, unity, delay):
    frequency = np.geomspace(0.1, 1e7, 321)
    gain = unity / (1j * frequency) * np.exp(-2j * np.pi * frequency * delay) * (1 + 0j)
    # a large input impedance and a small output impedance around an amplifier of this gain
    voltage = (1 / (1 + gain + 1e-6), 1 / (1 + gain + 1e-6) - 1, -1 / (1 + gain + 1e-6) / 1e9)
    node = 1 / (1 / 1e9 + (1 + gain) / 1e3)
    current = (node, node, node * (1 + gain) / 1e3)
    for suffix, run in (("v", voltage), ("i", current)):
        write(folder / f"{stem}_{suffix}.txt", "frequency",
              {"scale": frequency, "vf": run[0] + 0j, "vr": run[1] + 0j, "ip": run[2] + 0j})


def write_restore(folder, margins, steady="op_restore_steady.txt", acquisition="op_restore_acquiring.txt"):
    """Both restore states: outer loops at 800 Hz steady and 18 kHz acquiring, integrator loops near 150 kHz."""
    unity = {"lg": 800, "lgint": 1.5e5, "lgacq": 1.8e4, "lgacqint": 1.4e5}
    for stem, frequency in unity.items():
        write_loop(folder, stem, frequency, (90 - margins[stem]) / 360 / frequency)
    cases = Path(__file__).parent / "cases"
    shutil.copy(cases / steady, folder / "op_tail.txt")
    shutil.copy(cases / acquisition, folder / "op_tail_acq.txt")


RESTORE_MARGINS = {"lg": 69, "lgint": 85, "lgacq": 75, "lgacqint": 66}


@pytest.mark.parametrize("outer, inner", [(30, 60), (60, 30)])
def test_restore_loop_takes_the_smaller_margin(tmp_path, outer, inner):
    write_restore(tmp_path, {**RESTORE_MARGINS, "lg": outer, "lgint": inner})
    figures = post.restore_loop(tmp_path)
    assert figures["corner_hz"] == pytest.approx(800, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("steady, acquiring, worst", [
    ({"lg": 69, "lgint": 85}, {"lgacq": 75, "lgacqint": 52}, 52),
    ({"lg": 52, "lgint": 85}, {"lgacq": 75, "lgacqint": 66}, 52),
    ({"lg": 69, "lgint": 85}, {"lgacq": 48, "lgacqint": 66}, 48),
    ({"lg": 69, "lgint": 48}, {"lgacq": 75, "lgacqint": 66}, 48),
])
def test_restore_loop_takes_the_worse_state(tmp_path, steady, acquiring, worst):
    write_restore(tmp_path, {**steady, **acquiring})
    figures = post.restore_loop(tmp_path)
    assert figures["pm_deg"] == pytest.approx(worst, abs=0.5)
    assert figures["pm_acq_deg"] == pytest.approx(acquiring["lgacq"], abs=0.5)
    assert figures["pm_acq_int_deg"] == pytest.approx(acquiring["lgacqint"], abs=0.5)
    # the corner is the steady outer loop's, never the faster acquisition's
    assert figures["corner_hz"] == pytest.approx(800, rel=0.01)
    assert figures["corner_acq_hz"] == pytest.approx(1.8e4, rel=0.01)


def test_restore_loop_reports_both_operating_points(tmp_path):
    write_restore(tmp_path, RESTORE_MARGINS)
    figures = post.restore_loop(tmp_path)
    assert figures["tiao_vcm_mv"] == pytest.approx(-0.8584, abs=1e-4)
    assert figures["tiao_vcm_acq_mv"] == pytest.approx(-0.7400, abs=1e-4)
    assert figures["sink_gate_acq_v"] == pytest.approx(1.337461, abs=1e-6)


@pytest.mark.parametrize("missing", ["op_tail_acq.txt", "lgacq_v.txt", "lgacq_i.txt",
                                     "lgacqint_v.txt", "lgacqint_i.txt"])
def test_restore_loop_without_an_acquisition_file_fails(tmp_path, monkeypatch, missing):
    write_restore(tmp_path, RESTORE_MARGINS)
    (tmp_path / missing).unlink()
    with pytest.raises(ValueError, match="missing"):
        post.restore_loop(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["restore_loop"]) == 1


@pytest.mark.parametrize("steady, acquisition, message", [
    ("op_restore_steady.txt", "op_restore_acquiring_released.txt",
     r"PRE at 0\.000 V in op_tail_acq\.txt, so the acquisition"),
    ("op_restore_acquiring.txt", "op_restore_acquiring.txt",
     r"PRE at 3\.300 V in op_tail\.txt, so the steady state"),
    ("op_restore_steady.txt", "op_restore_acquiring_unsettled.txt", r"TIAO moves 4 mV after the operating point"),
    ("op_restore_steady.txt", "op_restore_acquiring_gate_railed.txt", r"sink gate at 0\.050 V is within"),
])
def test_restore_loop_wrong_operating_point_fails(tmp_path, monkeypatch, capsys, steady, acquisition, message):
    write_restore(tmp_path, RESTORE_MARGINS, steady, acquisition)
    with pytest.raises(MeasureError, match=message):
        post.restore_loop(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["restore_loop"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("out, vz", [(1e6, 1e5), (1e5, 1e6)])
def test_follower_takes_the_worse_follower(tmp_path, out, vz):
    write_loop(tmp_path, "lg", out, 20 / 360 / out)
    write_loop(tmp_path, "lgz", vz, 40 / 360 / vz)
    use_case(tmp_path, "op_follower_settled.txt")
    figures = post.follower_loop(tmp_path)
    assert figures["pm_deg"] == pytest.approx(50, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(1e6), abs=0.1)


def test_hd3_bench(tmp_path):
    t = np.linspace(0, 0.6e-3, 60001)
    w = 2 * np.pi * 20e3 * t
    write(tmp_path / "hd3.txt", "time", {"scale": t, "iout": 1e-7 + 4e-7 * np.sin(w) - 4e-9 * np.sin(3 * w)})
    assert post.hd3(tmp_path)["hd3_dbc"] == pytest.approx(-40, abs=0.05)


def write_noise(folder, gain_step):
    frequency = np.linspace(19e3, 21e3, 41)
    write(folder / "noise_tia.txt", "frequency", {"scale": frequency, "tia_in": np.full(41, 1e-12)})
    low = np.geomspace(1, 200, 47)
    write(folder / "noise_out.txt", "frequency", {"scale": low, "out_v": np.full(47, 1e-6)})
    write_reading(folder / "noise_gain.txt", 0.001, stop=post.NOISE_GAIN_STOP,
                  step=(post.NOISE_TONE_START + 1e-6, 0.001 + gain_step))


def test_noise_estimate_uses_own_gain(tmp_path):
    # 0.2 V for 5 uA: 40 mV/uA
    write_noise(tmp_path, 0.2)
    figures = post.noise(tmp_path)
    mixed = np.sqrt(2 * 200) * 1e-12
    baseband = 1e-6 * np.sqrt(199) / 40e3
    assert figures["gain_mv_ua"] == pytest.approx(40, rel=1e-3)
    assert figures["in_rms_na"] == pytest.approx(1e9 * np.hypot(mixed, baseband), rel=1e-3)


def test_noise_without_gain_fails(tmp_path):
    write_noise(tmp_path, 0.0)
    with pytest.raises(MeasureError, match="no gain"):
        post.noise(tmp_path)


def test_noise_without_gain_run_fails(tmp_path):
    write_noise(tmp_path, 0.2)
    (tmp_path / "noise_gain.txt").unlink()
    with pytest.raises(ValueError, match="missing"):
        post.noise(tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, "lg", 1e5, 1e-6)
    use_case(tmp_path, "op_channel_settled.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tia_loop"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("pm_deg = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(90 - 36, abs=0.5)


def test_main_fails_on_missing_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle"]) == 1
    assert post.main(["nobench"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["settle"]) == 2


def test_dcstep_without_a_reading_fails(tmp_path):
    write_reading(tmp_path / "dcstep.txt", -0.25, stop=post.STEP_STOP, ipd_v=resting_ipd, supply=steady_supply, **NODE_TONES)
    with pytest.raises(MeasureError):
        post.dcstep(tmp_path)


def test_dcstep_tone_paths(tmp_path):
    tiao = lambda t: 1.0 + np.where(t >= post.STEP_TIME, 0.0808, 0.08) * np.cos(2 * np.pi * 20e3 * t)
    gate = lambda t: 0.6 + np.where(t >= post.STEP_TIME, 0.2e-3, 0.1e-3) * np.cos(2 * np.pi * 20e3 * t - np.pi / 3)
    write_reading(tmp_path / "dcstep.txt", 0.25, stop=post.STEP_STOP, ipd_v=resting_ipd, supply=steady_supply,
                  **{**NODE_TONES, "tiao": tiao, "gate": gate})
    figures = post.dcstep(tmp_path)
    # linear interpolation of 0.5 us samples costs about 0.03% of amplitude
    assert figures["tiao_low_mv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["tiao_change_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vcm_high_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["gate_low_inphase_mv"] == pytest.approx(0.05, rel=1e-3)
    assert figures["gate_high_inphase_mv"] == pytest.approx(0.1, rel=1e-3)


def test_dcstep_without_tone_at_tiao_fails(tmp_path):
    write_reading(tmp_path / "dcstep.txt", 0.25, stop=post.STEP_STOP, ipd_v=resting_ipd, supply=steady_supply,
                  **{**NODE_TONES, "tiao": lambda t: np.ones_like(t)})
    with pytest.raises(MeasureError, match="no tone"):
        post.dcstep(tmp_path)


def test_mult_gain_product_constant(tmp_path):
    vx = np.array([-0.05, 0.05])
    # IOUT = 1 nA + 2 uA/V vx - 18 uA/V2 vx vy, at vy = +-50 mV
    write(tmp_path / "mult_gain.txt", "v-sweep", {
        "scale": vx, "iout_yp": 1e-9 + 2e-6 * vx - 18e-6 * vx * 0.05,
        "iout_yn": 1e-9 + 2e-6 * vx + 18e-6 * vx * 0.05})
    figures = post.mult_gain(tmp_path)
    assert figures["k_ua_v2"] == pytest.approx(-18.0, rel=1e-9)
    assert figures["iout_mean_na"] == pytest.approx(1.0, rel=1e-9)


def test_mult_gain_wrong_sweep_fails(tmp_path):
    vx = np.array([-0.1, 0.0, 0.1])
    write(tmp_path / "mult_gain.txt", "v-sweep", {"scale": vx, "iout_yp": vx, "iout_yn": -vx})
    with pytest.raises(MeasureError):
        post.mult_gain(tmp_path)


def test_print_figures_in_order(capsys):
    assert post.print_figures("model", {"agree_pct": 0.316099, "gain_spread_pct": 7.08269}) == 0
    assert capsys.readouterr().out == "agree_pct = 0.316099\ngain_spread_pct = 7.08269\n"


def test_print_figures_refuses_a_non_finite_figure_and_prints_none(capsys):
    assert post.print_figures("model", {"agree_pct": 0.3, "gain_spread_pct": float("nan")}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gain_spread_pct is not finite" in captured.err


def test_offset_drift_uses_each_temperature_gain(tmp_path):
    t = np.linspace(0, post.DRIFT_TONE_START, int(post.DRIFT_TONE_START / 0.5e-6) + 1)
    write(tmp_path / "offset_27.txt", "time", {"scale": t, "vo": tone_reading(t, 0.010)})
    (tmp_path / "offset_code.txt").write_text("code = -3\nlsb = 3.3e-3\nzero = 0.01\n")
    for name, trimmed, gain in (("cold", 0.002, 0.05), ("hot", -0.001, 0.04)):
        t = np.linspace(0, post.DRIFT_STOP, int(post.DRIFT_STOP / 0.5e-6) + 1)
        level = np.where(t < post.DRIFT_TONE_START + 1e-6, trimmed, trimmed + 5 * gain)
        write(tmp_path / f"offset_{name}.txt", "time", {"scale": t, "vo": tone_reading(t, level)})
    figures = post.offset_drift(tmp_path)
    assert figures["offset_code"] == -3
    assert figures["offset_cold_ua"] == pytest.approx(0.04, rel=1e-2)
    assert figures["offset_hot_ua"] == pytest.approx(-0.025, rel=1e-2)
