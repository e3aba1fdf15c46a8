"""Writes the synthetic linearity logs used by tests/test_measure.py (run from the project root).

straight.log lies on out = -11 mV/fC q + 2 mV exactly, with frame 0 at q_fs and frames 1 to 9 at
(k - 5)/4 of it; bowed.log adds +0.3 mV at the middle packet (frame 5, no charge) only. The headroom lines
give the tails 150 mV and M1 200 mV at their lowest, and the column 0.76 and 0.34 V at its extremes.
"""

Q_FS = 13.6e-15
SLOPE, OFFSET = -11e-3 / 1e-15, 2e-3


def lines(bump=0.0):
    out = []
    for k in range(10):
        q = Q_FS if k == 0 else (k - 5) / 4 * Q_FS
        value = SLOPE * q + OFFSET + (bump if k == 5 else 0.0)
        out += [f"q_f{k} = {q:.9e}", f"outp_f{k} = {0.5 + value / 2:.9e}", f"outn_f{k} = {0.5 - value / 2:.9e}"]
    for k in (1, 9):
        out += [f"sa_min_f{k} = 0.150", f"sb_min_f{k} = 0.160", f"m1a_vds_min_f{k} = 0.200", f"m1b_vds_min_f{k} = 0.210"]
        out += [f"cola_max_f{k} = 0.760", f"colb_max_f{k} = 0.750", f"cola_min_f{k} = 0.345", f"colb_min_f{k} = 0.340"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    open("tests/cases/linearity/straight.log", "w").write(lines())
    open("tests/cases/linearity/bowed.log", "w").write(lines(0.3e-3))
    open("tests/cases/linearity/missing.log", "w").write("".join(l + "\n" for l in lines().splitlines() if not l.startswith("outn_f6")))
