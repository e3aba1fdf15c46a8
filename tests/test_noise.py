import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import figures, noise  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
SCRIPT = ROOT / "measure" / "noise.py"


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def printed(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines())}


def evaluate(folder):
    values = figures.read((folder / "run.log").read_text())
    tables = {state: noise.read_table(folder / f"noise_{state}.txt") for state in noise.STATES}
    return noise.readout(values, tables)


def edited_copy(tmp_path, name, old, new):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "known", folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


# known case: 5 uV per electron on the sampling caps (31.2 mV/fC), k_sh 0.4, A_sf 0.8, so 1.6 uV per
# electron out
def test_known_case_gives_each_term():
    done = run_script(CASES / "known")
    assert done.returncode == 0, done.stderr
    result = printed(done.stdout)
    assert result["gain_uv_per_e"] == pytest.approx(1.6, rel=1e-5)
    # reset 200 uV / 5, signal 300 and 100 uV / 5, clear 500 uV x 0.8 x (1 - 0.8) / 1.6 uV,
    # hold 48, 16 and two 8 uV at the output / 1.6 uV
    assert result["noise_pixel_e"] == pytest.approx(40, rel=1e-5)
    assert result["noise_ota_e"] == pytest.approx(60, rel=1e-5)
    assert result["noise_hold_e"] == pytest.approx(20, rel=1e-5)
    assert result["noise_share_e"] == pytest.approx((50**2 + 10**2) ** 0.5, rel=1e-5)
    assert result["noise_follower_e"] == pytest.approx(30, rel=1e-5)
    assert result["noise_other_e"] == pytest.approx(50**0.5, rel=1e-5)
    assert result["readout_e"] == pytest.approx(9150**0.5, rel=1e-5)
    assert result["sample_reset_e"] == pytest.approx(40, rel=1e-5)
    assert result["sample_signal_e"] == pytest.approx(4000**0.5, rel=1e-5)
    assert result["clear_e"] == pytest.approx(50, rel=1e-5)


def test_clear_term_falls_as_the_share_gain_rises(tmp_path):
    # k_sh 0.45: 500 uV x 0.8 x (1 - 0.9) at the output over 1.8 uV per electron
    folder = edited_copy(tmp_path, "run.log", "k_sh = 4.0000000000e-01", "k_sh = 4.5000000000e-01")
    result = evaluate(folder)
    assert result["clear_e"] == pytest.approx(40 / 1.8, rel=1e-5)
    assert result["noise_pixel_e"] == pytest.approx(40, rel=1e-5)


@pytest.mark.parametrize("gain, factor", [("1.5603772686e+01", 2), ("6.2415090745e+01", 0.5)], ids=["halved", "doubled"])
def test_charge_gain_off_by_two_moves_the_noise_by_two(tmp_path, gain, factor):
    folder = edited_copy(tmp_path, "run.log", "col_mv_per_fc = 3.1207545372e+01", f"col_mv_per_fc = {gain}")
    result = evaluate(folder)
    assert result["readout_e"] == pytest.approx(factor * 9150**0.5, rel=1e-5)
    assert result["gain_uv_per_e"] == pytest.approx(1.6 / factor, rel=1e-5)


def test_volt_gain_and_node_capacitance_do_not_refer_the_noise(tmp_path):
    folder = edited_copy(tmp_path, "run.log", "a_col = 5.0000000000e+00", "a_col = 2.5000000000e+00")
    assert evaluate(folder)["readout_e"] == pytest.approx(9150**0.5, rel=1e-5)


def test_device_totals_are_not_counted_again():
    total, sources = noise.read_table(CASES / "known" / "noise_reset.txt")
    assert total == pytest.approx(2e-4)
    assert [name for name, _ in sources if not name.endswith(("_flicker", "_idid", "_igig"))] == []


def test_blocks_map_to_terms():
    assert noise.term_of("n.xch.xpix.xm1a.nsg13_lv_nmos_idid") == "pixel"
    assert noise.term_of("n.xch.xbias.xmn0.nsg13_lv_nmos_idid") == "ota"
    assert noise.term_of("n.xch.xssb.xmsw.nsg13_lv_nmos_idid") == "hold"
    assert noise.term_of("n.xch.xcds.xmshs.nsg13_lv_pmos_idid") == "share"
    assert noise.term_of("n.xch.xsf.xmsp.nsg13_lv_nmos_idid") == "follower"
    assert noise.term_of("rdd_thermal") == "other"


def test_missing_table_fails():
    done = run_script(CASES / "missing_hold")
    assert done.returncode != 0
    assert "noise_hold.txt" in done.stderr


def test_missing_gain_fails(tmp_path):
    folder = edited_copy(tmp_path, "run.log", "k_sh = ", "k_sh_unused = ")
    done = run_script(folder)
    assert done.returncode != 0
    assert "k_sh" in done.stderr


@pytest.mark.parametrize("table, old, new, message", [
    ("noise_hold.txt", "xsf.xmfp.nsg13_lv_nmos_idid = 4.8", "xsf.xmfp.nsg13_lv_nmos_idid = 2.4", "add up"),
    ("noise_clear.txt", "onoise_total = ", "onoise_sum = ", "no integrated noise"),
    ("run.log", "col_cm_integrate_mv = -3.0", "col_cm_integrate_mv = -300.0", "col_cm_integrate_mv"),
    ("run.log", "k_sh = 4.0000000000e-01", "k_sh = 5.0000000000e-01", "k_sh"),
    ("run.log", "boost_integrate = 9.0000000000e-01", "boost_integrate = 1.0000000000e-02", "not boosted"),
    ("run.log", "col_mv_per_fc = 3.1207545372e+01", "col_mv_per_fc = 3.1207545372e+02", "frozen state"),
], ids=["sources_miss_the_total", "table_without_a_total", "columns_off_their_common_mode", "share_gain_of_one_half",
        "sampler_gates_not_boosted", "column_gain_far_off"])
def test_inconsistent_input_fails(tmp_path, table, old, new, message):
    folder = edited_copy(tmp_path, table, old, new)
    with pytest.raises(figures.MissingFigure, match=message):
        evaluate(folder)


def test_source_that_is_not_a_number_fails(tmp_path):
    folder = edited_copy(tmp_path, "noise_integrate.txt", "xsst.xmsw.nsg13_lv_nmos_idid = 1.0000000000e-04", "xsst.xmsw.nsg13_lv_nmos_idid = nan")
    with pytest.raises(figures.MissingFigure, match="xsst"):
        evaluate(folder)


# run.logs of the noise deck at tt, 1.2 V, 27 C, written by tests/cases/noise/generate_drive_cases.sh:
# the project as it stands, and a copy with drive_held.patch, which holds PDCM still in the AC runs
def real_run(case):
    return figures.read((CASES / case / "run.log").read_text())


def test_working_drive_passes_the_operating_point_checks():
    noise.check_operating_point(real_run("drive_working"))


def test_drive_held_still_fails():
    values = real_run("drive_held")
    with pytest.raises(figures.MissingFigure, match="not held"):
        noise.check_operating_point(values)


def test_drive_held_leaves_the_charge_gain():
    # which is why the check is on the frozen state and not on the noise's gain
    working, held = real_run("drive_working"), real_run("drive_held")
    assert held["col_mv_per_fc"] == pytest.approx(working["col_mv_per_fc"], rel=0.01)
