"""Plots the stability bench's phase margins at each corner and temperature: doc/phase_margins.png.

The margins are the ones that benches/stability.sp prints in each run's run.log, each the lesser of the
reset and integrate states where a loop runs in both.
"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

MARGINS = ["ota_pm_deg", "cm_pm_deg", "reset_pm_deg"]
COLORS = ["tab:blue", "tab:cyan", "tab:olive"]
LIMITS = [(55, "ota_pm_deg, cm_pm_deg at least 55 deg"), (45, "reset_pm_deg at least 45 deg")]


def main():
    args = runs.arguments(__doc__.split("\n")[0], "phase_margins.png")
    found = runs.find(args.spec, "stability", "ota_phase_margin")
    values = {run.folder: runs.read_figures(run.folder / "run.log", *MARGINS) for run in found}

    figure, axis = plt.subplots(figsize=(8, 4.4))
    places = runs.grouped_bars(axis, found, MARGINS, values, COLORS)
    for name in MARGINS:
        for place, run in zip(places[name], found):
            margin = values[run.folder][name]
            axis.annotate(f"{margin:.0f}", (place, margin), ha="center", va="bottom", fontsize=7)
    for (limit, label), style in zip(LIMITS, ("--", ":")):
        axis.axhline(limit, color="tab:red", linestyle=style, linewidth=1, label=label)
    axis.set_ylabel("phase margin (deg)")
    axis.set_ylim(0, 1.3 * max(90, *(margin for value in values.values() for margin in value.values())))
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    axis.set_title("Phase margins of the OTA, common-mode and active-reset loops with the hold load", fontsize=10)
    runs.save(figure, found, args.label, args.output)


if __name__ == "__main__":
    runs.figures.main_guard(main)
