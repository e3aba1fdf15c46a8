"""Reading 'name = value' lines that ngspice's .meas writes into a run log."""

import math
import re
import sys

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class MissingFigure(Exception):
    pass


def read(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def differential(values):
    """Adds out_fN = outp_fN - outn_fN wherever both halves were measured."""
    for name in [name for name in values if name.startswith("outp_")]:
        other = "outn_" + name[5:]
        if other in values:
            values["out_" + name[5:]] = values[name] - values[other]
    return values


def weak_inversion_vdsat(temp_c):
    """V_DSAT of a device in weak inversion, 4 kT/q, in volts."""
    return 4 * 8.617333262e-5 * (temp_c + 273.15)


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MissingFigure("missing or failed measures: " + ", ".join(missing))
    return [values[name] for name in names]


def log_text(path):
    try:
        with open(path, errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise MissingFigure(f"cannot read {path}: {error.strerror}") from None


def main_guard(function):
    try:
        function()
    except MissingFigure as error:
        print(f"{sys.argv[0]}: error: {error}", file=sys.stderr)
        sys.exit(1)
