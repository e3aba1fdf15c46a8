import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import decay, figures, overrange  # noqa: E402

CASES = ROOT / "tests" / "cases" / "decay"
ELECTRON = 1.602176634e-19


def run(log):
    return decay.track(figures.read((CASES / log).read_text()))


def test_exact_decay_tracks_with_no_error():
    result = run("exact.log")
    assert result["track_err_pct"] < 1e-6
    assert result["decay_gain_uv_per_e"] == pytest.approx(-2.0, rel=1e-6)
    assert result["gain_ratio_to_packet"] == pytest.approx(1.0, rel=1e-6)


def test_offset_on_one_gate_gives_the_worked_residual():
    # charges of gates 8, 10, 12 stand as 1 : e^-1 : e^-2; the 0.75 mV lands on the middle one
    clean = run("exact.log")
    q = [clean[f"gate{d}_electrons"] for d in (8, 10, 12)]
    y = [clean[f"gate{d}_signal_mv"] * 1e-3 for d in (8, 10, 12)]
    y[1] += 0.75e-3
    gain = sum(a * b for a, b in zip(q, y)) / sum(a * a for a in q)
    worst = max(abs(b - gain * a) for a, b in zip(q, y))
    result = run("offset.log")
    assert result["track_err_pct"] == pytest.approx(100 * worst / 0.150, rel=1e-6)
    assert 0.3 < result["track_err_pct"] < 0.5


def test_gated_charge_is_the_integral_of_the_decay():
    charge = decay.gated_charge(45e-6, 10e-9, 0.0, 40e-9, 280e-9)
    assert charge == pytest.approx(45e-6 * 10e-9 * (math.exp(-4) - math.exp(-28)), rel=1e-9)
    assert decay.gated_charge(45e-6, 10e-9, 0.0, 50e-9, 290e-9) == pytest.approx(charge * math.exp(-1), rel=1e-9)


def test_release_before_the_shot_is_refused():
    with pytest.raises(figures.MissingFigure):
        decay.gated_charge(45e-6, 10e-9, 100e-9, 50e-9, 300e-9)


def test_release_of_another_frame_is_refused():
    # a frame that never started: its release measure finds the next frame's, 750 ns on
    with pytest.raises(figures.MissingFigure):
        decay.gated_charge(46e-6, 10e-9, 3.4086e-6, 4.1678e-6, 4.5478e-6)


def test_sign_of_the_gain_follows_the_outputs():
    values = figures.read((CASES / "exact.log").read_text())
    flipped = {name: (2 * values["out_f1"] - value if name.startswith("out_f") and name != "out_f1" else value) for name, value in values.items()}
    assert decay.track(flipped)["decay_gain_uv_per_e"] == pytest.approx(2.0, rel=1e-6)


def test_missing_measure_fails_with_a_message():
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "decay.py"), str(CASES / "missing.log")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "tsmp_f3" in done.stderr


def test_failed_measure_counts_as_missing():
    text = (CASES / "exact.log").read_text().replace("out_f1 = ", "out_f1_unused = ") + "out_f1 = failed\n"
    with pytest.raises(figures.MissingFigure):
        decay.track(figures.read(text))


def test_absent_log_fails():
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "decay.py"), str(CASES / "no_such.log")], capture_output=True, text=True)
    assert done.returncode != 0 and "cannot read" in done.stderr


from measure import linearity  # noqa: E402

LINEARITY = ROOT / "tests" / "cases" / "linearity"


def read_linearity(log):
    return figures.differential(figures.read((LINEARITY / log).read_text()))


def test_straight_line_has_no_nonlinearity():
    result = linearity.nonlinearity(read_linearity("straight.log"))
    assert result["inl_pct"] < 1e-6
    assert result["gain_mv_per_fc"] == pytest.approx(-11.0, rel=1e-6)


def test_one_bowed_point_gives_the_worked_residual():
    # a bump b at x = 0 on ten points (x in units of q_fs: 1, then -1 to 1 in quarters): the fit takes
    # b/n + b mean(x)^2/Sxx of it, so the residual there is b (1 - 1/10 - 0.1^2/4.65)
    result = linearity.nonlinearity(read_linearity("bowed.log"))
    assert result["inl_pct"] == pytest.approx(100 * (1 - 0.1 - 0.01 / 4.65) * 0.3e-3 / 0.150, rel=1e-6)


def test_headroom_uses_the_least_voltage_and_the_weak_inversion_saturation():
    result = linearity.nonlinearity(read_linearity("straight.log"), temp_c=27.0)
    assert result["tail_vds_min_mv"] == pytest.approx(150.0)
    assert result["tail_margin_mv"] == pytest.approx(150.0 - 4e3 * 8.617333262e-5 * 300.15, rel=1e-6)
    assert result["m1_vds_min_mv"] == pytest.approx(200.0)
    assert result["col_max_v"] == pytest.approx(0.760)
    assert result["col_min_v"] == pytest.approx(0.340)


def test_linearity_fails_on_a_missing_half():
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "linearity.py"), str(LINEARITY / "missing.log")], capture_output=True, text=True)
    assert done.returncode != 0 and "out_f6" in done.stderr


from measure import settle  # noqa: E402

SETTLE = ROOT / "tests" / "cases" / "settle"


def test_exponential_settles_at_its_worked_times():
    result = settle.settling(settle.read_table(str(SETTLE / "exponential.txt")), 1.2)
    assert result["t01_ns"] == pytest.approx(3 * math.log(1000), abs=0.15)
    assert result["t001_ns"] == pytest.approx(3 * math.log(10000), abs=0.15)
    assert result["step_mv"] == pytest.approx(150.0, rel=1e-6)


@pytest.mark.parametrize("scale, fails", [(0.985, False), (-1.0, False), (0.97, True), (1.03, True), (0.5, True)])
def test_step_must_be_150_mv_within_two_percent(scale, fails):
    rows = [(t, sh, scale * v) for t, sh, v in settle.read_table(str(SETTLE / "exponential.txt"))]
    if fails:
        with pytest.raises(figures.MissingFigure, match="2%"):
            settle.settling(rows, 1.2)
    else:
        assert settle.settling(rows, 1.2)["step_mv"] == pytest.approx(150.0 * scale, rel=1e-6)


def test_settling_needs_the_sh_edge():
    rows = settle.read_table(str(SETTLE / "exponential.txt"))
    with pytest.raises(figures.MissingFigure):
        settle.settling(rows, 3.0)


def test_a_short_row_fails():
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "settle.py"), str(SETTLE / "short_row.txt"), "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode != 0 and "short_row.txt:51" in done.stderr


def test_unknown_supply_fails():
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "settle.py"), str(SETTLE / "exponential.txt")], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "supply" in done.stderr


def test_tail_headroom_takes_the_lower_tail_against_four_kt_over_q():
    # at -40 C, 4 kT/q is 80.37 mV; the lower tail, 120 mV, sets the margin
    result = decay.headroom({"sa_min_f0": 0.150, "sb_min_f0": 0.120}, -40.0)
    assert result["tail_vds_min_mv"] == pytest.approx(120.0)
    assert result["tail_margin_mv"] == pytest.approx(120.0 - 4e3 * 8.617333262e-5 * 233.15, rel=1e-9)


def test_tail_headroom_without_a_tail_fails():
    with pytest.raises(figures.MissingFigure, match="sb_min_f0"):
        decay.headroom({"sa_min_f0": 0.150}, 27.0)


def overrange_values(gain=-2e-6 / ELECTRON, overload=0.30, after=0.15):
    # an exact 8 ns decay on a dark level of 0.1 mV, released 40, 50 and 60 ns after the shot
    values = {"i_short_a": 132e-6, "tau_short_s": 8e-9, "out_f0": 1e-4}
    for frame, t_rel in zip((1, 2, 3), (40e-9, 50e-9, 60e-9)):
        charge = decay.gated_charge(132e-6, 8e-9, 0.0, t_rel, t_rel + 380e-9)
        values.update({f"t0_f{frame}": 0.0, f"trel_f{frame}": t_rel, f"tsmp_f{frame}": t_rel + 380e-9,
                       f"out_f{frame}": 1e-4 + gain * charge})
    values.update({"out_f4": 1e-4 + 0.15, "out_f5": 1e-4 + overload, "out_f6": 1e-4 + after})
    return values


def test_overrange_exact_decay_and_clipped_overload():
    result = overrange.overrange(overrange_values())
    assert result["short_track_err_pct"] < 1e-6
    assert result["overload_ratio"] == pytest.approx(2.0)
    assert result["after_overload_pct"] == pytest.approx(0.0, abs=1e-9)


def test_overrange_folded_overload_and_lost_frame_after_it():
    # an overload that reads 31 mV, and a full-scale frame after it 3 mV low
    result = overrange.overrange(overrange_values(overload=0.031, after=0.147))
    assert result["overload_ratio"] == pytest.approx(0.031 / 0.15)
    assert result["after_overload_pct"] == pytest.approx(-2.0)


def test_overrange_without_a_full_scale_frame_fails():
    with pytest.raises(figures.MissingFigure, match="not a full-scale frame"):
        overrange.overrange(overrange_values() | {"out_f4": 1e-4 + 0.01})
