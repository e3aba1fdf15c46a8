"""Plots the held output's settling at each corner and temperature: doc/settling.png.

Reads the settle.txt that benches/settle.sp writes and times it as measure/settle.py does, from the SH
input's last rising 50% point and against the mean of the record's last 5 ns. The settling times in the
legend are the ones in post.log, and the script stops where its own timing of the table differs.
"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

BANDS = [(0.1, ":", "0.1%"), (0.01, ":", "0.01%")]
LIMIT_NS = 50
FLOOR_PCT = 1e-4


def main():
    args = runs.arguments(__doc__.split("\n")[0], "settling.png")
    found = runs.find(args.spec, "settle", "settling")

    figure, axis = plt.subplots(figsize=(8, 4.6))
    for run in found:
        trace, printed = runs.settling_trace(run)
        times = [time for time, _ in trace]
        errors = [max(FLOOR_PCT, error) for _, error in trace]
        axis.plot(times, errors, color=run.color, linestyle=run.style, linewidth=1,
                  label=f"{run.name}: {printed['t01_ns']:.1f} ns, {printed['t001_ns']:.1f} ns")
    for band, style, label in BANDS:
        axis.axhline(band, color="0.2", linestyle=style, linewidth=0.8)
        axis.annotate(label, (1, band), xytext=(2, 2), textcoords="offset points", fontsize=7)
    axis.axvline(LIMIT_NS, color="tab:red", linestyle="--", linewidth=1, label=f"0.1% limit {LIMIT_NS} ns")

    axis.set_yscale("log")
    axis.set_ylim(FLOOR_PCT, 300)
    axis.set_xlim(0, None)
    axis.set_xlabel("time from the SH edge (ns)")
    axis.set_ylabel("|error| (% of the 150 mV step)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right", title="to 0.1%, to 0.01%", title_fontsize=7)
    axis.set_title("Held differential output after the share edge, error against its final value", fontsize=10)
    runs.save(figure, found, args.label, args.output)


if __name__ == "__main__":
    runs.figures.main_guard(main)
