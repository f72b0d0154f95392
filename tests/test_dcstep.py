import numpy as np
import pytest

from lunartone import post
from lunartone.measure import MeasureError

STEP = post.STEP_TIME
STOP = post.STEP_STOP
VDD = 3.3


def node_tones(t, amplitude=1.0):
    tone = amplitude * np.cos(2 * np.pi * 20e3 * t)
    return {"tiao": 1.0 + 0.08 * tone, "vcm": 1.0 + 5e-3 * tone, "vcmf": 1.0 + 0.5e-3 * tone,
            "gate": 0.6 + 0.1e-3 * tone}


def write_run(path, level, stop=STOP, ipd=None, tone=1.0):
    """A dcstep file whose reading follows level(t), with tone at 20 and 40 kHz on top."""
    t = np.linspace(0, stop, int(round(stop / 1e-6)) + 1)
    mean = level(t)
    vo = mean + 0.3 * mean * np.cos(2 * np.pi * 40e3 * t) + 1e-3 * np.sin(2 * np.pi * 20e3 * t)
    columns = {"vo": vo, "supply": np.full(len(t), VDD),
               "ipd_v": np.full(len(t), 1.007) if ipd is None else ipd(t), **node_tones(t, tone)}
    names = ["time", *columns]
    rows = np.column_stack([t, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def stepped(before, after):
    return lambda t: np.where(t < STEP, before, after)


@pytest.mark.parametrize("after", [0.2475, 0.2525])
def test_change_against_the_settled_reading(tmp_path, after):
    write_run(tmp_path / "dcstep.txt", stepped(0.25, after))
    figures = post.dcstep(tmp_path)
    assert figures["change_pct"] == pytest.approx(1.0, rel=1e-4)
    assert figures["reading_mv"] == pytest.approx(250, rel=1e-5)
    assert figures["drift_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["recovery_ms"] == 0


def test_slow_drift_before_the_step_passes(tmp_path):
    # 0.05% a millisecond, so 0.1% over the 2 ms before the step
    write_run(tmp_path / "dcstep.txt", lambda t: np.where(t < STEP, 0.25 * (1 + 0.5 * (t - STEP)), 0.25))
    assert post.dcstep(tmp_path)["drift_pct"] == pytest.approx(0.1, rel=1e-3)


def test_unsettled_reading_before_the_step_fails(tmp_path):
    # 0.15% a millisecond, so 0.3% over the 2 ms before the step
    write_run(tmp_path / "dcstep.txt", lambda t: np.where(t < STEP, 0.25 * (1 + 1.5 * (t - STEP)), 0.25))
    with pytest.raises(MeasureError, match="drifts 0.3% in the 2 ms before the step"):
        post.dcstep(tmp_path)


def test_exponential_settling_from_enable(tmp_path):
    # settling with 1.4 ms after EN, 40% low at 2 ms
    tau, period = 1.4e-3, 50e-6

    def settling(t):
        return 0.25 * (1 - 0.4 * np.exp(-(np.minimum(t, STEP) - 2e-3) / tau))

    def period_mean(stop):
        lag = tau / period * (np.exp(period / tau) - 1)
        return 1 - 0.4 * np.exp(-(stop - 2e-3) / tau) * lag

    write_run(tmp_path / "dcstep.txt", settling)
    expected = 100 * (period_mean(STEP) - period_mean(STEP - 2e-3)) / period_mean(STEP)
    assert post.dcstep(tmp_path)["drift_pct"] == pytest.approx(expected, rel=1e-3)


def test_ipd_above_vdd_after_the_step(tmp_path):
    # IPD on the photodiode junction with EN low is the start bench's; here only the step counts
    def ipd(t):
        return np.select([t < 1e-3, (t >= STEP) & (t < STEP + 0.5e-3)], [3.9, 3.45], 1.007)

    write_run(tmp_path / "dcstep.txt", stepped(0.25, 0.25), ipd=ipd)
    figures = post.dcstep(tmp_path)
    assert figures["ipd_over_vdd_v"] == pytest.approx(0.15)
    assert figures["ipd_peak_v"] == pytest.approx(3.45)


def test_clamped_ipd_is_negative(tmp_path):
    write_run(tmp_path / "dcstep.txt", stepped(0.25, 0.25), ipd=lambda t: np.where(t >= STEP, 2.4, 1.007))
    assert post.dcstep(tmp_path)["ipd_over_vdd_v"] == pytest.approx(-0.9)


def test_tone_windows_before_and_after_the_step(tmp_path):
    write_run(tmp_path / "dcstep.txt", stepped(0.25, 0.25))
    figures = post.dcstep(tmp_path)
    assert figures["tiao_low_mv"] == pytest.approx(80, rel=5e-3)
    assert figures["vcmf_low_mv"] == pytest.approx(0.5, rel=5e-3)
    assert figures["vcmf_high_mv"] == pytest.approx(0.5, rel=5e-3)


def test_recovery_after_the_step(tmp_path):
    # reading at 0 for 2 ms, then back from half its value with 1 ms;
    # the one-period mean lags by tau / period * (exp(period / tau) - 1)
    def railed(t):
        recovering = np.exp(-np.clip(t - STEP - 2e-3, 0, None) / 1e-3)
        return np.select([t < STEP, t < STEP + 2e-3], [0.25, 0.0], 0.25 * (1 - 0.5 * recovering))

    write_run(tmp_path / "dcstep.txt", railed)
    lag = 1e-3 / 50e-6 * (np.exp(50e-6 / 1e-3) - 1)
    assert post.dcstep(tmp_path)["recovery_ms"] == pytest.approx(2 + np.log(0.5 * lag / 0.02), abs=0.01)


def test_slow_recovery_fails(tmp_path):
    def slow(t):
        return np.where(t < STEP, 0.25, 0.25 * (1 - 0.5 * np.exp(-np.clip(t - STEP, 0, None) / 5e-3)))

    write_run(tmp_path / "dcstep.txt", slow)
    with pytest.raises(MeasureError, match="needed to take the last value as final"):
        post.dcstep(tmp_path)


def test_negative_reading_fails(tmp_path):
    write_run(tmp_path / "dcstep.txt", stepped(-0.25, -0.25))
    with pytest.raises(MeasureError, match="no positive reading"):
        post.dcstep(tmp_path)


def test_no_tone_at_tiao_fails(tmp_path):
    write_run(tmp_path / "dcstep.txt", stepped(0.25, 0.25), tone=0.0)
    with pytest.raises(MeasureError, match="no tone at TIAO"):
        post.dcstep(tmp_path)


def test_run_ending_at_the_old_stop_fails(tmp_path):
    write_run(tmp_path / "dcstep.txt", stepped(0.25, 0.25), stop=20e-3)
    with pytest.raises(MeasureError, match="outside data"):
        post.dcstep(tmp_path)


def test_missing_supply_column_fails(tmp_path):
    t = np.linspace(0, STOP, 25)
    (tmp_path / "dcstep.txt").write_text("time vo\n" + "\n".join(f"{x:.6e} 0.25" for x in t) + "\n")
    with pytest.raises(ValueError, match="supply"):
        post.dcstep(tmp_path)
