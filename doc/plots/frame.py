"""Plots one gated frame of the decay bench at tt: doc/frame_tt.png.

Reruns the deck that `signoff sim signoff/shutterhold.toml decay --corner tt` left in build/signoff, with a
wrdata line added, and plots the diode nodes, the column nodes, the share nodes, the held output and the
controls of the gate-8 frame that follows the dark frame. Run it with `make plots`.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/shutterhold.sim.decay/spec/decay/tt"
WORK = ROOT / "build/plots"
SIGNALS = ["v(pda)", "v(pdb)", "v(xch.cola)", "v(xch.colb)", "v(xch.gp)", "v(xch.gn)", "v(outp)", "v(outn)",
           "v(xch.rst_d)", "v(xch.clamp_d)", "v(xch.ssb_d)", "v(xch.shs_b)"]
FRAME_START = 1852.55e-9


def simulate():
    if not (RUN / "run.sp").is_file():
        sys.exit(f"{RUN}/run.sp is missing: run `signoff sim signoff/shutterhold.toml decay --corner tt` first")
    shutil.rmtree(WORK, ignore_errors=True)
    shutil.copytree(RUN, WORK, symlinks=True)
    deck = (WORK / "run.sp").read_text()
    deck = deck.replace(".save v(outp)", ".save v(xch.clamp_d) v(xch.shs_b) v(outp)")
    deck = deck.replace("\n.end\n", f"\n.control\nrun\nwrdata frame.txt {' '.join(SIGNALS)}\n.endc\n.end\n")
    (WORK / "run.sp").write_text(deck)
    init = ROOT / "build/signoff/shutterhold.sim.decay/spice"
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=WORK, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2"))
    if done.returncode != 0 or not (WORK / "frame.txt").is_file():
        sys.exit("ngspice failed; see build/plots")


def plot():
    rows = [[float(word) for word in line.split()] for line in (WORK / "frame.txt").read_text().splitlines() if line.strip()]
    time = [(row[0] - FRAME_START) * 1e9 for row in rows]
    trace = {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(SIGNALS)}
    keep = [i for i, t in enumerate(time) if 0 <= t <= 720]
    t = [time[i] for i in keep]
    figure, axes = plt.subplots(4, 1, figsize=(8, 8), sharex=True)
    # each legend where its panel has no trace, so that none hides the held levels after the share
    for axis, names, label, corner in (
        (axes[0], ["v(pda)", "v(pdb)"], "diodes (V)", "lower left"),
        (axes[1], ["v(xch.cola)", "v(xch.colb)"], "OTA outputs (V)", "lower left"),
        (axes[2], ["v(xch.gp)", "v(xch.gn)", "v(outp)", "v(outn)"], "share nodes, outputs (V)", "lower left"),
        (axes[3], ["v(xch.rst_d)", "v(xch.clamp_d)", "v(xch.ssb_d)", "v(xch.shs_b)"], "controls (V)", "center right"),
    ):
        for name in names:
            axis.plot(t, [trace[name][i] for i in keep], label=name[2:-1].replace("xch.", ""), linewidth=1)
        axis.set_ylabel(label)
        axis.legend(loc=corner, fontsize=7, ncol=4)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time from the frame's start (ns); gate delay 8, int_len 76, tt")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/frame_tt.png", dpi=80)


if __name__ == "__main__":
    simulate()
    plot()
