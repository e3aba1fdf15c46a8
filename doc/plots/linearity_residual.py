"""Plots the linearity bench's residual against its straight-line fit at each corner: doc/linearity_residual.png.

The fit is measure/linearity.py's own, of the ten held outputs in run.log against their packet charges,
and the residual is in percent of the 150 mV full scale. The largest residual must be the inl_pct that
post.log prints, or the script stops.
"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

LIMIT_PCT = 0.5


def main():
    args = runs.arguments(__doc__.split("\n")[0], "linearity_residual.png")
    found = runs.find(args.spec, "linearity", "nonlinearity")

    figure, axis = plt.subplots(figsize=(8, 4.4))
    for run in found:
        points, printed = runs.linearity_points(run)
        axis.plot(*zip(*sorted(points[1:])), color=run.color, marker="o", markersize=4, linewidth=1,
                  label=f"{run.name}: largest {printed:.3f} %FS")
        axis.plot(*points[0], color=run.color, marker="s", markersize=6, fillstyle="none", linestyle="none")
    for limit in (LIMIT_PCT, -LIMIT_PCT):
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.annotate(f"limit +-{LIMIT_PCT} %FS", (0, LIMIT_PCT), xycoords=("axes fraction", "data"),
                  xytext=(4, -10), textcoords="offset points", fontsize=7, color="tab:red")
    axis.axhline(0, color="0.5", linewidth=0.5)

    axis.set_ylim(-1.3 * LIMIT_PCT, 1.3 * LIMIT_PCT)
    axis.set_xlabel("held differential output (mV)")
    axis.set_ylabel("residual (% of 150 mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("Residual of the held output against its straight-line fit over ten packets", fontsize=10)
    runs.save(figure, found, args.label, args.output, "open squares: frame 0, which sets the packets of frames 1 to 9")


if __name__ == "__main__":
    runs.figures.main_guard(main)
