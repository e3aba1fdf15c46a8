"""Reading the bench runs that signoff leaves in a spec folder, for the datasheet's corner plots.

A bench's runs sit in SPEC/BENCH/CORNER, or SPEC/BENCH/CORNER_temp_T for a row that sweeps temp. Each
run's deck (run.sp) gives its temperature and supply, and its cells.spice names the blocks that were
extracted from layout. The corners and temperatures that a row needs come from the locked limits file.
The module reads and checks only, so its tests need no matplotlib.
"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure import figures, linearity, settle  # noqa: E402

MissingFigure = figures.MissingFigure

SPEC = ROOT / "build/signoff/shutterhold/spec"
LIMITS = ROOT / "signoff/shutterhold.limits.toml"
FOLDER = re.compile(r"(?P<corner>\w+?)(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?")
TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)
VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE)
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted by ", re.MULTILINE)
COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

# a figure recomputed here must match the one post.log prints to its six digits
PRINTED_DIGITS = 1e-5
SETTLE_TAIL = 5e-9


@dataclass
class Run:
    corner: str
    temp: float
    vdd: float
    folder: Path
    extracted: tuple

    @property
    def name(self):
        return f"{self.corner}, {self.temp:g} C"

    @property
    def color(self):
        return COLORS.get(self.corner, "tab:gray")

    @property
    def style(self):
        return "-" if self.temp < 0 else "--" if self.temp > 60 else "-."


def number(text, path, what):
    try:
        return float(text)
    except ValueError:
        raise MissingFigure(f"{path}: {what} '{text}' is not a number") from None


def read_run(folder, corner, folder_temp=None):
    deck = folder / "run.sp"
    text = figures.log_text(deck)

    # signoff sets vdd both ahead of the bench's own line and after it
    temps, vdds = set(TEMP.findall(text)), set(VDD.findall(text))
    if len(temps) != 1 or len(vdds) != 1:
        raise MissingFigure(f"{deck}: expected one .temp and one vdd, found {len(temps)} and {len(vdds)}")
    temp = number(temps.pop(), deck, ".temp")
    if folder_temp is not None and float(folder_temp) != temp:
        raise MissingFigure(f"{deck}: .temp {temp:g} differs from the folder's temperature {folder_temp}")

    cells = figures.log_text(folder / "cells.spice")
    return Run(corner, temp, number(vdds.pop(), deck, "vdd"), folder, tuple(sorted(set(EXTRACTED.findall(cells)))))


def expected(row, limits=LIMITS):
    """The (corner, temp) pairs at which the locked row is judged, the corners' order, and whether it sweeps temp."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MissingFigure(f"cannot read {limits}: {error}") from None
    corners = {corner["name"]: corner["temp"] for corner in data.get("corner", [])}
    spec = next((entry for entry in data.get("spec", []) if entry.get("name") == row), None)
    if spec is None:
        raise MissingFigure(f"{limits} has no row {row}")
    temps = spec.get("at", {}).get("temp")
    if temps is not None and not isinstance(temps, list):
        temps = [temps]
    pairs = [(name, float(temp)) for name in spec.get("corners", list(corners))
             for temp in (temps if temps is not None else [corners[name]])]
    return pairs, list(corners), temps is not None


def find(spec, bench, row, limits=LIMITS):
    """Every run of the bench in the spec folder, in the limits file's corner order; the row's runs must be there."""
    base = Path(spec) / bench
    if not base.is_dir():
        raise MissingFigure(f"{base} is missing: run `signoff run signoff/shutterhold.toml`, or "
                            f"`signoff sim signoff/shutterhold.toml {bench} --out DIR` and give DIR/spec")
    needed, order, swept = expected(row, limits)

    runs = {}
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        match = FOLDER.fullmatch(folder.name)
        if not match:
            raise MissingFigure(f"{folder}: not a run folder of a corner or a corner and a temperature")
        run = read_run(folder, match["corner"], match["temp"])
        # a corner's own temperature can be run twice, for a row that sweeps temp and for one that doesn't
        key = (run.corner, run.temp, run.vdd)
        if key not in runs or (match["temp"] is not None) == swept:
            runs[key] = run
    runs = list(runs.values())

    have = {(run.corner, run.temp) for run in runs}
    missing = [f"{corner} at {temp:g} C" for corner, temp in needed if (corner, temp) not in have]
    if missing:
        raise MissingFigure(f"{base} has no run of row {row} at " + ", ".join(missing))
    if len({run.extracted for run in runs}) > 1:
        raise MissingFigure(f"{base}: the runs differ in the blocks extracted from layout")
    rank = {name: index for index, name in enumerate(order)}
    return sorted(runs, key=lambda run: (rank.get(run.corner, len(rank)), run.corner, run.temp))


def read_figures(path, *names):
    values = figures.read(figures.log_text(path))
    try:
        return dict(zip(names, figures.need(values, *names)))
    except MissingFigure as error:
        raise MissingFigure(f"{path}: {error}") from None


def agrees(path, name, mine, printed):
    if not math.isclose(mine, printed, rel_tol=PRINTED_DIGITS, abs_tol=1e-9):
        raise MissingFigure(f"{path}: {name} = {printed:.6g}, but its data give {mine:.6g}: the data are not the run's")


def linearity_points(run):
    """(output mV, residual %FS) of frames 0 to 9, and the inl_pct that post.log prints."""
    log = run.folder / "run.log"
    values = figures.differential(figures.read(figures.log_text(log)))
    try:
        charges = figures.need(values, *(f"q_f{k}" for k in linearity.FRAMES))
        outputs = figures.need(values, *(f"out_f{k}" for k in linearity.FRAMES))
    except MissingFigure as error:
        raise MissingFigure(f"{log}: {error}") from None
    if len(set(charges)) < 3:
        raise MissingFigure(f"{log}: the packets need at least three different charges")

    slope, offset = linearity.line_fit(charges, outputs)
    points = [(1e3 * y, 100 * (y - slope * x - offset) / linearity.FULL_SCALE) for x, y in zip(charges, outputs)]
    printed = read_figures(run.folder / "post.log", "inl_pct")["inl_pct"]
    agrees(run.folder / "post.log", "inl_pct", max(abs(residual) for _, residual in points), printed)
    return points, printed


def settling_trace(run):
    """(ns from the SH edge, error in % of the step) after the edge, and post.log's settling times."""
    rows = settle.read_table(run.folder / "settle.txt")
    timed = settle.settling(rows, run.vdd)
    printed = read_figures(run.folder / "post.log", "t01_ns", "t001_ns")
    for name, value in printed.items():
        agrees(run.folder / "post.log", name, timed[name], value)

    edge = settle.sh_edge(rows, run.vdd / 2)
    tail = [v for t, _, v in rows if t >= rows[-1][0] - SETTLE_TAIL]
    final = sum(tail) / len(tail)
    trace = [(1e9 * (t - edge), 100 * abs(v - final) / settle.STEP) for t, _, v in rows if t >= edge]
    return trace, printed


def view(runs):
    cells = runs[0].extracted
    return f"schematic, extracted core ({', '.join(cells)})" if cells else "schematic, no block extracted"


def arguments(description, output):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("spec", nargs="?", type=Path, default=SPEC,
                        help="the spec folder of a run (default: build/signoff/shutterhold/spec)")
    parser.add_argument("--label", help="names the run in the caption (default: the folder)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / output)
    args = parser.parse_args()
    args.label = args.label or f"runs in {args.spec}"
    return args


def save(figure, runs, label, output, note=""):
    caption = f"{view(runs)}; {label}" + (f"; {note}" if note else "")
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=90)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")


def grouped_bars(axis, runs, series, values, colors):
    """Bars of every series side by side, one group a run; returns each series' bar centres."""
    width = 0.8 / len(series)
    places = {}
    for index, (name, color) in enumerate(zip(series, colors)):
        places[name] = [group + (index - (len(series) - 1) / 2) * width for group in range(len(runs))]
        axis.bar(places[name], [values[run.folder][name] for run in runs], width, label=name, color=color)
    axis.set_xticks(range(len(runs)), [run.name.replace(", ", "\n") for run in runs])
    axis.grid(True, axis="y", linewidth=0.3)
    return places
