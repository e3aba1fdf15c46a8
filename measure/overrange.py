"""The channel beyond the decay bench's light: an 8 ns decay at full scale, an overload, and the frame after.

The short-lifetime frames are fitted as the decay bench's are, after subtracting the dark frame. An
overload must read at least the full-scale frame before it, and the full-scale frame after the overload
must read as the one before it, within the tracking limit.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import decay, figures  # noqa: E402

FULL_SCALE = 0.150
SHORT_FRAMES = (1, 2, 3)


def overrange(values):
    i_short, tau_short, dark = figures.need(values, "i_short_a", "tau_short_s", "out_f0")
    charges, signals = [], []
    for frame in SHORT_FRAMES:
        out, t0, t_rel, t_smp = figures.need(values, f"out_f{frame}", f"t0_f{frame}", f"trel_f{frame}", f"tsmp_f{frame}")
        charges.append(decay.gated_charge(i_short, tau_short, t0, t_rel, t_smp))
        signals.append(out - dark)
    gain = decay.fit_gain(charges, signals)
    residuals = [signal - gain * charge for charge, signal in zip(charges, signals)]

    before, overload, after = (value - dark for value in figures.need(values, "out_f4", "out_f5", "out_f6"))
    if abs(before) < FULL_SCALE / 2:
        raise figures.MissingFigure(f"the full-scale frame reads {1e3 * before:.4g} mV, not a full-scale frame")
    return {
        "short_track_err_pct": 100 * max(map(abs, residuals)) / FULL_SCALE,
        "short_gate8_mv": 1e3 * signals[0],
        "full_scale_mv": 1e3 * before,
        "overload_mv": 1e3 * overload,
        "overload_ratio": overload / before,
        "after_overload_pct": 100 * (after - before) / FULL_SCALE,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    args = parser.parse_args()
    result = overrange(figures.differential(figures.read(figures.log_text(args.log))))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    figures.main_guard(main)
