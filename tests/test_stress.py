import re
import shutil
import subprocess
import sys
from array import array
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import figures, stress  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stress"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# the case deck's sources as (time, volts) corners, t1 = 1 ns
SOURCES = {
    "vdd": [(0, 1.2), (4e-9, 1.2)],
    "in": [(0, 0), (1e-9, 1.0), (2e-9, 0.2), (4e-9, 0.2)],
    "mid": [(0, 0.1), (1.5e-9, 0.1), (3e-9, 1.3), (4e-9, 1.3)],
    "out": [(0, 0), (2.5e-9, -0.25), (4e-9, 0.4)],
    "ctl": [(0, 1.2), (1.5e-9, 1.2), (2e-9, 0), (4e-9, 0)],
    "ctlb": [(0, 0), (1.5e-9, 0), (2e-9, 1.2), (3.5e-9, 1.45), (4e-9, 1.2)],
    "0": [(0, 0), (4e-9, 0)],
}
# drain, gate, source of each MOS device of the case
DEVICES = {
    "xb.x1.xm": ("in", "ctl", "mid"),
    "xb.x2.xm": ("mid", "ctlb", "out"),
    "xb.xinv.xp": ("ctlb", "ctl", "vdd"),
    "xb.xinv.xn": ("ctlb", "ctl", "0"),
}


def pwl(corners, time):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError(time)


def expected_peak(first, second):
    # a difference of two piecewise-linear waves peaks on one of their corners
    times = sorted({t for t, _ in SOURCES[first] + SOURCES[second]})
    return max(abs(pwl(SOURCES[first], t) - pwl(SOURCES[second], t)) for t in times)


def case_devices():
    return stress.flatten(*stress.parse(stress.logical_lines(CASES / "run.sp")))


def write_raw(path, waves, binary=True):
    names = list(waves)
    points = len(waves["time"])
    lines = ["Title: stress test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        shown = name if name == "time" else f"v({name})"
        lines.append(f"\t{index}\t{shown}\t{'time' if name == 'time' else 'voltage'}")
    if binary:
        values = array("d", [waves[name][point] for point in range(points) for name in names])
        if sys.byteorder != "little":
            values.byteswap()
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.tobytes())
    else:
        for point in range(points):
            lines.append(f" {point}\t{waves[names[0]][point]!r}")
            lines.extend(f"\t{waves[name][point]!r}" for name in names[1:])
        path.write_text("\n".join(lines[:7]) + "\n" + "\n".join(lines[7:7 + len(names)]) + "\nValues:\n"
                        + "\n".join(lines[7 + len(names):]) + "\n")


SAMPLED = {
    "time": [0.0, 1e-9, 2e-9, 3e-9],
    "in": [0.0, 0.6, 1.25, 0.2],
    "mid": [0.0, 0.6, -0.15, 0.1],
    "out": [0.0, 0.0, 0.3, 1.1],
    "ctl": [1.2, 1.2, 0.0, 0.0],
    "ctlb": [0.0, 0.0, 1.1, 1.0],
    "vdd": [1.3, 1.3, 1.3, 1.3],
}


def sampled_peak(first, second, keep=range(4)):
    wave = lambda node: [0.0] * 4 if node == "0" else SAMPLED[node]  # noqa: E731
    differences = [(abs(wave(first)[i] - wave(second)[i]), SAMPLED["time"][i]) for i in keep]
    return max(differences, key=lambda pair: pair[0])


def test_netlist_flattens_to_the_kit_devices():
    devices = case_devices()
    assert {device.name: tuple(device.nodes) for device in devices} == DEVICES
    cells = {device.name: device.cell for device in devices}
    assert cells["xb.xinv.xp"] == cells["xb.xinv.xn"] == "sg13g2_inv_1"
    assert cells["xb.x1.xm"] == "sw"


def test_internal_nodes_take_the_instance_path(tmp_path):
    (tmp_path / "run.sp").write_text("internal\n.subckt half a b\nM1 a n1 n2 b sg13_lv_pmos w=1u l={0.13u * 2}\n"
                                     "XN n2 a GND gnd sg13_hv_nmos\n.ends\n"
                                     "xtop p q half\nxpulse p 0 shot t0={1n + 2n} q={3 * 4f}\n"
                                     ".subckt shot a b t0=0 q=0\nr1 a b 1k\n.ends\n.end\n")
    devices = stress.flatten(*stress.parse(stress.logical_lines(tmp_path / "run.sp")))
    assert {device.name: device.nodes for device in devices} == {
        "xtop.m1": ["p", "xtop.n1", "xtop.n2"], "xtop.xn": ["xtop.n2", "p", "0"]}


@pytest.mark.parametrize("binary", [True, False])
def test_peaks_are_the_largest_differences(tmp_path, binary):
    write_raw(tmp_path / "stress.raw", SAMPLED, binary)
    devices = stress.measure(case_devices(), stress.read_raw(tmp_path / "stress.raw"))
    for device in devices:
        drain, gate, source = DEVICES[device.name]
        for name, first, second in (("vgs", gate, source), ("vgd", gate, drain), ("vds", drain, source)):
            value, time = device.peaks[name]
            want, when = sampled_peak(first, second)
            assert value == pytest.approx(want, abs=1e-12), (device.name, name)
            assert time == pytest.approx(when, abs=1e-21), (device.name, name)
    # a negative difference counts by its size: x2's mid - out is -1.0 at 3 ns, x1's in - mid peaks on a negative mid
    by_name = {device.name: device for device in devices}
    assert by_name["xb.x2.xm"].peaks["vds"] == pytest.approx((1.0, 3e-9))
    assert by_name["xb.x1.xm"].peaks["vds"] == pytest.approx((1.4, 2e-9))
    assert by_name["xb.x1.xm"].worst == pytest.approx((1.4, 2e-9))
    assert by_name["xb.xinv.xp"].peaks["vgs"] == pytest.approx((1.3, 2e-9))


def test_window_leaves_out_the_points_outside(tmp_path):
    write_raw(tmp_path / "stress.raw", SAMPLED)
    waves = stress.read_raw(tmp_path / "stress.raw")
    for start, stop, keep in ((1.5e-9, None, range(2, 4)), (0, 1.5e-9, range(2))):
        for device in stress.measure(case_devices(), waves, start=start, stop=stop):
            drain, gate, source = DEVICES[device.name]
            assert device.peaks["vds"] == pytest.approx(sampled_peak(drain, source, keep=keep))
            assert device.peaks["vgs"] == pytest.approx(sampled_peak(gate, source, keep=keep))
    with pytest.raises(figures.MissingFigure, match="fewer than two points"):
        stress.measure(case_devices(), waves, start=2.5e-9, stop=2.9e-9)


def test_table_puts_the_worst_first_and_lists_those_over():
    waves = dict(SAMPLED)
    devices = stress.measure(case_devices(), waves)
    text, over = stress.table(devices, 1.22)
    names = [line.split()[0] for line in text.splitlines()[1:5]]
    # worst 1.4, 1.3, 1.25 and 1.2 V
    assert names == ["xb.x1.xm", "xb.xinv.xp", "xb.x2.xm", "xb.xinv.xn"]
    assert [device.name for device in over] == names[:3]
    assert "devices above 1.22 V: 3 of 4" in text
    assert "  xb.xinv.xp (sg13g2_inv_1): vgs 1.300 V at 2.000 ns" in text
    # the order of the devices in the netlist does not matter
    again, _ = stress.table(list(reversed(devices)), 1.22)
    assert again == text


def test_a_missing_node_is_an_error(tmp_path):
    waves = {name: values for name, values in SAMPLED.items() if name != "ctlb"}
    write_raw(tmp_path / "stress.raw", waves)
    with pytest.raises(figures.MissingFigure, match="1 device nodes have no saved voltage: ctlb"):
        stress.measure(case_devices(), stress.read_raw(tmp_path / "stress.raw"))


def test_a_missing_or_cut_raw_is_an_error(tmp_path):
    with pytest.raises(figures.MissingFigure, match="cannot read"):
        stress.read_raw(tmp_path / "none.raw")
    write_raw(tmp_path / "stress.raw", SAMPLED)
    data = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(figures.MissingFigure, match="3 of 4 points present"):
        stress.read_raw(tmp_path / "cut.raw")
    (tmp_path / "garbled.raw").write_bytes(data.replace(b"No. Points: 4", b"No. Points: four"))
    with pytest.raises(figures.MissingFigure, match="no variable or point count"):
        stress.read_raw(tmp_path / "garbled.raw")
    (tmp_path / "headless.raw").write_bytes(data[:data.index(b"Binary:")])
    with pytest.raises(figures.MissingFigure, match="header ends"):
        stress.read_raw(tmp_path / "headless.raw")
    write_raw(tmp_path / "ascii.raw", SAMPLED, binary=False)
    text = (tmp_path / "ascii.raw").read_text()
    (tmp_path / "word.raw").write_text(text.replace("\t0.6\n", "\tx0.6\n", 1))
    with pytest.raises(figures.MissingFigure, match="not a number"):
        stress.read_raw(tmp_path / "word.raw")


def test_an_unknown_subcircuit_is_an_error(tmp_path):
    (tmp_path / "run.sp").write_text("unknown\nx1 a b c npn13g2\nx2 a b sg13_lv_nmos\n.end\n")
    with pytest.raises(figures.MissingFigure, match="npn13g2 is neither"):
        stress.flatten(*stress.parse(stress.logical_lines(tmp_path / "run.sp")))
    (tmp_path / "run.sp").write_text("short\nx2 a b c sg13_lv_nmos\n.end\n")
    with pytest.raises(figures.MissingFigure, match="takes four nodes"):
        stress.flatten(*stress.parse(stress.logical_lines(tmp_path / "run.sp")))
    (tmp_path / "run.sp").write_text("brace\nx2 a b c d sg13_lv_nmos w={1u\n.end\n")
    with pytest.raises(figures.MissingFigure, match="braces"):
        stress.parse(stress.logical_lines(tmp_path / "run.sp"))


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_ngspice_run_gives_the_peaks_of_its_sources(tmp_path, filetype):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    for name in ("run.sp", "cells.spice", "models.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    deck = (tmp_path / "run.sp").read_text().replace(".control\n", f".control\nset filetype={filetype}\n")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run([ngspice, "-n", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "stress.py"), str(tmp_path), "--limit", "1.4"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    worst = {device: 0.0 for device in DEVICES}
    for name, (first, second) in (("vgs", (1, 2)), ("vgd", (1, 0)), ("vds", (0, 2))):
        peaks = {device: expected_peak(nodes[first], nodes[second]) for device, nodes in DEVICES.items()}
        assert printed[f"max_{name}_v"] == pytest.approx(max(peaks.values()), abs=2e-4), name
        worst = {device: max(worst[device], peaks[device]) for device in DEVICES}
    # x2's ctlb - out at 2.5 ns: 1.2833 + 0.25
    assert printed["max_stress_v"] == pytest.approx(1.2 + 0.5 / 6 + 0.25, abs=2e-4)
    assert printed["devices"] == 4
    assert printed["devices_over"] == sum(value > 1.4 for value in worst.values()) == 3
