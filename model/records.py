"""The model's long records as a reStructuredText page.

Reads the logs that `make records` leaves (linearity.log, lifetime.log, noise.log from
model/sh_records_tb.sv) and the parameters they ran on, and writes each record with its verdict: the
linearity against the nonlinearity row, the noise histogram's spread against the .noise estimate that sized
it, within three times the statistical error of the spread, and the gain against lifetime as a table.
"""

import argparse
import math
import os
import re
import sys
import textwrap

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import figures  # noqa: E402

INL_LIMIT_PCT = 0.5
LIFETIME_LINE = re.compile(r"^lifetime_ns (\S+) light_ns (\S+) i_fl_ua (\S+) ratio (\S+)$")
HELD_LINE = re.compile(r"^frame (\d+) held_mv (\S+)$")
PARAM_LINE = re.compile(r"^\s*\.([A-Z_]+)\(([-+0-9.eE]+)\)")


def read_params(path):
    values = {}
    for line in figures.log_text(path).splitlines():
        match = PARAM_LINE.match(line)
        if match:
            values[match[1]] = float(match[2])
    if "NOISE_E" not in values:
        raise figures.MissingFigure(f"{path} has no NOISE_E")
    return values


def lifetimes(text):
    rows = []
    for line in text.splitlines():
        match = LIFETIME_LINE.match(line.strip())
        if match:
            try:
                rows.append(tuple(float(field) for field in match.groups()))
            except ValueError:
                raise figures.MissingFigure(f"garbled lifetime line: {line.strip()}") from None
    if not rows:
        raise figures.MissingFigure("the lifetime record has no points")
    return rows


def noise_spread(text, frames):
    held = []
    for line in text.splitlines():
        match = HELD_LINE.match(line.strip())
        if match:
            held.append(float(match[2]))
    if len(held) != frames or frames < 2:
        raise figures.MissingFigure(f"the noise record lists {len(held)} frames, its summary {frames}")
    mean = sum(held) / frames
    return math.sqrt(sum((value - mean) ** 2 for value in held) / (frames - 1))


def evaluate(linearity, lifetime, noise, params):
    inl, full_scale, points = figures.need(figures.read(linearity), "inl_pct", "full_scale_fc", "points")
    summary = figures.read(noise)
    frames, sigma_mv, gain, noise_e = figures.need(summary, "frames", "sigma_mv", "gain_uv_per_e", "noise_e")
    frames = int(frames)
    if abs(noise_spread(noise, frames) / sigma_mv - 1) > 1e-3:
        raise figures.MissingFigure("the noise record's summary disagrees with its frames")
    tolerance = 3 / math.sqrt(2 * (frames - 1))
    return {
        "inl_pct": inl,
        "points": int(points),
        "full_scale_fc": full_scale,
        "inl_met": inl <= INL_LIMIT_PCT,
        "lifetimes": lifetimes(lifetime),
        "frames": frames,
        "sigma_mv": sigma_mv,
        "noise_e": noise_e,
        "noise_estimate_e": params["NOISE_E"],
        "noise_tolerance": tolerance,
        "noise_met": abs(noise_e / params["NOISE_E"] - 1) <= tolerance,
        "gain_uv_per_e": gain,
    }


def page(result, label):
    verdict = {True: "met", False: "missed"}
    lines = [
        ".. written by model/records.py from `make records`; do not edit",
        "",
        "Model records",
        "=============",
        "",
        *textwrap.wrap(f"These records ran on the real-number model ({label}), driven by the sequencer in Icarus. "
                       "The model is linear, so the linearity record checks the sequencing and scaling over 64 "
                       "points and not the transistors' curvature, which the linearity bench measures.", 108),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Record",
        "     - Result",
        "     - Check",
        "     - Verdict",
        "   * - Linearity, 64 charge packets from -150 to +150 mV held",
        f"     - {result['inl_pct']:.4f} %FS, full scale {result['full_scale_fc']:.3f} fC",
        f"     - at most {INL_LIMIT_PCT} %FS",
        f"     - {verdict[result['inl_met']]}",
        f"   * - Noise, {result['frames']} dark frames",
        f"     - {result['noise_e']:.1f} e- rms ({result['sigma_mv']:.4f} mV at {result['gain_uv_per_e']:.4f} uV/e-)",
        f"     - the .noise estimate {result['noise_estimate_e']:.1f} e- within {100 * result['noise_tolerance']:.1f}%",
        f"     - {verdict[result['noise_met']]}",
        "",
        "Gain against lifetime: the decay's gain per electron gated between release and the signal sample,",
        "over a charge packet's, at gate delay 8. The light arrives six lifetimes before release, but not before",
        "the laser marker's clock. Below about 5 ns the drift current that gives 5 fC in the gate is far more",
        "than the reset loop holds in its linear range, so those ratios are the model's linear extrapolation.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Lifetime (ns)",
        "     - Light after frame start (ns)",
        "     - Drift current (uA)",
        "     - Ratio to a packet",
    ]
    for tau, light, current, ratio in result["lifetimes"]:
        lines += [f"   * - {tau:g}", f"     - {light:g}", f"     - {current:.4g}", f"     - {ratio:.4f}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the folder of linearity.log, lifetime.log and noise.log")
    parser.add_argument("--params", required=True, help="the sh_model_params.svh the records ran on")
    parser.add_argument("--label", default="committed parameters of tt")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    texts = [figures.log_text(os.path.join(args.folder, f"{name}.log")) for name in ("linearity", "lifetime", "noise")]
    result = evaluate(*texts, read_params(args.params))
    with open(args.output, "w") as stream:
        stream.write(page(result, args.label))
    print(f"inl_pct = {result['inl_pct']:.6g}")
    print(f"noise_e = {result['noise_e']:.6g}")
    print(f"noise_estimate_e = {result['noise_estimate_e']:.6g}")


if __name__ == "__main__":
    figures.main_guard(main)
