import shutil
from pathlib import Path

import pytest

from lunartone import post
from lunartone.measure import MeasureError
from test_post import use_case, write_loop


# operating points of tia_loop, restore_loop and follower_loop

def test_settled_channel_passes(tmp_path):
    use_case(tmp_path, "op_channel_settled.txt")
    figures = post.channel_operating_point(tmp_path)
    assert figures["tiao_dc_v"] == pytest.approx(1.00609, abs=1e-5)
    assert figures["tiao_vcm_mv"] == pytest.approx(-0.858, abs=1e-3)
    assert figures["sink_gate_v"] == pytest.approx(1.33745, abs=1e-5)
    assert figures["op_drift_uv"] == pytest.approx(0.0531, abs=1e-4)


def test_settled_followers_pass(tmp_path):
    use_case(tmp_path, "op_follower_settled.txt")
    figures = post.follower_operating_point(tmp_path)
    assert figures["out_dc_error_mv"] == pytest.approx(0.2027, abs=1e-4)
    assert figures["vz_dc_error_mv"] == pytest.approx(0.2052, abs=1e-4)


@pytest.mark.parametrize("check, case, message", [
    (post.channel_operating_point, "op_channel_tiao_high.txt", r"TIAO against VCM is \+923\.1 mV off"),
    (post.channel_operating_point, "op_channel_integrator_railed.txt", r"integrator output at 3\.210 V is within"),
    (post.channel_operating_point, "op_channel_gate_railed.txt", r"sink gate at 0\.080 V is within"),
    (post.channel_operating_point, "op_channel_not_kept.txt", r"VDD at 1 V, so an operating point was not read"),
    (post.channel_operating_point, "op_channel_unsettled.txt", r"TIAO moves 6 mV after the operating point"),
    (post.follower_operating_point, "op_follower_out_low.txt", r"OUT against its input is -20\.0 mV off"),
    (post.follower_operating_point, "op_follower_vz_high.txt", r"VZ against its input is \+15\.0 mV off"),
    (post.follower_operating_point, "op_follower_gate_railed.txt", r"VZ follower gate XP at 3\.240 V is within"),
    (post.follower_operating_point, "op_follower_unsettled.txt", r"OUT moves 2\.5 mV after the operating point"),
])
def test_wrong_operating_point_fails(tmp_path, check, case, message):
    use_case(tmp_path, case)
    with pytest.raises(MeasureError, match=message) as failure:
        check(tmp_path)
    assert ";" not in str(failure.value)


# the posts as signoff runs them

@pytest.mark.parametrize("bench, settled, wrong", [
    ("tia_loop", "op_channel_settled.txt", "op_channel_tiao_high.txt"),
    ("restore_loop", "op_restore_steady.txt", "op_restore_steady_unsettled.txt"),
    ("follower_loop", "op_follower_settled.txt", "op_follower_gate_railed.txt"),
])
def test_post_exits_non_zero_on_a_wrong_operating_point(tmp_path, monkeypatch, capsys, bench, settled, wrong):
    for stem in ("lg", "lgint", "lgz", "lgacq", "lgacqint"):
        write_loop(tmp_path, stem, 1e5, 1e-6)
    # restore_loop's acquisition state, settled
    shutil.copy(Path(__file__).parent / "cases" / "op_restore_acquiring.txt", tmp_path / "op_tail_acq.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    use_case(tmp_path, settled)
    assert post.main([bench]) == 0
    assert "op_drift_uv = " in capsys.readouterr().out

    use_case(tmp_path, wrong)
    assert post.main([bench]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"{bench}: wrong operating point: ")
