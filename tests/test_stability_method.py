import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stability"
DECK = CASES / "two_pole.sp"
SCRIPT = Path("benches") / "lib" / "loop_margin"

# margins set by the deck, crossovers from its closed form
KNOWN = {"pm60": (60.0, 23.455), "pm45": (45.0, 37.064)}
FIGURE = re.compile(r"^(pm\d+_(?:deg|fu_mhz)) = (.*)$", re.M)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run_case(folder, deck):
    done = subprocess.run([tool("ngspice"), "-n", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(FIGURE.findall(done.stdout))
    result = {}
    for loop in KNOWN:
        for figure in ("deg", "fu_mhz"):
            name = f"{loop}_{figure}"
            assert name in printed, f"no {name} in:\n{done.stdout}"
            try:
                value = float(printed[name])
            except ValueError:
                pytest.fail(f"{name} = {printed[name]!r} is not a number")
            assert math.isfinite(value), f"{name} = {printed[name]}"
            result[name] = value
    return result


def margin_met(result, loop):
    return abs(result[f"{loop}_deg"] - KNOWN[loop][0]) <= 1


def test_known_margins_through_the_bench_script():
    result = run_case(ROOT, DECK.relative_to(ROOT))
    for loop, (margin, crossover) in KNOWN.items():
        assert margin_met(result, loop), f"{loop} reads {result[f'{loop}_deg']} deg"
        assert result[f"{loop}_fu_mhz"] == pytest.approx(crossover, rel=0.01)


# a wrong factor or sign in the return ratio must move every margin out of the 1 degree band
@pytest.mark.parametrize("bug", ["loop_gain_halved", "loop_sign_swapped"])
def test_planted_bug_in_the_formula_is_caught(tmp_path, bug):
    copy = tmp_path / SCRIPT
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / SCRIPT, copy)
    shutil.copy(DECK, tmp_path / DECK.name)
    patch = CASES / f"{bug}.patch"
    done = subprocess.run([tool("patch"), "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    result = run_case(tmp_path, DECK.name)
    for loop in KNOWN:
        assert not margin_met(result, loop), f"{bug}: {loop} still reads {result[f'{loop}_deg']} deg"
