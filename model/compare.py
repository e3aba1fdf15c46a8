"""The model against the transistors on the model bench's frames.

Both logs hold the held output of a dark frame (out_f0), of a charge packet after release (out_f1) and of a
gated decay (out_f2), with the decay's light and the times of its release and signal sample. The conversion
gain is the packet's output less the dark frame's, per electron. The decay's gain is its output less the
dark frame's, per electron of drift charge between release and signal sample (measure/decay.py's
gated_charge), and its ratio to the packet's gain shows the charge that the reset loop holds at release.
The model's log also has a decay at a shorter lifetime (out_f3), which only the model runs here.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import figures  # noqa: E402
from measure.decay import ELECTRON, gated_charge  # noqa: E402


def packet_gain(values):
    dark, packet, q_pkt = figures.need(values, "out_f0", "out_f1", "q_pkt_c")
    return (packet - dark) / (q_pkt / ELECTRON)


def decay_ratio(values, frame, i_fl_name, tau_name):
    dark, out, i_fl, tau, t0, t_rel, t_smp = figures.need(
        values, "out_f0", f"out_f{frame}", i_fl_name, tau_name, f"t0_f{frame}", f"trel_f{frame}", f"tsmp_f{frame}")
    electrons = gated_charge(i_fl, tau, t0, t_rel, t_smp) / ELECTRON
    return (out - dark) / electrons / packet_gain(values)


def compare(model, transistors):
    model_gain = packet_gain(model)
    transistor_gain = packet_gain(transistors)
    if transistor_gain == 0:
        raise figures.MissingFigure("the transistor frames show no gain")
    return {
        "gain_err_pct": 100 * abs(model_gain / transistor_gain - 1),
        "model_uv_per_e": 1e6 * model_gain,
        "transistor_uv_per_e": 1e6 * transistor_gain,
        "decay_ratio_model": decay_ratio(model, 2, "i_fl_a", "tau_fl_s"),
        "decay_ratio_transistor": decay_ratio(transistors, 2, "i_fl_a", "tau_fl_s"),
        "decay_ratio_model_short": decay_ratio(model, 3, "i_fl_b", "tau_fl_b_s"),
        "tau_short_ns": 1e9 * figures.need(model, "tau_fl_b_s")[0],
        "dark_model_mv": 1e3 * figures.need(model, "out_f0")[0],
        "dark_transistor_mv": 1e3 * figures.need(transistors, "out_f0")[0],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("model", help="the model's frames (model/sh_model_frames_tb.sv)")
    parser.add_argument("transistors", help="run.log of model/frame.sp")
    args = parser.parse_args()
    result = compare(figures.differential(figures.read(figures.log_text(args.model))),
                     figures.differential(figures.read(figures.log_text(args.transistors))))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    figures.main_guard(main)
