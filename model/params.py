"""Model parameters from the block runs of one corner, written as an include for sh_channel_model.

The pixel and TIA come from the noise deck's frozen states: in reset, the diode differential per current out
of PDA (z_loop_ohm) and the loop's corner (tau_loop_ns); in the clamp, the same (z_clamp_ohm, tau_clamp_ns);
in integration, the column per volt of PDA - PDB (a_col), the share of q/c_pd that PDA - PDB loses for a
charge q into PDA (pdb_follow), the sign of that gain (a_col_real), the node's capacitance (c_pd) and the
column's corner for a charge (tau_col_ns). The noise
deck's post script gives readout_e. The share network, the follower and the hold come from the block bench
benches/blocks/cds_follower.sp: k_sh for both signs, a_sf, the dark frame's pedestal, the time to 0.1%
(t01_ns) and the droop of a held output over 2 us.
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import figures  # noqa: E402

HOLD_TIME = 2e-6
# the column gain follows from a_col, pdb_follow and c_pd; a col_mv_per_fc further off than this means the
# logs do not belong together
GAIN_AGREEMENT = 0.01

NOISE_NAMES = ("c_pd", "pdb_follow", "a_col", "a_col_real", "col_mv_per_fc", "z_loop_ohm", "tau_loop_ns", "z_clamp_ohm",
               "tau_clamp_ns", "tau_col_ns")
SHARE_NAMES = ("k_sh", "k_sh_neg", "a_sf", "pedestal_mv", "t01_ns", "held_mv", "droop_mv")
# a spread from fewer copies is too rough to size anything
SPREAD_LEAST = 8


def positive(name, value):
    if not value > 0:
        raise figures.MissingFigure(f"{name} = {value:g} must be positive")
    return value


def spread(values):
    """Standard deviations of the diode kick at release and of the follower's offset, in volts."""
    kicks, offsets = [], []
    copy = 1
    while f"pda_pre_{copy}" in values:
        pda_pre, pdb_pre, pda_post, pdb_post, outp, outn = figures.need(
            values, f"pda_pre_{copy}", f"pdb_pre_{copy}", f"pda_post_{copy}", f"pdb_post_{copy}",
            f"outp_sf_{copy}", f"outn_sf_{copy}")
        kicks.append((pda_post - pdb_post) - (pda_pre - pdb_pre))
        offsets.append(outp - outn)
        copy += 1
    if len(kicks) < SPREAD_LEAST:
        raise figures.MissingFigure(f"the spread run has {len(kicks)} copies, fewer than {SPREAD_LEAST}")
    return standard_deviation(kicks), standard_deviation(offsets)


def standard_deviation(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def extract(noise, noise_post, share, spread_values):
    c_pd, follow, a_col, a_col_real, col_mv_per_fc, z_loop, tau_loop, z_clamp, tau_clamp, tau_col = figures.need(noise, *NOISE_NAMES)
    (readout_e,) = figures.need(noise_post, "readout_e")
    k_sh, k_sh_neg, a_sf, pedestal_mv, t01_ns, held_mv, droop_mv = figures.need(share, *SHARE_NAMES)

    for name, value in (("c_pd", c_pd), ("a_col", a_col), ("z_loop_ohm", z_loop), ("tau_loop_ns", tau_loop),
                        ("z_clamp_ohm", z_clamp), ("tau_clamp_ns", tau_clamp), ("tau_col_ns", tau_col),
                        ("k_sh", k_sh), ("k_sh_neg", k_sh_neg), ("a_sf", a_sf), ("t01_ns", t01_ns),
                        ("held_mv", held_mv), ("readout_e", readout_e)):
        positive(name, value)
    # the sign of the column's response: the real part at 200 kHz, where the gain is nearly real
    if abs(abs(a_col_real) / a_col - 1) > GAIN_AGREEMENT:
        raise figures.MissingFigure(f"a_col_real = {a_col_real:g} is not nearly real against a_col = {a_col:g}")
    a_col = math.copysign(a_col, a_col_real)

    if not -0.1 < follow < 0.5:
        raise figures.MissingFigure(f"pdb_follow = {follow:g} is outside -0.1 to 0.5")

    # mV/fC equals V/pC: the column volts per coulomb, 1e12 times that
    charge_gain = abs(a_col) * (1 - follow) / c_pd
    if abs(charge_gain / (1e12 * col_mv_per_fc) - 1) > GAIN_AGREEMENT:
        raise figures.MissingFigure(
            f"a_col (1 - pdb_follow) / c_pd = {charge_gain:.4g} V/C disagrees with col_mv_per_fc = {col_mv_per_fc:g} mV/fC")
    if not abs(droop_mv) < held_mv:
        raise figures.MissingFigure(f"droop_mv = {droop_mv:g} is not below held_mv = {held_mv:g}")

    kick_sigma, follower_sigma = spread(spread_values)
    remaining = 1 - droop_mv / held_mv
    tau_droop = -HOLD_TIME / math.log(remaining) if remaining != 1 else 1.0
    return {
        "C_PD": c_pd,
        "FOLLOW": follow,
        "Z_LOOP": z_loop,
        "TAU_LOOP": 1e-9 * tau_loop,
        "Z_CLAMP": z_clamp,
        "TAU_CLAMP": 1e-9 * tau_clamp,
        "A_COL": a_col,
        "TAU_COL": 1e-9 * tau_col,
        "K_SH": (k_sh + k_sh_neg) / 2,
        "A_SF": a_sf,
        "TAU_OUT": 1e-9 * t01_ns / math.log(1000),
        "TAU_DROOP": tau_droop,
        "PEDESTAL": 1e-3 * pedestal_mv,
        "PEDESTAL_SIGMA": math.hypot(a_sf * (k_sh + k_sh_neg) / 2 * abs(a_col) * kick_sigma, follower_sigma),
        "NOISE_E": readout_e,
    }


def svh(params, label):
    lines = [f"// written by model/params.py from the block runs of {label}; do not edit",
             "`define SH_MODEL_PARAMS \\"]
    items = [f"  .{name}({value:.9e})" for name, value in params.items()]
    lines += [item + ", \\" for item in items[:-1]] + [items[-1]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--noise", required=True, help="run.log of benches/noise.sp")
    parser.add_argument("--noise-post", required=True, help="post.log of measure/noise.py")
    parser.add_argument("--share", required=True, help="run.log of benches/blocks/cds_follower.sp")
    parser.add_argument("--spread", required=True, help="run.log of model/spread.sp with its copies")
    parser.add_argument("--label", required=True, help="corner and run, for the header line")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    params = extract(figures.read(figures.log_text(args.noise)), figures.read(figures.log_text(args.noise_post)),
                     figures.read(figures.log_text(args.share)), figures.read(figures.log_text(args.spread)))
    with open(args.output, "w") as stream:
        stream.write(svh(params, args.label))
    for name, value in params.items():
        print(f"{name.lower()} = {value:.6g}")


if __name__ == "__main__":
    figures.main_guard(main)
