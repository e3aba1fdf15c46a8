"""Readout noise referred to the diode node, from the noise bench's frozen-state .noise runs.

The runs' integrated noise is grouped by block into terms and divided by the output's gain per
electron, the column's gain per charge injected into the diode node (col_mv_per_fc, from the same deck,
with each node at 200 fF) times k_sh A_sf q. The result is an estimate, as ngspice has no periodic noise
analysis.
"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import figures  # noqa: E402

ELECTRON = 1.602176634e-19

STATES = ("reset", "integrate", "clear", "hold")
TERMS = ("pixel", "ota", "hold", "share", "follower", "other")
BLOCK_TERMS = {
    "xpix": "pixel",
    "xtia": "ota",
    "xbias": "ota",
    "xsrt": "hold",
    "xsrb": "hold",
    "xsst": "hold",
    "xssb": "hold",
    "xcds": "share",
    "xsf": "follower",
}
STATE_FIGURES = {
    "reset": "sample_reset_e",
    "integrate": "sample_signal_e",
    "clear": "clear_e",
    "hold": "hold_output_e",
}

# the dark columns sit at VCMO in every state; farther off, a run has found another operating point
COLUMN_CM_LIMIT_MV = 150
# a closed sampler's gate sits about 0.9 VDD above its input; a helper on a missing node leaves it near 0
BOOST_LEAST = 0.6
# the column's charge gain is 35 to 45 mV/fC; a frozen state that lost its loop reads far outside this
COLUMN_GAIN_BAND = (15.0, 70.0)
# while the diodes float, sh_diode_cm holds their common mode, so PDB moves against a charge on PDA
# (pdb_ratio about -0.77 at tt); where PDCM stands still, as with the drive lost, PDB follows the coupling
# (about +0.13). The charge gain for a difference is the same in both, so this checks that the frozen
# integration state has the drive working, as a frame does, and not the gain.
RATIO_MOST = -0.3

TOTAL_LINE = re.compile(r"^\s*onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$")


def read_table(path):
    text = figures.log_text(path)
    total = None
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        match = TOTAL_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise figures.MissingFigure(f"{path}:{number}: can't read '{match[2]}'") from None
        if match[1] is None:
            total = value
        else:
            entries.append((match[1], value))
    if total is None or not entries:
        raise figures.MissingFigure(f"{path}: no integrated noise")
    return total, sources_of(entries, total, path)


def sources_of(entries, total, path):
    # ngspice lists each device's total beside its sources, and for OSDI models that total can be
    # wrong, so only the sources are summed and checked against the run's own total
    parents = set()
    for name, _ in entries:
        parents.update(name[:i] for i, char in enumerate(name) if char == "_")
    sources = [(name, value) for name, value in entries if name not in parents]
    for name, value in sources + [("the total", total)]:
        if not math.isfinite(value) or value < 0:
            raise figures.MissingFigure(f"{path}: {name} is {value} V")
    summed = math.sqrt(sum(value * value for _, value in sources))
    if abs(summed - total) > 1e-3 * total:
        raise figures.MissingFigure(f"{path}: sources add up to {summed:.6g} V, the run's total is {total:.6g} V")
    return sources


def term_of(name):
    path = name.split(".")
    if len(path) >= 3 and path[1] == "xch":
        return BLOCK_TERMS.get(path[2], "other")
    return "other"


def state_weights(k_sh, a_sf):
    # both samples reach the output through k_sh A_sf, and the CLR kT/C frozen on GP and GN through
    # A_sf and the share's attenuation, C_G / 2 over C_S + C_R + C_G / 2, which is 1 - 2 k_sh
    if not 0 < k_sh < 0.5:
        raise figures.MissingFigure(f"k_sh = {k_sh:g} is outside 0 to 0.5")
    return {
        "reset": (k_sh * a_sf) ** 2,
        "integrate": (k_sh * a_sf) ** 2,
        "clear": (a_sf * (1 - 2 * k_sh)) ** 2,
        "hold": 1.0,
    }


def check_operating_point(values):
    for name in ("col_cm_reset_mv", "col_cm_integrate_mv"):
        (offset,) = figures.need(values, name)
        if abs(offset) > COLUMN_CM_LIMIT_MV:
            raise figures.MissingFigure(f"{name} = {offset:g}: the columns are off VCMO, not the frame's operating point")
    for name in ("boost_reset", "boost_integrate"):
        (boost,) = figures.need(values, name)
        if boost < BOOST_LEAST:
            raise figures.MissingFigure(f"{name} = {boost:g} of VDD: the closed samplers' gates are not boosted")
    (ratio,) = figures.need(values, "pdb_ratio")
    if not ratio < RATIO_MOST:
        raise figures.MissingFigure(f"pdb_ratio = {ratio:g}, not below {RATIO_MOST:g}: the diodes' common mode is not held")
    (gain,) = figures.need(values, "col_mv_per_fc")
    if not COLUMN_GAIN_BAND[0] <= gain <= COLUMN_GAIN_BAND[1]:
        raise figures.MissingFigure(f"col_mv_per_fc = {gain:g}: not the column's gain, the frozen state is wrong")


def readout(values, tables):
    check_operating_point(values)
    col_mv_per_fc, k_sh, a_sf = figures.need(values, "col_mv_per_fc", "k_sh", "a_sf")
    if min(col_mv_per_fc, a_sf) <= 0:
        raise figures.MissingFigure("col_mv_per_fc and a_sf must be above zero")
    weights = state_weights(k_sh, a_sf)
    gain = col_mv_per_fc * 1e12 * k_sh * a_sf * ELECTRON

    terms = dict.fromkeys(TERMS, 0.0)
    result = {}
    for state in STATES:
        total, sources = tables[state]
        result[STATE_FIGURES[state]] = math.sqrt(weights[state]) * total / gain
        for name, value in sources:
            terms[term_of(name)] += weights[state] * value * value

    for term in TERMS:
        result[f"noise_{term}_e"] = math.sqrt(terms[term]) / gain
    result["readout_e"] = math.sqrt(sum(terms.values())) / gain
    result["gain_uv_per_e"] = 1e6 * gain
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    values = figures.read(figures.log_text(os.path.join(args.folder, "run.log")))
    tables = {state: read_table(os.path.join(args.folder, f"noise_{state}.txt")) for state in STATES}
    for name, value in readout(values, tables).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    figures.main_guard(main)
