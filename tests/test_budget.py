import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "budget" / "budget.py"
CASES = ROOT / "tests" / "cases" / "budget"


def load_budget():
    spec = importlib.util.spec_from_file_location("budget", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_budget(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *[str(a) for a in arguments]],
        capture_output=True,
        text=True,
    )


def corner_file(name, file_name):
    return f"{name}={CASES / file_name}"


def report(*arguments):
    result = run_budget(*arguments)
    assert result.returncode == 0, result.stderr
    corners = {}
    summary = {}
    current = None
    for line in result.stdout.splitlines():
        header = re.match(r"corner (\S+):", line)
        if header:
            current = corners.setdefault(header.group(1), {})
        elif line.startswith("  ") and current is not None:
            fields = re.split(r"\s{2,}", line.strip())
            current[fields[0]] = fields[1:]
        elif " = " in line:
            name, _, value = line.partition(" = ")
            summary[name] = value
    return corners, summary


def estimate(rows, label):
    return float(rows[label][0])


def femtofarads(rows, label):
    value, unit = rows[label][0].split()
    assert unit == "fF"
    return float(value)


def sample_capacitor_is_nominal(c_s_ff):
    return abs(c_s_ff / 200.0 - 1) <= 0.05


# hand value: unit cap_cmim 5.75 um x 5.75 um at cap_typ, 27 C (no temperature term)
#   1.5e-15 F/um2 * 33.0625 um2 + 2 * 40e-18 F/um * 11.5 um = 50.51375 fF
#   C_R = C_S = 4 units = 202.055 fF
#   kT = 1.380649e-23 * 300.15 = 4.14402e-21 J
#   v^2 = kT/C_R + kT/C_S = 4.10187e-8 V^2, v = 202.531 uV at a_col = 1
#   200 fF * 202.531 uV / q = 252.82 e-
HOLD_HAND_E = 252.82
C_UNIT_HAND_FF = 50.51375


def test_hold_term_equals_hand_kt_over_c():
    unity_op = corner_file("unity", "op_unity.txt")
    corners, _ = report("--netlist", CASES / "channel.spice", "--op", unity_op)
    unity = corners["unity"]
    assert femtofarads(unity, "C_R") == pytest.approx(4 * C_UNIT_HAND_FF, rel=1e-4)
    assert femtofarads(unity, "C_S") == pytest.approx(4 * C_UNIT_HAND_FF, rel=1e-4)
    assert estimate(unity, "kT/C of C_R and C_S") == pytest.approx(HOLD_HAND_E, rel=0.01)
    assert estimate(unity, "OTA, column sources and CMFB") == 0.0

    # follower: 2 kT / 1 pF = 8.28804e-9 V^2, 91.039 uV, 200 fF * 91.039 uV / q = 113.64 e-
    assert estimate(unity, "follower and its load") == pytest.approx(113.64, rel=0.01)


def test_doubled_sample_unit_moves_hold_term_and_fails_c_s_check():
    # one C_S unit at 11.5 um x 5.75 um: 1.5e-15 * 66.125 + 2 * 40e-18 * 17.25 = 100.5675 fF,
    # C_S = 3 * 50.51375 + 100.5675 = 252.109 fF, so the hold term becomes
    # sqrt((1/202.055 + 1/252.109) / (2/202.055)) = 0.94907 of the nominal one
    unity = corner_file("unity", "op_unity.txt")
    nominal, _ = report("--netlist", CASES / "channel.spice", "--op", unity)
    doubled, _ = report("--netlist", CASES / "channel_doubled_cs.spice", "--op", unity)
    nominal = nominal["unity"]
    doubled = doubled["unity"]

    assert femtofarads(doubled, "C_S") == pytest.approx(252.109, rel=1e-3)
    assert femtofarads(doubled, "C_R") == pytest.approx(femtofarads(nominal, "C_R"), rel=1e-6)
    ratio = estimate(doubled, "kT/C of C_R and C_S") / estimate(nominal, "kT/C of C_R and C_S")
    assert ratio == pytest.approx(0.94907, rel=0.005)

    assert sample_capacitor_is_nominal(femtofarads(nominal, "C_S"))
    assert not sample_capacitor_is_nominal(femtofarads(doubled, "C_S"))


def test_terms_equal_hand_arithmetic():
    # op_hand.txt at 27 C, gamma 0.5, kT = 4.14402e-21 J, results as 200 fF * v / q
    # R_deg (rppd 1 x 9.5 um, b = 2, typ) = 260 * 31.0351 / 1.012 + 70 = 8043.45 Ohm
    # G_m = 2 * 500u / (2 + 500u * 8043.45) = 166.07 uS
    # CMFB sense cap (5.7 um square) = 1.5e-15 * 32.49 + 40e-18 * 22.8 = 49.647 fF per side
    # column load = 2 * 202.055 fF + 151.6 fF / 2 + 49.647 fF = 529.557 fF for either sample
    # noise bandwidth of both samples = 2 * G_m / (4 * 8 * 529.557 fF) = 1.9600e7 Hz
    # pixel: 2 * 4kT * 0.5 / 500u + 4kT * 8043.45 + 2 * 4kT * 0.5 * 250u * 4021.7^2
    #   = 3.3152e-17 + 1.3333e-16 + 6.7027e-17 = 2.3351e-16 V^2/Hz, 84.45 e-
    # OTA: g = 0.5 * 150u + (0.5 * 200u + 200u^2 * 5k) / 2^2 = 150 uS per column node,
    #   2 * 4kT * 150u / G_m^2 * 1.9600e7 Hz, 74.21 e-
    # share: C_SH = 1.5e-15 * 5.73^2 + 2 * 40e-18 * 11.46 = 50.166 fF,
    #   (2kT * C_SH / (C_SH + 4 * 202.055f)^2 + kT / (404.11f + C_SH / 2)) / (0.5 * 8)^2, 31.55 e-
    # follower: 2kT / 1 pF / (0.8 * 0.5 * 8)^2, 35.51 e-
    hand_op = corner_file("hand", "op_hand.txt")
    corners, _ = report("--netlist", CASES / "channel.spice", "--op", hand_op)
    hand = corners["hand"]
    assert hand["noise conductance per column node"] == ["0.1500 mS"]
    assert estimate(hand, "pixel pair, rppd and tails") == pytest.approx(84.45, rel=0.01)
    assert estimate(hand, "OTA, column sources and CMFB") == pytest.approx(74.21, rel=0.01)
    assert estimate(hand, "share and CLR kT/C") == pytest.approx(31.55, rel=0.01)
    assert estimate(hand, "follower and its load") == pytest.approx(35.51, rel=0.01)


def test_cap_across_columns_counts_twice_in_the_column_load():
    # XCBW (10 um square, 151.6 fF) across the columns adds 2 * 151.6 fF to each sample's load:
    # 529.557 + 303.2 = 832.757 fF, so the band-limited terms fall by sqrt(529.557 / 832.757)
    # = 0.79744 (pixel 67.34 e-, OTA 59.18 e-) and the kT/C terms stay
    hand_op = corner_file("hand", "op_hand.txt")
    plain, _ = report("--netlist", CASES / "channel.spice", "--op", hand_op)
    wide, _ = report("--netlist", CASES / "channel_bandwidth_cap.spice", "--op", hand_op)
    plain = plain["hand"]
    wide = wide["hand"]
    assert femtofarads(wide, "C_BW across the columns") == pytest.approx(151.6, rel=1e-4)
    assert femtofarads(plain, "C_BW across the columns") == 0.0
    assert estimate(wide, "pixel pair, rppd and tails") == pytest.approx(67.34, rel=0.01)
    assert estimate(wide, "OTA, column sources and CMFB") == pytest.approx(59.18, rel=0.01)
    assert estimate(wide, "share and CLR kT/C") == estimate(plain, "share and CLR kT/C")


def test_split_degeneration_adds_its_halves():
    # each half rppd 1 x 4.75 um, b = 0, typ, 27 C: 260 * 4.75 / 1.012 + 70 = 1290.36 Ohm, 2580.73 Ohm in all
    hand_op = corner_file("hand", "op_hand.txt")
    corners, _ = report("--netlist", CASES / "channel_split_degeneration.spice", "--op", hand_op)
    assert corners["hand"]["R_deg"] == ["2.5807 kOhm"]


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_independent_of_order(order):
    ops = [corner_file(name, f"op_{name}.txt") for name in order]
    corners, summary = report("--netlist", CASES / "channel.spice", "--op", *ops)
    totals = {name: estimate(corners[name], "sum of squares") for name in corners}

    assert set(totals) == {"tt", "ff_hot"}
    assert totals["ff_hot"] > totals["tt"] * 1.05
    assert summary["worst_corner"] == "ff_hot"
    assert float(summary["budget_total_e"]) == totals["ff_hot"]


def test_noise_figures_beside_estimates(tmp_path):
    markdown = tmp_path / "budget.md"
    corners, _ = report(
        "--netlist", CASES / "channel.spice",
        "--op", corner_file("tt", "op_tt.txt"), corner_file("ff_hot", "op_ff_hot.txt"),
        "--noise", corner_file("tt", "noise_tt.txt"),
        "--markdown", markdown,
    )
    pixel_estimate, pixel_noise, pixel_ratio = corners["tt"]["pixel pair, rppd and tails"]
    assert float(pixel_noise) == 104.0
    assert float(pixel_ratio) == pytest.approx(104.0 / float(pixel_estimate), abs=2e-3)
    assert float(corners["tt"]["sum of squares"][1]) == 161.0
    assert corners["ff_hot"]["sum of squares"][1:] == ["-", "-"]
    assert "| tt | sum of squares |" in markdown.read_text()


@pytest.mark.parametrize(
    "netlist, expected",
    [
        ("garbled_value.spice", "XCS2 w=abc is not a number"),
        ("garbled_no_ends.spice", "has no .ends"),
        ("garbled_line.spice", "can't parse 'm=1 b=2'"),
        ("garbled_half_degeneration.spice", "needs XRDEG or XRDEGA and XRDEGB"),
    ],
)
def test_garbled_netlist_fails(netlist, expected):
    result = run_budget("--netlist", CASES / netlist, "--op", corner_file("tt", "op_tt.txt"))
    assert result.returncode != 0
    assert "budget_total_e" not in result.stdout
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1
    assert netlist in message
    assert expected in message


@pytest.mark.parametrize(
    "op, expected",
    [
        ("op_missing_gm_ota.txt", "missing gm_ota"),
        ("op_bad_value.txt", "gm_tail = fast is not a number"),
    ],
)
def test_bad_op_file_fails(op, expected):
    result = run_budget("--netlist", CASES / "channel.spice", "--op", corner_file("tt", op))
    assert result.returncode != 0
    assert "budget_total_e" not in result.stdout
    assert op in result.stderr
    assert expected in result.stderr


def test_kit_models_match_ngspice():
    # figures from an ngspice 45 op (rppd, 1 uA) and ac (cap_cmim, 1 MHz) run of the kit models
    budget = load_budget()
    resistors = [
        ((1e-6, 8e-6, 0, 0.18e-6, 1, "typ", 27), 2125.336),
        ((0.5e-6, 4e-6, 2, 0.18e-6, 1, "wcs", 105), 7762.920),
        ((1e-6, 8e-6, 0, 0.18e-6, 2, "bcs", -40), 953.2551),
    ]
    capacitors = [
        ((11.55e-6, 11.55e-6, 1, "typ", 27), 2.019517e-13),
        ((5e-6, 20e-6, 2, "bcs", -40), 2.739364e-13),
        ((7e-6, 7e-6, 1, "wcs", 105), 8.199401e-14),
    ]
    # abs=0, or pytest.approx would accept any capacitance within 1e-12
    for arguments, ngspice in resistors:
        assert budget.rppd_resistance(*arguments) == pytest.approx(ngspice, rel=1e-5, abs=0)
    for arguments, ngspice in capacitors:
        assert budget.cmim_capacitance(*arguments) == pytest.approx(ngspice, rel=1e-5, abs=0)
