"""Tracking error of a gated decay, after dark subtraction and a fitted gain.

The gated charge of frame i is the drift charge that arrives between release and the signal sample,
Q_i = I_fl tau (exp(-(t_rel - t0)/tau) - exp(-(t_smp - t0)/tau)). The held outputs less the dark frame's
are fitted as g Q_i through the origin, and the error is the largest residual in percent of 150 mV.
The charge that the reset loop holds at release adds a term proportional to Q_i for a single exponential,
so it moves g (the ratio to a charge packet shows it) and not the residual. The pixel's headroom in the
full-scale frame is reported as the least V_DS of its tails from release to the signal sample, against a
V_DSAT of 4 kT/q (weak inversion).
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import figures  # noqa: E402

ELECTRON = 1.602176634e-19
FULL_SCALE = 0.150
GATED_FRAMES = (2, 3, 4)


# the gates release 8 to 63 clocks after the laser; a release further off belongs to another frame
RELEASE_WINDOW = 320e-9


def gated_charge(i_fl, tau, t0, t_rel, t_smp):
    if t_smp <= t_rel or t_rel < t0 or t_rel - t0 > RELEASE_WINDOW:
        raise figures.MissingFigure(f"release at {t_rel:.4g} s and sample at {t_smp:.4g} s do not follow the shot at {t0:.4g} s")
    return i_fl * tau * (math.exp(-(t_rel - t0) / tau) - math.exp(-(t_smp - t0) / tau))


def fit_gain(charges, signals):
    return sum(q * v for q, v in zip(charges, signals)) / sum(q * q for q in charges)


def track(values):
    i_fl, tau, q_pkt, dark = figures.need(values, "i_fl_a", "tau_fl_s", "q_pkt_c", "out_f1")
    electrons, signals = [], []
    for frame in GATED_FRAMES:
        out, t0, t_rel, t_smp = figures.need(values, f"out_f{frame}", f"t0_f{frame}", f"trel_f{frame}", f"tsmp_f{frame}")
        electrons.append(gated_charge(i_fl, tau, t0, t_rel, t_smp) / ELECTRON)
        signals.append(out - dark)
    gain = fit_gain(electrons, signals)
    residuals = [signal - gain * charge for charge, signal in zip(electrons, signals)]
    packet, fs = figures.need(values, "out_f5", "out_f0")
    packet_gain = (packet - dark) / (q_pkt / ELECTRON)
    return {
        "track_err_pct": 100 * max(map(abs, residuals)) / FULL_SCALE,
        "decay_gain_uv_per_e": 1e6 * gain,
        "packet_gain_uv_per_e": 1e6 * packet_gain,
        "gain_ratio_to_packet": gain / packet_gain,
        "full_scale_frame_mv": 1e3 * (fs - dark),
        **{f"gate{delay}_signal_mv": 1e3 * s for delay, s in zip((8, 10, 12), signals)},
        **{f"gate{delay}_electrons": q for delay, q in zip((8, 10, 12), electrons)},
    }


def headroom(values, temp_c):
    tails = figures.need(values, "sa_min_f0", "sb_min_f0")
    vdsat = figures.weak_inversion_vdsat(temp_c)
    return {"tail_vds_min_mv": 1e3 * min(tails), "tail_margin_mv": 1e3 * (min(tails) - vdsat)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    args = parser.parse_args()
    values = figures.differential(figures.read(figures.log_text(args.log)))
    result = {**track(values), **headroom(values, args.temp)}
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    figures.main_guard(main)
