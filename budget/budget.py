#!/usr/bin/env python3
"""Readout noise estimates of shutterhold, referred to the photodiode node."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

k = 1.380649e-23  # J/K
q = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15
TNOM = 27.0

# cap_cmim, from capacitors_mod.lib (cmim_core) and cornerCAP.lib
CMIM_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}  # F/um2
CMIM_PERIMETER = 40e-18  # F/um, the same at every corner
CMIM_TC1 = 3.6e-6
CMIM_TC2 = 2e-9

# rppd, from resistors_mod.lib (r3_cmc) and cornerRES.lib
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}  # Ohm/sq
RPPD_WIDTH_OFFSET = 0.006e-6  # m, added by the subcircuit and again by the model (xw)
RPPD_KAPPA = 1.85
RPPD_BEND_SPACING = 0.18e-6  # m, the subcircuit's ps
RPPD_CONTACT = 35e-6  # Ohm m, rzspec: each of the two contacts is rzspec / w
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_TC1_CONTACT = -950e-6

PROCESS_CORNERS = ("typ", "bcs", "wcs")
GAMMA_DEFAULT = 2.0 / 3.0

# op file names
OP_POSITIVE = ("c_pd", "gm_pix", "a_col", "k_sh", "a_sf", "c_load")
OP_NONNEGATIVE = ("gm_tail", "gm_ota", "gm_fold_n", "gm_fold_p", "gm_src", "gm_cmfb")
OP_REQUIRED = ("temp",) + OP_POSITIVE + OP_NONNEGATIVE
# gm_sf is checked but not used, see follower_term
OP_OPTIONAL = ("gamma", "gm_sf")
# degeneration of the column sources; the sources as drawn have none
OP_OPTIONAL_NONNEGATIVE = ("r_src",)
OP_CORNER_NAMES = ("cap", "res")

NOISE_NAMES = (
    "noise_pixel_e",
    "noise_ota_e",
    "noise_hold_e",
    "noise_share_e",
    "noise_follower_e",
    "readout_e",
)

TERMS = (
    ("pixel", "pixel pair, rppd and tails", "noise_pixel_e"),
    ("ota", "OTA, column sources and CMFB", "noise_ota_e"),
    ("hold", "kT/C of C_R and C_S", "noise_hold_e"),
    ("share", "share and CLR kT/C", "noise_share_e"),
    ("follower", "follower and its load", "noise_follower_e"),
)

SPICE_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
SPICE_NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE
)


class BudgetError(Exception):
    pass


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


# kit devices

def cmim_capacitance(width, length, multiplier, corner, temp_c):
    w_um = width * 1e6
    l_um = length * 1e6
    c_nominal = CMIM_AREA[corner] * w_um * l_um + 2 * CMIM_PERIMETER * (w_um + l_um)
    dt = temp_c - TNOM
    return multiplier * c_nominal * (1 + CMIM_TC1 * dt + CMIM_TC2 * dt**2)


def rppd_resistance(width, length, bends, bend_spacing, multiplier, corner, temp_c):
    # zero-bias value: r3_cmc's depletion factor cancels there, as ngspice confirms
    width_sub = width + RPPD_WIDTH_OFFSET
    length_eff = (bends + 1) * length + (2 / RPPD_KAPPA * width_sub + bend_spacing) * bends
    width_eff = width_sub + RPPD_WIDTH_OFFSET
    dt = temp_c - TNOM
    body = RPPD_SHEET[corner] * length_eff / width_eff * (1 + dt * (RPPD_TC1 + dt * RPPD_TC2))
    contacts = 2 * RPPD_CONTACT / width * (1 + dt * RPPD_TC1_CONTACT)
    return (body + contacts) / multiplier


# netlist

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict
    where: str

    def error(self, problem):
        return BudgetError(f"{self.where}: {self.name} {problem}")

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise self.error(f"has no {key}=")
            return default
        text = self.params[key]
        try:
            return spice_number(text)
        except ValueError:
            raise self.error(f"{key}={text} is not a number") from None

    def check(self, model, node_count, params):
        if self.model != model:
            raise self.error(f"is a {self.model}, not a {model}")
        if len(self.nodes) != node_count:
            raise self.error(f"has {len(self.nodes)} nodes, {model} has {node_count}")
        unknown = set(self.params) - set(params)
        if unknown:
            raise self.error(f"has unexpected {', '.join(sorted(unknown))}")


@dataclass
class Subcircuit:
    name: str
    where: str
    instances: list


def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r";|\s\$", line, maxsplit=1)[0].strip()


def logical_lines(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: can't read netlist ({error})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = strip_comment(raw)
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise BudgetError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def parse_instance(tokens, where):
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise BudgetError(f"{where}: can't parse '{token}' in {tokens[0]}")
            if key.lower() in params:
                raise BudgetError(f"{where}: {tokens[0]} gives {key} twice")
            params[key.lower()] = value
        elif params:
            raise BudgetError(f"{where}: can't parse {tokens[0]}: '{token}' follows its parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise BudgetError(f"{where}: can't parse {tokens[0]}: no subcircuit name")
    return Instance(positional[0], positional[1:-1], positional[-1].lower(), params, where)


def read_netlists(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise BudgetError(f"{where}: .subckt {current.name} ({current.where}) has no .ends")
                if len(tokens) < 2:
                    raise BudgetError(f"{where}: .subckt without a name")
                name = tokens[1].lower()
                if name in subcircuits:
                    first = subcircuits[name].where
                    raise BudgetError(f"{where}: .subckt {name} also defined at {first}")
                current = Subcircuit(name, where, [])
            elif keyword == ".ends":
                if current is None:
                    raise BudgetError(f"{where}: .ends without .subckt")
                if len(tokens) > 1 and tokens[1].lower() != current.name:
                    raise BudgetError(f"{where}: .ends {tokens[1]} closes .subckt {current.name}")
                subcircuits[current.name] = current
                current = None
            elif current is not None and not re.fullmatch(r"[a-z.][^=]*", keyword):
                raise BudgetError(f"{where}: can't parse '{line}' in .subckt {current.name}")
            elif current is not None and keyword.startswith("x"):
                current.instances.append(parse_instance(tokens, where))
        if current is not None:
            raise BudgetError(f"{path}: .subckt {current.name} ({current.where}) has no .ends")
    return subcircuits


def role_stem(instance_name):
    # xschem prefixes X to the schematic name, so XCR1 and XXCR1 both mean CR1
    return instance_name.upper().lstrip("X")


@dataclass
class Group:
    label: str
    prefix: str
    instances: list


def capacitor_groups(subcircuit, prefixes, optional=()):
    # longer prefixes first (CSH before CS); dummies (XCD*) and CMFB refresh caps match none
    groups = {prefix: Group(f"X{prefix}*", prefix, []) for prefix in prefixes}
    for instance in subcircuit.instances:
        stem = role_stem(instance.name)
        prefix = next((p for p in prefixes if stem.startswith(p)), None)
        if prefix is None:
            continue
        instance.check("cap_cmim", 2, ("w", "l", "m", "ic", "mm_ok"))
        groups[prefix].instances.append(instance)
    for group in groups.values():
        if not group.instances and group.prefix not in optional:
            raise BudgetError(f"{subcircuit.where}: {subcircuit.name} has no {group.label}")
    return groups


def degeneration_resistors(subcircuit):
    # one XRDEG between the sources, or two halves in series with the midpoint between them
    found = [i for i in subcircuit.instances if role_stem(i.name) in ("RDEG", "RDEGA", "RDEGB")]
    stems = sorted(role_stem(i.name) for i in found)
    if stems not in (["RDEG"], ["RDEGA", "RDEGB"]):
        raise BudgetError(f"{subcircuit.where}: {subcircuit.name} has {', '.join(stems) or 'no'} XRDEG, "
                          "needs XRDEG or XRDEGA and XRDEGB")
    for resistor in found:
        resistor.check("rppd", 3, ("w", "l", "m", "b", "ps", "mm_ok"))
    return found


@dataclass
class Netlist:
    reset: Group
    sample: Group
    share: Group
    feedback: Group
    input: Group
    sense: Group
    bandwidth: Group
    degeneration: list


def read_netlist(paths):
    subcircuits = read_netlists(paths)
    files = ", ".join(str(p) for p in paths)
    for name in ("sh_pixel_gm", "sh_tia", "sh_cds"):
        if name not in subcircuits:
            raise BudgetError(f"{files}: no .subckt {name}")
    cds = capacitor_groups(subcircuits["sh_cds"], ("CSH", "CS", "CR"))
    # CMFB sense caps from each column to CMC, and an optional cap across the columns
    tia = capacitor_groups(subcircuits["sh_tia"], ("CBW", "CF", "CA", "CC"), optional=("CBW",))
    return Netlist(
        reset=cds["CR"],
        sample=cds["CS"],
        share=cds["CSH"],
        feedback=tia["CF"],
        input=tia["CA"],
        sense=tia["CC"],
        bandwidth=tia["CBW"],
        degeneration=degeneration_resistors(subcircuits["sh_pixel_gm"]),
    )


@dataclass
class Network:
    c_r: float
    c_s: float
    c_sh: float  # per side
    c_f: float  # per side
    c_a: float  # per side
    c_cc: float  # per side, to the CMFB node
    c_bw: float  # across the columns
    r_deg: float


def group_capacitance(group, corner, temp_c):
    return sum(
        cmim_capacitance(i.number("w"), i.number("l"), i.number("m", 1.0), corner, temp_c)
        for i in group.instances
    )


def network_at(netlist, cap_corner, res_corner, temp_c):
    r_deg = sum(
        rppd_resistance(
            resistor.number("w"),
            resistor.number("l"),
            resistor.number("b", 0.0),
            resistor.number("ps", RPPD_BEND_SPACING),
            resistor.number("m", 1.0),
            res_corner,
            temp_c,
        )
        for resistor in netlist.degeneration
    )
    # the share, feedback and input capacitors are listed for both sides together
    return Network(
        c_r=group_capacitance(netlist.reset, cap_corner, temp_c),
        c_s=group_capacitance(netlist.sample, cap_corner, temp_c),
        c_sh=group_capacitance(netlist.share, cap_corner, temp_c) / 2,
        c_f=group_capacitance(netlist.feedback, cap_corner, temp_c) / 2,
        c_a=group_capacitance(netlist.input, cap_corner, temp_c) / 2,
        c_cc=group_capacitance(netlist.sense, cap_corner, temp_c) / 2,
        c_bw=group_capacitance(netlist.bandwidth, cap_corner, temp_c),
        r_deg=r_deg,
    )


# op and noise files

def name_value_lines(path, kind):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: can't read {kind} file ({error})") from None
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*", line)
        if match:
            yield number, match.group(1).lower(), match.group(2)


def read_op(path):
    op = {}
    for number, name, text in name_value_lines(path, "op"):
        if name not in OP_REQUIRED + OP_OPTIONAL + OP_OPTIONAL_NONNEGATIVE + OP_CORNER_NAMES:
            continue
        if name in op:
            raise BudgetError(f"{path}:{number}: {name} given twice")
        if name in OP_CORNER_NAMES:
            if text.lower() not in PROCESS_CORNERS:
                raise BudgetError(f"{path}:{number}: {name} = {text} is not typ, bcs or wcs")
            op[name] = text.lower()
            continue
        try:
            value = spice_number(text)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {name} = {text} is not a number") from None
        if name in OP_NONNEGATIVE + OP_OPTIONAL_NONNEGATIVE and value < 0:
            raise BudgetError(f"{path}:{number}: {name} = {text} is negative")
        if name in OP_POSITIVE + OP_OPTIONAL and value <= 0:
            raise BudgetError(f"{path}:{number}: {name} = {text} must be above zero")
        if name == "temp" and value <= -ZERO_CELSIUS:
            raise BudgetError(f"{path}:{number}: temp = {text} is below absolute zero")
        op[name] = value
    missing = [name for name in OP_REQUIRED if name not in op]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    op.setdefault("gamma", GAMMA_DEFAULT)
    op.setdefault("r_src", 0.0)
    return op


def read_noise(path):
    figures = {}
    for number, name, text in name_value_lines(path, "noise"):
        if name not in NOISE_NAMES:
            continue
        if name in figures:
            raise BudgetError(f"{path}:{number}: {name} given twice")
        try:
            value = spice_number(text)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {name} = {text} is not a number") from None
        if value < 0:
            raise BudgetError(f"{path}:{number}: {name} = {text} is negative")
        figures[name] = value
    missing = [name for name in NOISE_NAMES if name not in figures]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    return figures


# noise terms, each a mean-square differential voltage at the diode nodes (V^2)

# gamma defaults to the strong-inversion 2/3. in weak inversion the drain noise is 2 q I_D,
# gamma = n/2 on g_m (1/2 on the source transconductance), and the op file sets gamma.

def thermal_energy(op):
    return k * (op["temp"] + ZERO_CELSIUS)


def pixel_gm(op, net):
    # differential output current over differential diode voltage, rppd between the sources
    gm = op["gm_pix"]
    return 2 * gm / (2 + gm * net.r_deg)


def column_load(c_sampling, net):
    # differential mode: the floating caps count twice, C_F reaches ground through C_A, and CMC
    # does not move
    series = net.c_f * net.c_a / (net.c_f + net.c_a)
    return 2 * c_sampling + 2 * net.c_bw + series + net.c_cc


def noise_bandwidth(op, net):
    # both CDS samples are counted as open-loop column samples, C_R loading the reset one
    # and C_S the signal one. the reset sample is really taken in active reset, which lowers
    # its share, and device and wire capacitance are left out, so this errs high.
    r_col = op["a_col"] / pixel_gm(op, net)
    return sum(1 / (4 * r_col * column_load(c, net)) for c in (net.c_r, net.c_s))


def pixel_pair_term(op, net):
    kt = thermal_energy(op)
    gamma = op["gamma"]
    r_deg = net.r_deg
    m1_pair = 2 * 4 * kt * gamma / op["gm_pix"]
    degeneration = 4 * kt * r_deg
    # a tail's current splits between the sources and reaches the output as i R/2 at the input
    tails = 2 * 4 * kt * gamma * op["gm_tail"] * (r_deg / 2) ** 2
    return (m1_pair + degeneration + tails) * noise_bandwidth(op, net)


def column_noise_conductance(op):
    gamma = op["gamma"]
    gm_src = op["gm_src"]
    r_src = op["r_src"]
    # degenerated source: channel and rppd noise both, (gamma gm + gm^2 R) / (1 + gm R)^2
    source = (gamma * gm_src + gm_src**2 * r_src) / (1 + gm_src * r_src) ** 2
    return gamma * (op["gm_ota"] + op["gm_fold_n"] + op["gm_fold_p"] + op["gm_cmfb"]) + source


def ota_term(op, net):
    # noise conductance per column node as in A 0.18-um CMOS Array Sensor for Integrated
    # Time-Resolved Fluorescence Detection, Section IV, Eq. 15 and 16, here on two column
    # nodes and referred to the diodes through G_m of the pixel
    kt = thermal_energy(op)
    g_noise = column_noise_conductance(op)
    return 2 * 4 * kt * g_noise / pixel_gm(op, net) ** 2 * noise_bandwidth(op, net)


def hold_term(op, net):
    # each floating cap holds kT/C across it after its two switches open
    kt = thermal_energy(op)
    return (kt / net.c_r + kt / net.c_s) / op["a_col"] ** 2


def share_term(op, net):
    # CLR opens with SH still off, so each G node keeps kT C_SH of charge, which SH then
    # spreads over C_SH + 2 (C_R + C_S). the share switches stay on through the hold, and
    # their noise is taken as kT over the differential capacitance at G.
    kt = thermal_energy(op)
    c_floating = net.c_r + net.c_s
    clear = 2 * kt * net.c_sh / (net.c_sh + 2 * c_floating) ** 2
    share = kt / (c_floating + net.c_sh / 2)
    return (clear + share) / (op["k_sh"] * op["a_col"]) ** 2


def follower_term(op):
    # the follower leaves gamma kT/C_L on its load through its own 1/gm_sf and the sink adds
    # its share, about kT/C_L on each output in all. sampled once, so not doubled by CDS.
    kt = thermal_energy(op)
    return 2 * kt / op["c_load"] / (op["a_sf"] * op["k_sh"] * op["a_col"]) ** 2


def electrons(mean_square, c_pd):
    return c_pd * math.sqrt(mean_square) / q


@dataclass
class CornerResult:
    name: str
    op: dict
    cap: str
    res: str
    net: Network
    terms: dict  # e- rms
    total: float
    noise: dict


def evaluate(name, op, cap, res, netlist, noise):
    net = network_at(netlist, cap, res, op["temp"])
    mean_squares = {
        "pixel": pixel_pair_term(op, net),
        "ota": ota_term(op, net),
        "hold": hold_term(op, net),
        "share": share_term(op, net),
        "follower": follower_term(op),
    }
    terms = {key: electrons(value, op["c_pd"]) for key, value in mean_squares.items()}
    total = electrons(sum(mean_squares.values()), op["c_pd"])
    return CornerResult(name, op, cap, res, net, terms, total, noise)


def worst_corner(results):
    # sorted first, so equal totals resolve by name and not by argument order
    return max(sorted(results), key=lambda name: results[name].total)


# output

def quantities(result):
    net = result.net
    op = result.op
    return [
        ("C_R", f"{net.c_r * 1e15:.2f} fF"),
        ("C_S", f"{net.c_s * 1e15:.2f} fF"),
        ("C_SH per side", f"{net.c_sh * 1e15:.2f} fF"),
        ("C_F per side", f"{net.c_f * 1e15:.2f} fF"),
        ("C_A per side", f"{net.c_a * 1e15:.2f} fF"),
        ("CMFB sense per side", f"{net.c_cc * 1e15:.2f} fF"),
        ("C_BW across the columns", f"{net.c_bw * 1e15:.2f} fF"),
        ("R_deg", f"{net.r_deg / 1e3:.4f} kOhm"),
        ("G_m,pix", f"{pixel_gm(op, net) * 1e6:.2f} uS"),
        ("column load, reset sample", f"{column_load(net.c_r, net) * 1e15:.2f} fF"),
        ("column load, signal sample", f"{column_load(net.c_s, net) * 1e15:.2f} fF"),
        ("noise conductance per column node", f"{column_noise_conductance(op) * 1e3:.4f} mS"),
    ]


def term_rows(result):
    rows = []
    for key, label, noise_name in TERMS:
        rows.append((label, result.terms[key], result.noise.get(noise_name)))
    rows.append(("sum of squares", result.total, result.noise.get("readout_e")))
    return rows


def ratio_text(estimate, simulated):
    if simulated is None:
        return "-"
    if estimate == 0:
        return "inf" if simulated else "-"
    return f"{simulated / estimate:.3f}"


def text_report(results, worst):
    lines = []
    for name in results:
        result = results[name]
        lines.append(
            f"corner {name}: {result.op['temp']:g} C, cap {result.cap}, res {result.res}, "
            f"gamma {result.op['gamma']:.3f}"
        )
        lines.append("")
        for label, value in quantities(result):
            lines.append(f"  {label:<36}{value:>14}")
        lines.append("")
        header = ("term", "estimate (e-)", ".noise (e-)", ".noise/estimate")
        lines.append("  {:<36}{:>14}{:>14}{:>17}".format(*header))
        for label, estimate, simulated in term_rows(result):
            simulated_text = "-" if simulated is None else f"{simulated:.1f}"
            ratio = ratio_text(estimate, simulated)
            lines.append(f"  {label:<36}{estimate:>14.1f}{simulated_text:>14}{ratio:>17}")
        lines.append("")
    lines.append("Estimates are hand formulas at each corner's operating point, not simulations.")
    lines.append(f"budget_total_e = {results[worst].total:.1f}")
    lines.append(f"worst_corner = {worst}")
    return "\n".join(lines) + "\n"


def markdown_report(results, worst):
    lines = [
        "| Corner | Term | Estimate (e- rms) | .noise (e- rms) | .noise / estimate |",
        "|---|---|---|---|---|",
    ]
    for name in results:
        for label, estimate, simulated in term_rows(results[name]):
            simulated_text = "" if simulated is None else f"{simulated:.1f}"
            ratio = ratio_text(estimate, simulated)
            ratio = "" if ratio == "-" else ratio
            lines.append(f"| {name} | {label} | {estimate:.1f} | {simulated_text} | {ratio} |")
    lines.append("")
    lines.append(f"The largest estimated total is {results[worst].total:.1f} e- rms, at {worst}.")
    return "\n".join(lines) + "\n"


# command line

def corner_files(items, option):
    files = {}
    for item in items:
        name, separator, path = item.partition("=")
        if not separator or not re.fullmatch(r"[A-Za-z0-9_.-]+", name) or not path:
            raise BudgetError(f"{option} {item}: expected CORNER=FILE")
        if name in files:
            raise BudgetError(f"{option} {item}: corner {name} given twice")
        files[name] = Path(path)
    return files


def process_corner(op, option_value, key, path):
    from_file = op.get(key)
    if from_file and option_value and from_file != option_value:
        raise BudgetError(f"{path}: {key} = {from_file} but --{key} {option_value}")
    chosen = from_file or option_value
    if not chosen:
        raise BudgetError(f"{path}: no {key} line and no --{key}")
    return chosen


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", nargs="+", action="extend", required=True, metavar="FILE")
    parser.add_argument("--op", nargs="+", action="extend", required=True, metavar="CORNER=FILE")
    parser.add_argument("--noise", nargs="+", action="extend", default=[], metavar="CORNER=FILE")
    parser.add_argument("--cap", choices=PROCESS_CORNERS)
    parser.add_argument("--res", choices=PROCESS_CORNERS)
    parser.add_argument("--markdown", metavar="FILE")
    return parser.parse_args(argv)


def run(arguments):
    netlist = read_netlist([Path(p) for p in arguments.netlist])
    op_files = corner_files(arguments.op, "--op")
    noise_files = corner_files(arguments.noise, "--noise")
    for name in noise_files:
        if name not in op_files:
            raise BudgetError(f"--noise {name}={noise_files[name]}: no --op for corner {name}")

    results = {}
    for name, path in op_files.items():
        op = read_op(path)
        cap = process_corner(op, arguments.cap, "cap", path)
        res = process_corner(op, arguments.res, "res", path)
        noise = read_noise(noise_files[name]) if name in noise_files else {}
        results[name] = evaluate(name, op, cap, res, netlist, noise)

    worst = worst_corner(results)
    if arguments.markdown:
        try:
            Path(arguments.markdown).write_text(markdown_report(results, worst))
        except OSError as error:
            raise BudgetError(f"{arguments.markdown}: can't write ({error.strerror})") from None
    sys.stdout.write(text_report(results, worst))


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        run(arguments)
    except BudgetError as error:
        print(f"budget.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
