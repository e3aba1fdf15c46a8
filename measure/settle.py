"""Settling of the held differential output, timed from the SH input's last rising 50% point.

The final value is the mean of the last 5 ns of the record. A band's settling time is the last instant
at which the output lies outside final +- band, where the band is 0.1% (and 0.01%) of the 150 mV step.
The held step must be 150 mV of either sign within 2%; a record with another step is not this row's case.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import figures  # noqa: E402

STEP = 0.150
STEP_TOLERANCE = 0.02


def read_table(path):
    rows = []
    text = figures.log_text(path)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise figures.MissingFigure(f"{path}:{number}: not a row of numbers") from None
        if len(numbers) != 6:
            raise figures.MissingFigure(f"{path}:{number}: expected time and three signals as wrdata writes them")
        rows.append((numbers[0], numbers[1], numbers[3] - numbers[5]))
    if len(rows) < 10:
        raise figures.MissingFigure(f"{path}: too few rows")
    return rows


def sh_edge(rows, level):
    """The last rising edge: SH also rises once when the sequencer leaves reset, before the frame."""
    edges = [t0 + (level - v0) * (t1 - t0) / (v1 - v0) for (t0, v0, _), (t1, v1, _) in zip(rows, rows[1:]) if v0 < level <= v1]
    if not edges:
        raise figures.MissingFigure("SH never rises through half the supply")
    return edges[-1]


def settling(rows, vdd):
    edge = sh_edge(rows, vdd / 2)
    end = rows[-1][0]
    tail = [v for t, _, v in rows if t >= end - 5e-9]
    final = sum(tail) / len(tail)
    if abs(abs(final) - STEP) > STEP_TOLERANCE * STEP:
        raise figures.MissingFigure(f"the held step is {1e3 * final:.2f} mV, more than 2% off 150 mV")
    result = {"step_mv": 1e3 * final}
    for name, fraction in (("t01_ns", 1e-3), ("t001_ns", 1e-4)):
        band = fraction * STEP
        outside = [t for t, _, v in rows if t >= edge and abs(v - final) > band]
        result[name] = 1e9 * ((outside[-1] if outside else edge) - edge)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0") or 0))
    args = parser.parse_args()
    if args.vdd <= 0:
        raise figures.MissingFigure("the supply voltage is not known (SIGNOFF_VDD or --vdd)")
    for name, value in settling(read_table(args.table), args.vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    figures.main_guard(main)
