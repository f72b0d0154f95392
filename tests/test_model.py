import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from lunartone import measure, model

CASES = Path(__file__).parent / "cases"


def ac_data(f, **vectors):
    return {"scale": np.asarray(f, float), **{k: np.asarray(v, complex) for k, v in vectors.items()}}


FREQUENCIES = np.logspace(1, 6, 101)


# TIA

def tia_ac(rf=15e3, pole=600e3, rin=500.0):
    z = -rf / (1 + 1j * FREQUENCIES / pole)
    return ac_data(FREQUENCIES, zt=z, zin=np.full_like(FREQUENCIES, rin))


def test_tia_known_rf_and_pole():
    values = model.tia_parameters(tia_ac(rf=14.9e3, pole=650e3, rin=510.0))
    assert values["rf"] == pytest.approx(14.9e3, rel=1e-4)
    assert values["fp_tia"] == pytest.approx(650e3, rel=1e-2)
    assert values["rin"] == pytest.approx(510.0)


def test_tia_twice_the_pole_is_told_apart():
    low = model.tia_parameters(tia_ac(pole=300e3))["fp_tia"]
    high = model.tia_parameters(tia_ac(pole=600e3))["fp_tia"]
    assert high / low == pytest.approx(2, rel=2e-2)


def test_tia_not_inverting_fails():
    ac = tia_ac()
    ac["zt"] = -ac["zt"]
    with pytest.raises(measure.MeasureError):
        model.tia_parameters(ac)


def test_tia_phase_lead_fails():
    ac = tia_ac()
    ac["zt"] = np.conj(ac["zt"])
    with pytest.raises(measure.MeasureError, match="lag"):
        model.tia_parameters(ac)


# restore

def restore_data(tau=1.7e-3, gate_pole=2.5e3, rs=1.2e3, c_sink=0.05, vt=0.6):
    s = 2j * np.pi * FREQUENCIES
    points, acs = {}, {}
    for current in (20e-6, 200e-6, 400e-6):
        conductance = 1 / (rs + c_sink / np.sqrt(current))
        ampo = np.ones_like(s)
        gate = ampo / (1 + s / (2 * np.pi * gate_pole))
        acs[current] = ac_data(FREQUENCIES, ampo=ampo, sense=-s * tau * ampo, gate=gate, isink=conductance * gate)
        points[current] = {"isink": current, "ampo_v": vt + rs * current + 2 * c_sink * np.sqrt(current)}
    return points, acs


def test_restore_known_law():
    values = model.restore_parameters(*restore_data())
    assert values["tau_int"] == pytest.approx(1.7e-3, rel=1e-3)
    assert values["fp_gate"] == pytest.approx(2.5e3, rel=1e-2)
    assert values["rs"] == pytest.approx(1.2e3, rel=1e-6)
    assert values["c_sink"] == pytest.approx(0.05, rel=1e-6)
    assert values["vt"] == pytest.approx(0.6, abs=1e-9)
    assert abs(values["sink_fit_pct"]) < 1e-6


def test_restore_middle_current_off_the_law_is_reported():
    points, acs = restore_data()
    acs[200e-6]["isink"] = 1.1 * acs[200e-6]["isink"]
    assert model.restore_parameters(points, acs)["sink_fit_pct"] == pytest.approx(-100 / 11, rel=1e-3)


def test_restore_dead_sink_fails():
    points, acs = restore_data()
    points[20e-6]["isink"] = -1e-6
    with pytest.raises(measure.MeasureError, match="conduct"):
        model.restore_parameters(points, acs)


def test_restore_needs_three_currents():
    points, acs = restore_data()
    del points[200e-6]
    with pytest.raises(measure.MeasureError):
        model.restore_parameters(points, acs)


# reference coupling and filter

def test_reference_fit_known_network():
    hy = model.reference_network(FREQUENCIES, 8e-12, 0.55e-12, 20e6, source=model.FIXTURE_SOURCE_OHM)
    values = model.fit_reference(ac_data(FREQUENCIES, hy=hy))
    assert values["c_ref"] == pytest.approx(8e-12, rel=1e-3)
    assert values["c_yp"] == pytest.approx(0.55e-12, rel=1e-3)
    assert values["r_ref"] == pytest.approx(20e6, rel=1e-3)


def test_reference_fit_rejects_a_resonance():
    hy = model.reference_network(FREQUENCIES, 8e-12, 0.55e-12, 20e6, source=model.FIXTURE_SOURCE_OHM)
    hy = hy / (1 - (FREQUENCIES / 50e3) ** 2 + 0.1j * FREQUENCIES / 50e3)
    with pytest.raises(measure.MeasureError, match="fit"):
        model.fit_reference(ac_data(FREQUENCIES, hy=hy))


def refin_with_divider(f, c_p, c_n, r=21.6e6, r_vry=2e6, c_wire=0.35e-12, source=model.FIXTURE_SOURCE_OHM):
    """(YP - YN) / source voltage of refin with VRY from a resistive divider, by nodal analysis."""
    s = 2j * np.pi * np.asarray(f, float)
    ratio = []
    for sk in s:
        # nodes REF, YP, VRY, YN
        g = np.array([[1 / source + sk * c_p, -sk * c_p, 0, 0],
                      [-sk * c_p, sk * (c_p + c_wire) + 1 / r, -1 / r, 0],
                      [0, -1 / r, 2 / r + 1 / r_vry, -1 / r],
                      [0, 0, -1 / r, sk * (c_n + c_wire) + 1 / r]])
        v = np.linalg.solve(g, [1 / source, 0, 0, 0])
        ratio.append(v[1] - v[3])
    return np.array(ratio)


def test_reference_fit_follows_a_small_coupling_capacitor():
    hy = refin_with_divider(FREQUENCIES, 1.6e-12, 16e-12)
    values = model.fit_reference(ac_data(FREQUENCIES, hy=hy))
    tone = model.reference_network(measure.TONE_HZ, values["c_ref"], values["c_yp"], values["r_ref"],
                                   source=model.FIXTURE_SOURCE_OHM)
    measured = model.at_frequency(ac_data(FREQUENCIES, hy=hy), "hy", measure.TONE_HZ)
    assert np.degrees(np.angle(tone / measured)) == pytest.approx(0, abs=0.05)
    assert np.degrees(np.angle(measured)) > 5


def test_reference_fit_of_matched_capacitors_keeps_the_high_pass():
    hy = refin_with_divider(FREQUENCIES, 16e-12, 16e-12)
    values = model.fit_reference(ac_data(FREQUENCIES, hy=hy))
    low = model.reference_network(500.0, values["c_ref"], values["c_yp"], values["r_ref"],
                                  source=model.FIXTURE_SOURCE_OHM)
    assert abs(low / refin_with_divider([500.0], 16e-12, 16e-12)[0] - 1) < 1e-3


def filter_files(r_l=1.79e6, c1=17e-12, r2=17e6, c2=39e-12, gain=0.99998, offset=2e-4, r_out=150.0):
    current = np.linspace(0, 0.4e-6, 9)
    load = model.ADC_LOAD_OHM
    vz = (offset + gain * 0.61 + r_out * current) / (1 + r_out / load)
    lpo = vz + r_l * current
    dc = {"scale": current, "rl_v": r_l * current, "lpo_v": lpo,
          "out_v": (offset + gain * lpo) / (1 + r_out / load), "vz0_v": np.full_like(current, 0.61), "vz_v": vz}
    z_iout, z_lpo = model.filter_network(FREQUENCIES, r_l, c1, r2, c2)
    ac = ac_data(FREQUENCIES, zi=z_iout, zf=z_lpo)
    return dc, ac


def test_filter_known_values():
    values = model.filter_parameters(*filter_files())
    assert values["r_l"] == pytest.approx(1.79e6, rel=1e-9)
    assert values["c1"] == pytest.approx(17e-12, rel=1e-3)
    assert values["r2"] == pytest.approx(17e6, rel=1e-3)
    assert values["c2"] == pytest.approx(39e-12, rel=1e-3)
    assert values["g_fol"] == pytest.approx(0.99998, rel=1e-9)
    assert values["v_fol"] == pytest.approx(2e-4, abs=1e-9)
    assert values["vz0"] == pytest.approx(0.61)
    assert values["r_out"] == pytest.approx(150.0, rel=1e-3)


def test_filter_followers_that_differ_fail():
    dc, ac = filter_files()
    dc["vz_v"] = dc["vz_v"] + 1e-3
    with pytest.raises(measure.MeasureError, match="VZ follower"):
        model.filter_parameters(dc, ac)


# multiplier

def mult_tran(k0=-17e-6, a3=-0.6, offset=0.5e-9, y_amplitude=0.19, y_phase=0.04, lag=0.01):
    """Fixtures 0 to 4; the multiplier sees Y through a pole that lags it by lag at the tone."""
    t = np.arange(0, 0.6e-3, 0.25e-6)
    phase = 2 * np.pi * measure.TONE_HZ * t
    y = y_amplitude * np.sin(phase + y_phase)
    inside = y_amplitude * np.cos(lag) * np.sin(phase + y_phase - lag)
    data = {"scale": t, "i0": np.full_like(t, offset) + 1e-9 * np.sin(phase)}
    drives = [(amplitude, 0.0) for amplitude in model.MULT_AMPLITUDES] + [(model.MULT_AMPLITUDES[1], np.pi / 2)]
    for k, (amplitude, lead) in enumerate(drives, start=1):
        x = -amplitude * np.sin(phase + lead)
        data[f"x{k}"] = x
        data[f"y{k}"] = y
        data[f"i{k}"] = offset + k0 * x * (1 - a3 * x ** 2) * inside
    return data


def test_mult_known_constant_cubic_and_offset():
    values = model.mult_parameters(mult_tran())
    assert values["k_mult"] == pytest.approx(-17e-6, rel=1e-3)
    assert values["a3"] == pytest.approx(-0.6, rel=1e-2)
    assert values["i_off"] == pytest.approx(0.5e-9, rel=1e-3)
    assert values["mult_phase_deg"] == pytest.approx(np.degrees(0.01), rel=1e-2)
    assert values["mult_fit_pct"] < 1e-3


def test_mult_positive_constant_fails():
    data = mult_tran(k0=17e-6)
    with pytest.raises(measure.MeasureError, match="negative"):
        model.mult_parameters(data)


def test_mult_without_reference_fails():
    with pytest.raises(measure.MeasureError, match="no product"):
        model.mult_parameters(mult_tran(y_amplitude=0.0))


# figures

def test_agreement_takes_the_worst_tone_either_order():
    transistor = {1: 0.0430, 2: 0.0860, 5: 0.215, 10: 0.430}
    model_a = {1: 0.0434, 2: 0.0860, 5: 0.215, 10: 0.430}
    model_b = {1: 0.0430, 2: 0.0860, 5: 0.215, 10: 0.4343}
    assert model.agreement_pct(model_a, transistor) == pytest.approx(100 * 0.0004 / 0.043)
    assert model.agreement_pct(model_b, transistor) == pytest.approx(100 * 0.0043 / 0.43)


def test_agreement_zero_transistor_reading_fails():
    with pytest.raises(measure.MeasureError):
        model.agreement_pct({1: 0.01}, {1: 0.0})


def test_gain_spread_either_side():
    assert model.gain_spread_pct({-40: 45.0, 27: 43.0, 85: 41.0}) == pytest.approx(100 * 2 / 43)
    assert model.gain_spread_pct({-40: 44.0, 27: 43.0, 85: 38.0}) == pytest.approx(100 * 5 / 43)
    assert model.gain_spread_pct({-40: 48.0, 27: 43.0, 85: 42.0}) == pytest.approx(100 * 5 / 43)
    assert model.gain_spread_pct({-40: 37.0, 27: 43.0, 85: 44.0}) == pytest.approx(100 * 6 / 43)


def test_gain_spread_needs_the_reference_temperature():
    with pytest.raises(measure.MeasureError):
        model.gain_spread_pct({-40: 45.0, 85: 41.0})


# decks

def test_header_temperature_is_replaced():
    header = "* tt\n.lib x mos_tt\n.temp 27\n.param vdd=3.3\n"
    assert ".temp -40\n" in model.spice_header(header, -40)


def test_header_without_temperature_fails():
    with pytest.raises(model.ModelError):
        model.spice_header("* tt\n.param vdd=3.3\n", 85)


def test_model_deck_swaps_the_channel_for_the_model():
    header = "* tt\n.lib kit.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
    card = model.model_card({name: 1.0 for name in model.MODEL_PARAMETERS})
    deck = model.channel_deck(header, "cells.spice", "detector.osdi", card, params={"itone": 2e-6})
    assert "pre_osdi detector.osdi" in deck
    assert "Ndut VDDC 0 EN IPD REF OUT VZ VDDD OFFSET[5]" in deck and deck.count(" detector_model\n") == 1
    assert "Xdut" not in deck and ".lib" not in deck and "detector.spice" not in deck
    assert "itone=2e-06" in deck


def test_transistor_deck_keeps_the_channel():
    header = "* tt\n.lib kit.lib mos_tt\n.temp 27\n.param vdd=3.3\n"
    deck = model.channel_deck(header, "cells.spice", params={"idc": 2e-5}, stop="5m")
    assert "Xdut VDDC 0 EN IPD REF OUT VZ VDDD OFFSET[5]" in deck and " GAIN[0] detector\n" in deck
    assert ".include cells.spice" in deck and "idc=2e-05" in deck and "tran 0.25u 5m 0 0.25u" in deck


def test_unknown_deck_parameter_fails():
    with pytest.raises(model.ModelError):
        model.channel_deck("* tt\n.temp 27\n", "cells.spice", params={"gain": 2.0})


# model phase bench

PHASE_TEMP = 27.0
OFFSET_RUN = (PHASE_TEMP, 0, 0)
INPHASE_RUN = (PHASE_TEMP, 5, 0)
QUADRATURE_RUN = (PHASE_TEMP, 5, 90)


def case_files():
    folder = CASES / "model_phase"
    return {OFFSET_RUN: folder / "off.txt", INPHASE_RUN: folder / "in.txt", QUADRATURE_RUN: folder / "quad_lag.txt"}


def fake_model_runs(monkeypatch, files, calls=None):
    """Model runs that copy a case file into their folder instead of running ngspice."""
    def run_model(folder, header_text, osdi, values, temp, params, stop="10.1m", step="0.25u"):
        run = (temp, round(params["itone"] * 1e6), params["phase"])
        if calls is not None:
            calls.append(run)
        folder.mkdir(parents=True)
        shutil.copy(files[run], folder / "channel.txt")
        return folder

    monkeypatch.setattr(model, "run_model", run_model)


def model_readings(tmp_path, monkeypatch, files):
    fake_model_runs(monkeypatch, files)
    with ThreadPoolExecutor(2) as pool:
        futures = model.run_models(pool, tmp_path, "", None, {PHASE_TEMP: {}}, model.phase_runs(PHASE_TEMP))
        return {run: future.result() for run, future in futures.items()}


def test_model_phase_known_lag(tmp_path, monkeypatch):
    figures = model.model_channel_phase(model_readings(tmp_path, monkeypatch, case_files()), PHASE_TEMP)
    assert figures["phase_signed_deg"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["phase_deg"] == pytest.approx(3.0, abs=1e-6)
    assert figures["gain_mv_ua"] == pytest.approx(40.0, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(1.0, rel=1e-6)


def test_model_phase_lead_has_the_other_sign(tmp_path, monkeypatch):
    files = case_files()
    files[QUADRATURE_RUN] = CASES / "model_phase" / "quad_lead.txt"
    figures = model.model_channel_phase(model_readings(tmp_path, monkeypatch, files), PHASE_TEMP)
    assert figures["phase_signed_deg"] == pytest.approx(3.0, abs=1e-6)
    assert figures["phase_deg"] == pytest.approx(3.0, abs=1e-6)


def test_model_phase_of_a_dead_tone_fails(tmp_path, monkeypatch):
    files = case_files()
    files[INPHASE_RUN] = files[QUADRATURE_RUN] = files[OFFSET_RUN]
    with pytest.raises(measure.MeasureError, match="no channel phase"):
        model.model_channel_phase(model_readings(tmp_path, monkeypatch, files), PHASE_TEMP)


def test_model_phase_without_a_reading_fails():
    with pytest.raises(model.ModelError, match="no model reading"):
        model.model_channel_phase({OFFSET_RUN: 0.001, INPHASE_RUN: 0.201}, PHASE_TEMP)


def test_model_phase_garbled_reading_fails(tmp_path, monkeypatch):
    files = case_files()
    files[INPHASE_RUN] = CASES / "wrdata_garbled.txt"
    with pytest.raises(ValueError, match="not a number"):
        model_readings(tmp_path, monkeypatch, files)


def test_shared_model_runs_run_once(tmp_path, monkeypatch):
    calls = []
    fake_model_runs(monkeypatch, case_files(), calls)
    runs = [INPHASE_RUN, OFFSET_RUN] + model.phase_runs(PHASE_TEMP)
    with ThreadPoolExecutor(2) as pool:
        futures = model.run_models(pool, tmp_path, "", None, {PHASE_TEMP: {}}, runs)
        readings = {run: future.result() for run, future in futures.items()}
    assert sorted(calls) == sorted(case_files())
    assert readings[INPHASE_RUN] == pytest.approx(0.201)


def command_environment(tmp_path, monkeypatch):
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    monkeypatch.setattr(model, "compile_model", lambda folder: Path(folder) / "detector.osdi")


def phase_command(tmp_path, monkeypatch, files):
    command_environment(tmp_path, monkeypatch)
    values = {name: 1.0 for name, _, _ in model.PRINTED}
    monkeypatch.setattr(model, "block_parameters", lambda *args: values)
    fake_model_runs(monkeypatch, files)
    return model.main(["phase"])


def test_phase_command_prints_phase_and_parameters(tmp_path, monkeypatch, capsys):
    assert phase_command(tmp_path, monkeypatch, case_files()) == 0
    out = capsys.readouterr().out
    assert "phase_deg = 3\n" in out and "gain_mv_ua = 40\n" in out and "param_c_ref_pf = 1e+12\n" in out


def test_phase_command_fails_on_a_garbled_run(tmp_path, monkeypatch, capsys):
    files = case_files()
    files[QUADRATURE_RUN] = CASES / "wrdata_garbled.txt"
    assert phase_command(tmp_path, monkeypatch, files) == 1
    assert "phase_deg" not in capsys.readouterr().out


def test_phase_command_fails_when_a_block_bench_fails(tmp_path, monkeypatch, capsys):
    def failed(folder, text):
        raise model.ModelError(f"{folder}: ngspice failed (1)")

    command_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(model, "run_deck", failed)
    assert model.main(["phase"]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_model_command_rejects_other_arguments(capsys):
    assert model.main(["gain"]) == 2
    assert model.main(["phase", "tt"]) == 2
    assert "usage" in capsys.readouterr().err
