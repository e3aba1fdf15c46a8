"""Plots the noise bench's terms at each corner and temperature: doc/noise_terms.png.

The terms are the ones measure/noise.py prints in each run's post.log, referred to the diode node.
"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

TERMS = ["noise_pixel_e", "noise_ota_e", "noise_hold_e", "noise_share_e", "noise_follower_e", "readout_e"]
COLORS = ["tab:olive", "tab:blue", "tab:purple", "tab:cyan", "tab:orange", "0.25"]
LIMIT = 250


def main():
    args = runs.arguments(__doc__.split("\n")[0], "noise_terms.png")
    found = runs.find(args.spec, "noise", "readout_noise")
    values = {run.folder: runs.read_figures(run.folder / "post.log", *TERMS) for run in found}

    figure, axis = plt.subplots(figsize=(8, 4.4))
    places = runs.grouped_bars(axis, found, TERMS, values, COLORS)
    for place, run in zip(places["readout_e"], found):
        total = values[run.folder]["readout_e"]
        axis.annotate(f"{total:.0f}", (place, total), ha="center", va="bottom", fontsize=7)
    axis.axhline(LIMIT, color="tab:red", linestyle="--", linewidth=1, label=f"limit {LIMIT} e-")
    axis.set_ylabel("rms noise (e-)")
    axis.set_ylim(0, 1.4 * max(LIMIT, *(value["readout_e"] for value in values.values())))
    axis.legend(fontsize=7, ncol=4, loc="upper left")
    axis.set_title("Readout noise by term, .noise estimate of frozen frame states", fontsize=10)
    runs.save(figure, found, args.label, args.output, "diode reset excluded, 200 fF node")


if __name__ == "__main__":
    runs.figures.main_guard(main)
