import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import runs  # noqa: E402

from measure import figures, linearity, settle  # noqa: E402

LIMITS = ROOT / "tests" / "cases" / "plots" / "limits.toml"
EXTRACTED = "* sh_cds, extracted by Magic\n.subckt sh_cds A B\n.ends\n* sh_tia\n.subckt sh_tia A B\n.ends\n"


def make_run(base, name, temp, vdd, post="swept_e = 1\n", cells=EXTRACTED):
    folder = base / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.temp {temp}\n.param vdd={vdd}\n.param vdd=1.2 vcm=0.5\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "post.log").write_text(post)
    return folder


def swept_runs(tmp_path):
    base = tmp_path / "spec" / "bench"
    make_run(base, "ss_cold_temp_105", 105, 1.08)
    make_run(base, "tt_temp_105", 105, 1.2)
    make_run(base, "tt_temp_-40", -40, 1.2)
    make_run(base, "ss_cold_temp_-40", -40, 1.08)
    return base


def test_row_runs_come_in_corner_order_with_their_deck_settings(tmp_path):
    swept_runs(tmp_path)
    found = runs.find(tmp_path / "spec", "bench", "swept", LIMITS)
    assert [(run.corner, run.temp, run.vdd) for run in found] == [
        ("tt", -40, 1.2), ("tt", 105, 1.2), ("ss_cold", -40, 1.08), ("ss_cold", 105, 1.08)]
    assert found[0].extracted == ("sh_cds",)
    assert runs.view(found) == "schematic, extracted core (sh_cds)"


def test_corner_temperature_run_twice_is_plotted_once(tmp_path):
    base = swept_runs(tmp_path)
    make_run(base, "ss_cold", -40, 1.08)
    make_run(base, "tt", 27, 1.2)
    found = runs.find(tmp_path / "spec", "bench", "swept", LIMITS)
    assert [run.folder.name for run in found] == [
        "tt_temp_-40", "tt", "tt_temp_105", "ss_cold_temp_-40", "ss_cold_temp_105"]
    assert [run.folder.name for run in runs.find(tmp_path / "spec", "bench", "plain", LIMITS)] == [
        "tt_temp_-40", "tt", "tt_temp_105", "ss_cold", "ss_cold_temp_105"]


def test_expected_runs_follow_the_row():
    assert runs.expected("swept", LIMITS) == (
        [("tt", -40.0), ("tt", 105.0), ("ss_cold", -40.0), ("ss_cold", 105.0)], ["tt", "ss_cold"], True)
    assert runs.expected("plain", LIMITS) == ([("tt", 27.0), ("ss_cold", -40.0)], ["tt", "ss_cold"], False)
    with pytest.raises(runs.MissingFigure, match="no row"):
        runs.expected("nokit_row", LIMITS)


def test_missing_run_of_the_row_fails(tmp_path):
    base = swept_runs(tmp_path)
    shutil.rmtree(base / "ss_cold_temp_105")
    with pytest.raises(runs.MissingFigure, match="ss_cold at 105 C"):
        runs.find(tmp_path / "spec", "bench", "swept", LIMITS)


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(runs.MissingFigure, match="is missing"):
        runs.find(tmp_path / "spec", "bench", "swept", LIMITS)


@pytest.mark.parametrize("name, temp, vdd, message", [
    ("tt_temp_105", 27, 1.2, "differs"),
    ("tt_temp_105", "hot", 1.2, "not a number"),
    ("tt_temp_105", 105, "1.2\n.param vdd=1.3", "one .temp and one vdd"),
    ("tt_vdd_1.3", 27, 1.3, "not a run folder"),
])
def test_garbled_run_folder_fails(tmp_path, name, temp, vdd, message):
    base = swept_runs(tmp_path)
    shutil.rmtree(base / "tt_temp_105", ignore_errors=True)
    make_run(base, name, temp, vdd)
    with pytest.raises(runs.MissingFigure, match=message):
        runs.find(tmp_path / "spec", "bench", "swept", LIMITS)


def test_runs_of_different_views_fail(tmp_path):
    base = swept_runs(tmp_path)
    (base / "tt_temp_105" / "cells.spice").write_text("* sh_cds\n.subckt sh_cds A B\n.ends\n")
    with pytest.raises(runs.MissingFigure, match="differ"):
        runs.find(tmp_path / "spec", "bench", "swept", LIMITS)


def test_figures_are_read_by_name(tmp_path):
    folder = make_run(tmp_path, "tt", 27, 1.2, post="readout_e = 171.721\nnoise_ota_e = 1.5e2\n")
    assert runs.read_figures(folder / "post.log", "readout_e", "noise_ota_e") == {"readout_e": 171.721, "noise_ota_e": 150.0}


@pytest.mark.parametrize("post", ["noise_ota_e = 150\n", "readout_e = 1.2.3\nnoise_ota_e = 150\n", "readout_e = nan\nnoise_ota_e = 150\n"])
def test_missing_or_garbled_figure_fails(tmp_path, post):
    folder = make_run(tmp_path, "tt", 27, 1.2, post=post)
    with pytest.raises(runs.MissingFigure, match="readout_e"):
        runs.read_figures(folder / "post.log", "readout_e", "noise_ota_e")


def linearity_run(tmp_path, inl_pct=None):
    log = ROOT / "tests" / "cases" / "linearity" / "bowed.log"
    if inl_pct is None:
        inl_pct = linearity.nonlinearity(figures.differential(figures.read(log.read_text())))["inl_pct"]
    folder = make_run(tmp_path, "tt", 27, 1.2, post=f"inl_pct = {inl_pct:.6g}\n")
    shutil.copy(log, folder / "run.log")
    return runs.read_run(folder, "tt")


def test_bowed_point_gives_the_worked_residual(tmp_path):
    # the bump of 0.3 mV sits on frame 5, at no charge and 2 mV offset; the fit takes 1/10 + 0.1^2/4.65 of it
    points, printed = runs.linearity_points(linearity_run(tmp_path))
    assert len(points) == 10
    output, residual = points[5]
    assert output == pytest.approx(2.3, abs=1e-9)
    assert residual == pytest.approx(100 * (1 - 0.1 - 0.01 / 4.65) * 0.3e-3 / 0.150, rel=1e-6)
    assert printed == pytest.approx(residual, rel=1e-5)


def test_residual_that_post_log_does_not_print_fails(tmp_path):
    with pytest.raises(runs.MissingFigure, match="not the run's"):
        runs.linearity_points(linearity_run(tmp_path, inl_pct=0.5))


def test_linearity_log_without_a_frame_fails(tmp_path):
    run = linearity_run(tmp_path)
    (run.folder / "run.log").write_text((run.folder / "run.log").read_text().replace("outn_f3", "outn_f3_unused"))
    with pytest.raises(runs.MissingFigure, match="out_f3"):
        runs.linearity_points(run)


def settle_run(tmp_path, table="exponential.txt", times=None):
    source = ROOT / "tests" / "cases" / "settle" / table
    if times is None:
        times = settle.settling(settle.read_table(source), 1.2)
    folder = make_run(tmp_path, "tt", 27, 1.2, post="".join(f"{name} = {times[name]:.6g}\n" for name in ("t01_ns", "t001_ns")))
    shutil.copy(source, folder / "settle.txt")
    return runs.read_run(folder, "tt")


def test_exponential_error_falls_by_e_every_3_ns(tmp_path):
    trace, printed = runs.settling_trace(settle_run(tmp_path))
    error = dict((round(time, 1), value) for time, value in trace)
    assert error[0.0] == pytest.approx(100.0, rel=1e-3)
    assert error[9.0] == pytest.approx(100 * math.exp(-3), rel=1e-3)
    assert error[20.0] == pytest.approx(100 * math.exp(-20 / 3), rel=1e-3)
    assert printed["t01_ns"] == pytest.approx(3 * math.log(1000), abs=0.15)


def test_settling_time_that_post_log_does_not_print_fails(tmp_path):
    with pytest.raises(runs.MissingFigure, match="t01_ns"):
        runs.settling_trace(settle_run(tmp_path, times={"t01_ns": 25.0, "t001_ns": 27.6}))


def test_short_settle_row_fails(tmp_path):
    run = settle_run(tmp_path, table="short_row.txt", times={"t01_ns": 20.7, "t001_ns": 27.6})
    with pytest.raises(runs.MissingFigure, match="settle.txt:51"):
        runs.settling_trace(run)
