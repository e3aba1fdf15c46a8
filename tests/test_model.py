import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import figures  # noqa: E402
from model import compare, params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
ELECTRON = 1.602176634e-19


def logs(**changes):
    names = ("noise_run", "noise_post", "share_run", "spread_run")
    texts = {name: (CASES / f"{name}.log").read_text() for name in names}
    for name, (old, new) in changes.items():
        assert old in texts[name]
        texts[name] = texts[name].replace(old, new)
    return [figures.read(texts[name]) for name in names]


def test_known_block_runs_give_the_known_parameters():
    result = params.extract(*logs())
    assert result["C_PD"] == pytest.approx(200e-15)
    assert result["FOLLOW"] == pytest.approx(0.0625)
    assert result["Z_LOOP"] == pytest.approx(8000)
    assert result["TAU_LOOP"] == pytest.approx(4e-9)
    assert result["Z_CLAMP"] == pytest.approx(400)
    assert result["TAU_CLAMP"] == pytest.approx(0.1e-9)
    assert result["A_COL"] == pytest.approx(-7.4666666667)
    assert result["TAU_COL"] == pytest.approx(40e-9)
    assert result["K_SH"] == pytest.approx(0.42)
    assert result["A_SF"] == pytest.approx(0.88)
    assert result["TAU_OUT"] == pytest.approx(3e-9, rel=1e-6)
    assert result["TAU_DROOP"] == pytest.approx(-2e-6 / math.log(1 - 0.001))
    assert result["PEDESTAL"] == pytest.approx(-0.5e-3)
    # kicks of +-0.2 mV and offsets of +-1 mV over eight copies, through 0.88 * 0.42 * 7.47 to the output
    spread = math.sqrt(8 / 7)
    assert result["PEDESTAL_SIGMA"] == pytest.approx(math.hypot(0.88 * 0.42 * 7.4666666667 * 0.2e-3, 1e-3) * spread)
    assert result["NOISE_E"] == pytest.approx(190)


def test_a_column_gain_off_by_two_is_refused():
    with pytest.raises(figures.MissingFigure, match="col_mv_per_fc"):
        params.extract(*logs(noise_run=("a_col = 7.4666666667e+00\na_col_real = -7.4666666667e+00",
                                        "a_col = 1.4933333333e+01\na_col_real = -1.4933333333e+01")))


def test_the_sign_of_the_column_follows_its_real_part():
    result = params.extract(*logs(noise_run=("a_col_real = -7.4666666667e+00", "a_col_real = 7.4666666667e+00")))
    assert result["A_COL"] == pytest.approx(7.4666666667)


def test_a_loop_impedance_twice_as_large_doubles_the_parameter():
    result = params.extract(*logs(noise_run=("z_loop_ohm = 8.0000000000e+03", "z_loop_ohm = 1.6000000000e+04")))
    assert result["Z_LOOP"] == pytest.approx(16000)


def test_a_spread_of_too_few_copies_fails():
    with pytest.raises(figures.MissingFigure, match="7 copies"):
        params.extract(*logs(spread_run=("pda_pre_8", "pda_pre_lost")))


def test_a_follower_spread_twice_as_wide_doubles_its_term():
    wide = logs()
    for copy in range(1, 9):
        wide[3][f"outp_sf_{copy}"] = 0.48 + 2 * (wide[3][f"outp_sf_{copy}"] - 0.48)
        wide[3][f"outn_sf_{copy}"] = 0.48 + 2 * (wide[3][f"outn_sf_{copy}"] - 0.48)
    kick = 0.88 * 0.42 * 7.4666666667 * 0.2e-3
    assert params.extract(*wide)["PEDESTAL_SIGMA"] == pytest.approx(math.hypot(kick, 2e-3) * math.sqrt(8 / 7))


def test_a_missing_figure_fails():
    with pytest.raises(figures.MissingFigure, match="tau_col_ns"):
        params.extract(*logs(noise_run=("tau_col_ns", "tau_column")))


def test_a_garbled_figure_fails_from_the_command_line(tmp_path):
    share = tmp_path / "share.log"
    share.write_text((CASES / "share_run.log").read_text().replace("a_sf = 0.88", "a_sf = 0.8.8"))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "params.py"), "--noise", str(CASES / "noise_run.log"),
                           "--noise-post", str(CASES / "noise_post.log"), "--share", str(share),
                           "--spread", str(CASES / "spread_run.log"), "--label", "test",
                           "--output", str(tmp_path / "out.svh")], capture_output=True, text=True)
    assert done.returncode != 0 and "a_sf" in done.stderr
    assert not (tmp_path / "out.svh").exists()


def test_the_include_lists_every_parameter_once():
    text = params.svh(params.extract(*logs()), "test")
    assert text.startswith("// written by model/params.py")
    assert text.count("\n  .") == 15 and ".NOISE_E(1.900000000e+02)" in text
    assert text.rstrip().endswith(")")


def frames(name, **changes):
    text = (CASES / name).read_text()
    for old, new in changes.values():
        assert old in text
        text = text.replace(old, new)
    return figures.differential(figures.read(text))


def test_known_frames_give_the_known_gain_error():
    result = compare.compare(frames("model_frames.log"), frames("transistor_frame.log"))
    electrons = 8e-15 / ELECTRON
    assert result["model_uv_per_e"] == pytest.approx(1e6 * 0.099864 / electrons)
    assert result["transistor_uv_per_e"] == pytest.approx(1e6 * 0.101 / electrons)
    assert result["gain_err_pct"] == pytest.approx(100 * (1 - 0.099864 / 0.101))
    assert result["gain_err_pct"] == pytest.approx(1.1248, abs=1e-3)


def test_the_error_is_a_magnitude_for_a_model_high_or_low():
    high = compare.compare(frames("model_frames.log", f1=("out_f1 = 9.886400000e-02", "out_f1 = 1.030100000e-01")),
                           frames("transistor_frame.log"))
    low = compare.compare(frames("model_frames.log", f1=("out_f1 = 9.886400000e-02", "out_f1 = 9.899000000e-02")),
                          frames("transistor_frame.log"))
    assert high["gain_err_pct"] == pytest.approx(100 * (0.10401 / 0.101 - 1))
    assert low["gain_err_pct"] == pytest.approx(100 * (1 - 0.09999 / 0.101))
    assert high["gain_err_pct"] > 0 and low["gain_err_pct"] > 0


def test_a_packet_twice_as_large_is_caught():
    result = compare.compare(frames("model_frames.log"), frames("transistor_frame.log", q=("q_pkt_c = 8.000000e-15", "q_pkt_c = 1.600000e-14")))
    assert result["gain_err_pct"] == pytest.approx(100 * (2 * 0.099864 / 0.101 - 1))


def test_decay_ratio_is_the_decay_gain_over_the_packet_gain():
    values = frames("transistor_frame.log")
    electrons = 46e-6 * 10e-9 * (math.exp(-(2.0077e-6 - 1.96855e-6) / 10e-9) - math.exp(-(2.3877e-6 - 1.96855e-6) / 10e-9)) / ELECTRON
    expected = (0.141 / electrons) / (0.101 / (8e-15 / ELECTRON))
    assert compare.decay_ratio(values, 2, "i_fl_a", "tau_fl_s") == pytest.approx(expected, rel=1e-9)


def test_missing_frame_fails():
    with pytest.raises(figures.MissingFigure, match="out_f1"):
        compare.compare(frames("model_frames.log", drop=("out_f1 =", "out_f1_lost =")), frames("transistor_frame.log"))


def test_absent_log_fails_from_the_command_line():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "compare.py"), str(CASES / "model_frames.log"),
                           str(CASES / "no_such.log")], capture_output=True, text=True)
    assert done.returncode != 0 and "cannot read" in done.stderr


from model import records  # noqa: E402

RECORDS = CASES / "records"


def record_texts(**changes):
    texts = {name: (RECORDS / f"{name}.log").read_text() for name in ("linearity", "lifetime", "noise")}
    for name, (old, new) in changes.items():
        assert old in texts[name]
        texts[name] = texts[name].replace(old, new)
    return [texts[name] for name in ("linearity", "lifetime", "noise")]


def test_known_records_give_their_verdicts():
    result = records.evaluate(*record_texts(), records.read_params(RECORDS / "params.svh"))
    assert result["inl_pct"] == pytest.approx(0.2) and result["inl_met"]
    assert result["noise_e"] == pytest.approx(200.502, abs=1e-3) and result["noise_met"]
    assert result["noise_tolerance"] == pytest.approx(3 / math.sqrt(398))
    assert result["lifetimes"] == [(3.0, 197.0, 672.3813, 3.46147), (10.0, 176.0, 24.7012, 1.22491)]


def test_noise_at_half_the_estimate_is_missed():
    params_half = records.read_params(RECORDS / "params.svh") | {"NOISE_E": 2 * 200.5}
    result = records.evaluate(*record_texts(), params_half)
    assert not result["noise_met"]


def test_inl_over_the_row_is_missed():
    result = records.evaluate(*record_texts(linearity=("inl_pct = 0.200000", "inl_pct = 0.600000")),
                              records.read_params(RECORDS / "params.svh"))
    assert not result["inl_met"]


def test_a_lost_frame_fails():
    with pytest.raises(figures.MissingFigure, match="lists 199 frames"):
        records.evaluate(*record_texts(noise=("frame 3 held_mv", "frame_lost 3 held_mv")),
                         records.read_params(RECORDS / "params.svh"))


def test_a_garbled_lifetime_fails():
    with pytest.raises(figures.MissingFigure, match="garbled"):
        records.evaluate(*record_texts(lifetime=("ratio 1.22491", "ratio 1.2.2491")),
                         records.read_params(RECORDS / "params.svh"))
