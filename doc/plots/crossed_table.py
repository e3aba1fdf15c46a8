"""Generates doc/crossed_corners.rst from the runs that `make crossed` leaves in build/crossed.

build/crossed/plan.csv lists the runs (crossing, bench, corner, temp, vdd). Each run has what
`signoff sim` printed (CROSSING/BENCH.log), its exit status (CROSSING/BENCH.status) and its own
folder with spec/values.csv. The verdict on each row is signoff's, as printed in the log, and the
value is the one in values.csv. A run that is missing, crashed, printed no figure or left a row
unmeasured is listed as failed, and the script then exits 1 after writing the table.
"""

import argparse
import csv
import datetime
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "doc/plots/crossed_table.py"
WIDTH = 110
PLAN_FIELDS = ["crossing", "bench", "corner", "temp", "vdd"]
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
LAYOUT_KEYS = ("layout", "parasitics", "netlist")

# figures named with one of these endings are listed; the rest are measure intermediates
UNITS = {"s", "ms", "us", "ns", "ps", "v", "mv", "uv", "a", "ma", "ua", "na", "ohm", "kohm", "pct", "deg",
         "db", "hz", "khz", "mhz", "ghz", "e", "ff", "pf", "w", "mw", "uw"}

FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)$")
ROW = re.compile(r"row (\S+), ([^:]+): (.*)$")
LIMIT = re.compile(r"\(([^)]*)\) at ")


class CannotRead(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    stretch: bool


@dataclass
class Run:
    crossing: str
    bench: str
    corner: str
    temp: str
    vdd: str
    figures: dict = field(default_factory=dict)
    verdicts: list = field(default_factory=list)
    failure: str = ""
    status: str = ""


def load_config(path, root):
    corners, rows, layouts = {}, {}, []

    def read(name, seen):
        file = (root / name).resolve()
        if file in seen:
            raise CannotRead(f"{name} includes itself")
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CannotRead(f"cannot read {name}: {error}") from None
        includes = data.get("include", [])
        for one in [includes] if isinstance(includes, str) else includes:
            read(one, seen | {file})
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = Row(row["name"], row["figure"], row.get("unit", ""), bool(row.get("stretch")))
        library = data.get("library", {})
        if any(library.get(key) for key in LAYOUT_KEYS):
            layouts.extend(library.get("cells", []))
        layouts.extend(cell["name"] for cell in data.get("cell", []) if any(cell.get(key) for key in LAYOUT_KEYS))

    read(str(path), frozenset())
    return corners, rows, sorted(set(layouts))


def read_plan(folder):
    plan = folder / "plan.csv"
    if not plan.is_file():
        raise CannotRead(f"{plan} is missing: run `make crossed`")
    with open(plan, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != PLAN_FIELDS:
            raise CannotRead(f"{plan}: the header is not {','.join(PLAN_FIELDS)}")
        entries = list(reader)
    if not entries or any(None in entry or None in entry.values() or "" in entry.values() for entry in entries):
        raise CannotRead(f"{plan} lists no runs, or has a line that is short or long")
    runs = [Run(**entry) for entry in entries]
    return runs, datetime.datetime.fromtimestamp(plan.stat().st_mtime)


def read_values(path):
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != VALUE_FIELDS:
                raise CannotRead(f"{path.name} has no header {','.join(VALUE_FIELDS)}")
            return {entry["row"]: float(entry["value"]) for entry in reader}
    except OSError:
        raise CannotRead("no spec/values.csv") from None
    except (ValueError, TypeError):
        raise CannotRead("values.csv holds a line that is not a number") from None


def same_number(text, number):
    try:
        return abs(float(text) - float(number)) < 1e-9
    except ValueError:
        return False


def read_summary(run, lines):
    found = [line[len(run.bench) + 1:] for line in lines if line.startswith(run.bench + " ") and ": " in line]
    if not found:
        last = next((line for line in reversed(lines) if line.strip()), "an empty log")
        raise CannotRead(f"printed no figure ({last.strip()[:120]})")
    label, text = found[0].split(": ", 1)
    words = label.split()
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if words[0] != run.corner or not same_number(settings.get("temp", ""), run.temp) \
            or not same_number(settings.get("vdd", ""), run.vdd):
        raise CannotRead(f"ran at {label}, not at {run.corner} temp={run.temp} vdd={run.vdd}")
    # signoff sim shortens a long summary to its first figures and "and N more"
    text = re.sub(r" and \d+ more$", "", text)
    matches = [FIGURE.match(item) for item in text.split(", ")]
    if not any(matches):
        raise CannotRead(text.split("; see ")[0])
    if not all(matches):
        raise CannotRead(f"unreadable figures: {text[:120]}")
    return {match[1]: float(match[2]) for match in matches}


def read_run(folder, run, rows):
    base = folder / run.crossing / run.bench
    log = base.with_name(run.bench + ".log")
    status = base.with_name(run.bench + ".status")
    if not log.is_file():
        raise CannotRead("no log: the run was not made or was stopped")
    run.status = status.read_text().strip() if status.is_file() else ""
    if not run.status.isdigit():
        raise CannotRead("no exit status: the run was stopped")
    lines = log.read_text(errors="replace").splitlines()
    run.figures = read_summary(run, lines)
    values = read_values(base / "spec" / "values.csv")

    for line in lines:
        match = ROW.match(line)
        if not match:
            continue
        name, verdict, detail = match.groups()
        if verdict.startswith("not measured"):
            raise CannotRead(f"row {name} not measured: {detail.split('; see ')[0]}")
        if name not in values:
            raise CannotRead(f"values.csv has no value of row {name}")
        limit = LIMIT.search(detail)
        run.verdicts.append((name, verdict, values[name], limit[1] if limit else "no limit printed"))

    judged = {name for name, *_ in run.verdicts}
    expected = [row.name for row in rows.values() if row.figure.split(".")[0] == run.bench]
    if missing := [name for name in expected if name not in judged]:
        raise CannotRead("no verdict on row " + ", ".join(missing))
    missed = any(verdict.startswith("missed") and not rows[name].stretch
                 for name, verdict, *_ in run.verdicts if name in rows)
    if run.status != "0" and not (run.status == "1" and missed):
        raise CannotRead(f"exit status {run.status}")


def number(value):
    return f"{value:.4g}"


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def describe_rows(run, rows):
    parts = []
    for name, verdict, value, limit in run.verdicts:
        row = rows.get(name, Row(name, "", "", False))
        figure = row.figure.split(".")[-1]
        unit = f" {row.unit}" if row.unit else ""
        verdict = verdict.split(" on the ")[0] + " (stretch)" * row.stretch
        parts.append(f"{name} ({figure} = {number(value)}{unit}): {verdict}, {limit}")
    return "; ".join(parts) or "no row"


def describe_figures(run, rows):
    used = {row.figure.split(".")[-1] for row in rows.values() if row.figure.split(".")[0] == run.bench}
    shown = [f"{name} = {number(value)}" for name, value in run.figures.items()
             if name not in used and name.rsplit("_", 1)[-1].lower() in UNITS]
    return ", ".join(shown) or "none"


def source_words(layouts):
    if not layouts:
        return "from the schematics (no block has a layout key in signoff/shutterhold.toml)"
    return f"from the extracted layouts of {', '.join(layouts)} and the schematics of the other blocks"


def table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *lines]:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" for cell in cells[1:])
    return text + [""]


def render(runs, corners, rows, layouts, started):
    failed = [run for run in runs if run.failure]
    missed = sum(verdict.startswith("missed") and not rows.get(name, Row(name, "", "", False)).stretch
                 for run in runs for name, verdict, *_ in run.verdicts)
    paragraphs = [
        f"This page is generated by ``make crossed`` with {SCRIPT}, {source_words(layouts)}, in runs started "
        f"{started:%Y-%m-%d %H:%M}. Edits by hand are lost at the next run.",
        "The locked corners (tt, ss_cold and ff_hot) are crossed here with the other end of the temperature "
        "or supply range, with skewed MOS models, and with resistor and capacitor corners against the MOS "
        "corner. Each line is one ``signoff sim corners/crossed.toml BENCH --corner CORNER --at temp=T --at "
        "vdd=V``, so a row that sweeps temperature is run once, at the crossing's temperature, and a row that "
        "the locked table holds at fewer corners is judged at the crossing too. The verdicts are signoff's, "
        "against the locked limits, and a stretch row gates nothing. A run that crashed, printed no figure or "
        "left a row unmeasured is listed as failed. Only figures named with a unit are listed, and each run's "
        "whole output is in build/crossed/CROSSING/BENCH.log.",
        f"Of {len(runs)} runs, {len(failed)} failed, and {missed} rows were missed.",
    ]
    text = ["Crossed corners", "===============", ""]
    for paragraph in paragraphs:
        text += [textwrap.fill(paragraph, WIDTH, break_long_words=False, break_on_hyphens=False), ""]
    text += ["Crossings", "---------", ""]
    seen = {}
    for run in runs:
        seen.setdefault(run.crossing, run)
    lines = []
    for crossing, run in seen.items():
        corner = corners.get(run.corner, {})
        lines.append([crossing, run.corner, corner.get("process", "unknown"), corner.get("res", "typ"),
                      corner.get("cap", "typ"), f"{run.temp} C", f"{run.vdd} V"])
    text += table(["Crossing", "Corner run", "MOS", "Resistors", "Capacitors", "Temperature", "Supply"],
                  lines, [14, 14, 8, 10, 10, 12, 10])
    text += ["Results", "-------", ""]
    lines = []
    for run in runs:
        if run.failure:
            lines.append([run.crossing, run.bench, "not judged", "none", escape(f"failed: {run.failure}")])
        else:
            lines.append([run.crossing, run.bench, escape(describe_rows(run, rows)),
                          escape(describe_figures(run, rows)), "completed"])
    text += table(["Crossing", "Bench", "Rows at the crossing", "Other figures", "Run"], lines,
                  [10, 10, 40, 30, 10])
    return "\n".join(text).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="Writes the table of the crossed-corner runs.")
    parser.add_argument("folder", type=Path, help="the runs of make crossed (build/crossed)")
    parser.add_argument("--config", type=Path, default=Path("corners/crossed.toml"))
    parser.add_argument("--root", type=Path, default=ROOT, help="the folder that config paths start from")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/crossed_corners.rst")
    args = parser.parse_args()

    try:
        if not args.folder.is_dir():
            raise CannotRead(f"{args.folder} is not a folder: run `make crossed`")
        runs, started = read_plan(args.folder)
        corners, rows, layouts = load_config(args.config, args.root)
    except CannotRead as error:
        sys.exit(f"{sys.argv[0]}: error: {error}")
    except KeyError as error:
        sys.exit(f"{sys.argv[0]}: error: {args.config}: a corner or row has no {error}")

    for run in runs:
        try:
            read_run(args.folder, run, rows)
        except CannotRead as error:
            run.failure = str(error)
        except (OSError, UnicodeError) as error:
            run.failure = f"unreadable: {error}"

    args.output.write_text(render(runs, corners, rows, layouts, started))
    failed = [run for run in runs if run.failure]
    print(f"{args.output}: {len(runs)} runs, {len(failed)} failed")
    for run in failed:
        print(f"failed: {run.crossing} {run.bench}: {run.failure}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
