"""Nonlinearity of the held output over ten charge packets, in percent of the 150 mV full scale.

The outputs are fitted with a straight line (least squares, with offset) against the packet charge, and
the largest residual is the figure. The pixel's headroom during the two full-scale frames is reported as
the least V_DS of the tails and of M1, with the tails' V_DSAT taken as 4 kT/q (weak inversion), and the
column's reach as its highest and lowest node.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import figures  # noqa: E402

FULL_SCALE = 0.150
FRAMES = range(10)


def line_fit(xs, ys):
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


def nonlinearity(values, temp_c=27.0):
    charges = figures.need(values, *(f"q_f{k}" for k in FRAMES))
    outputs = figures.need(values, *(f"out_f{k}" for k in FRAMES))
    if len(set(charges)) < 3:
        raise figures.MissingFigure("the packets need at least three different charges")
    slope, offset = line_fit(charges, outputs)
    residuals = [y - (slope * x + offset) for x, y in zip(charges, outputs)]
    result = {
        "inl_pct": 100 * max(map(abs, residuals)) / FULL_SCALE,
        "gain_mv_per_fc": slope * 1e3 * 1e-15,
        "span_mv": 1e3 * (max(outputs) - min(outputs)),
    }
    tails = figures.need(values, "sa_min_f1", "sb_min_f1", "sa_min_f9", "sb_min_f9")
    pair = figures.need(values, "m1a_vds_min_f1", "m1b_vds_min_f1", "m1a_vds_min_f9", "m1b_vds_min_f9")
    high = figures.need(values, "cola_max_f1", "colb_max_f1", "cola_max_f9", "colb_max_f9")
    low = figures.need(values, "cola_min_f1", "colb_min_f1", "cola_min_f9", "colb_min_f9")
    vdsat = figures.weak_inversion_vdsat(temp_c)
    result["tail_vds_min_mv"] = 1e3 * min(tails)
    result["tail_margin_mv"] = 1e3 * (min(tails) - vdsat)
    result["m1_vds_min_mv"] = 1e3 * min(pair)
    result["col_max_v"] = max(high)
    result["col_min_v"] = min(low)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    args = parser.parse_args()
    result = nonlinearity(figures.differential(figures.read(figures.log_text(args.log))), args.temp)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    figures.main_guard(main)
