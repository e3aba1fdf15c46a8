"""Largest voltage between any two terminals of every MOS device of a simulated run.

Reads a run folder as signoff leaves it: run.sp (with its .include of cells.spice) and a raw file that the
deck wrote with every node voltage. The netlist is flattened down to the kit's MOS devices, standard cells
included, and each device gets the largest |V_GS|, |V_GD| and |V_DS| over the record. The bulk is left
out. Devices are printed worst first, then the worst device of each cell, then every device above the
limit. A subcircuit that is neither in the netlist nor a known kit passive, a device node with no saved
voltage, and a raw file cut short or garbled are errors, so that no device is silently left out.
"""

import argparse
import os
import re
import sys
from array import array
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import figures  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# the kit's subcircuits with no MOS gate in them: passives, diodes, taps and pads
KIT_PASSIVES = {"cap_cmim", "cap_rfcmim", "cparasitic", "rppd", "rhigh", "rsil", "rparasitic", "ntap1", "ptap1",
                "dantenna", "dpantenna", "ddnwpsub", "dpwdnw", "isolbox", "schottky_nbl1", "bondpad",
                "sg13_hv_svaricap"}
GROUND = {"0", "gnd"}
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2))


class Device:
    def __init__(self, name, model, nodes, cell):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.cell = cell
        self.peaks = {}

    @property
    def worst(self):
        return max(self.peaks.values(), key=lambda peak: peak[0])


# netlist

def logical_lines(path, seen=None):
    """Lines of a deck with continuations joined, comments dropped and includes read in place."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        raise figures.MissingFigure(f"{path} includes itself")
    seen.add(path)
    text = figures.log_text(path)
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            if not lines:
                raise figures.MissingFigure(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line.strip())
    joined = []
    in_control = False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word in (".include", ".inc"):
            # the kit's model files define the MOS devices themselves and are not read
            included = path.parent / line.split(None, 1)[1].strip().strip("'\"")
            if KIT not in included.resolve().parents:
                joined.extend(logical_lines(included, seen))
        else:
            joined.append(line)
    return joined


def words_of(line):
    """Words of a line in lower case, with {expressions} and quoted values made single words."""
    grouped = r"\{[^{}]*\}|'[^']*'|\"[^\"]*\""
    if re.search(r"[{}]", re.sub(grouped, "", line)):
        raise figures.MissingFigure(f"unbalanced or nested braces: {line}")
    line = re.sub(grouped, lambda match: re.sub(r"\s+", "", match[0]), line.lower())
    return re.sub(r"\s*=\s*", "=", line).split()


def parse(lines):
    """The top level's instance lines and every subcircuit's ports and body."""
    subckts = {}
    top = []
    current = None
    for line in lines:
        words = words_of(line)
        if words[0] == ".subckt":
            if current is not None:
                raise figures.MissingFigure(f".subckt {words[1]} inside .subckt {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise figures.MissingFigure(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise figures.MissingFigure(f".subckt {current[0]} has no .ends")
    return top, subckts


def split_call(words):
    """Nodes and subcircuit name of an X line, parameters (name=value) left off."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 1:
        raise figures.MissingFigure(f"instance {words[0]} names no subcircuit")
    return plain[:-1], plain[-1]


def flatten(top, subckts):
    devices = []

    def place(lines, prefix, mapping, cell):
        def node(name):
            if name in GROUND:
                return "0"
            if name in mapping:
                return mapping[name]
            return prefix + name

        for words in lines:
            kind = words[0][0]
            if kind == "m":
                if len(words) < 6:
                    raise figures.MissingFigure(f"MOS line too short: {' '.join(words)}")
                model = words[5]
                devices.append(Device(prefix + words[0], model, [node(word) for word in words[1:4]], cell))
            elif kind == "x":
                nodes, name = split_call(words)
                if name in MOS_MODELS:
                    if len(nodes) != 4:
                        raise figures.MissingFigure(f"{prefix + words[0]}: {name} takes four nodes, not {len(nodes)}")
                    devices.append(Device(prefix + words[0], name, [node(word) for word in nodes[:3]], cell))
                elif name in subckts:
                    ports, body = subckts[name]
                    if len(ports) != len(nodes):
                        raise figures.MissingFigure(f"{prefix + words[0]}: {name} has {len(ports)} ports, "
                                                    f"the instance {len(nodes)} nodes")
                    inner = dict(zip(ports, (node(word) for word in nodes)))
                    inner_cell = name if name.startswith("sg13g2_") else (cell if cell.startswith("sg13g2_") else name)
                    place(body, prefix + words[0] + ".", inner, inner_cell)
                elif name not in KIT_PASSIVES:
                    raise figures.MissingFigure(f"{prefix + words[0]}: subcircuit {name} is neither in the "
                                                f"netlist nor a known kit device")

    place(top, "", {}, "")
    if not devices:
        raise figures.MissingFigure("the netlist holds no MOS device")
    return devices


# waveforms

def read_raw(path):
    """Time and node voltages of the first plot of an ngspice raw file, binary or ASCII."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise figures.MissingFigure(f"cannot read {path}: {error.strerror}") from None
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise figures.MissingFigure(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise figures.MissingFigure(f"{path}: garbled variable list")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise figures.MissingFigure(f"{path}: no variable or point count") from None
    if "complex" in header.get("flags", "").lower():
        raise figures.MissingFigure(f"{path}: a complex plot is not a transient")
    if len(names) != count or points < 2 or not names or names[0] != "time":
        raise figures.MissingFigure(f"{path}: not a transient with time first")
    columns = [array("d") for _ in names]
    if key == "binary":
        size = 8 * count * points
        block = data[position:position + size]
        if len(block) < size:
            raise figures.MissingFigure(f"{path}: {len(block) // (8 * count)} of {points} points present")
        values = array("d")
        values.frombytes(block)
        if sys.byteorder != "little":
            values.byteswap()
        for index in range(count):
            columns[index] = values[index::count]
    else:
        words = data[position:].decode("latin-1").split()
        needed = points * (count + 1)
        if len(words) < needed:
            raise figures.MissingFigure(f"{path}: ASCII data ends early")
        try:
            for point in range(points):
                row = words[point * (count + 1) + 1:(point + 1) * (count + 1)]
                for index, word in enumerate(row):
                    columns[index].append(float(word.split(",")[0]))
        except ValueError:
            raise figures.MissingFigure(f"{path}: not a number in the ASCII data") from None
    waves = {}
    for name, column in zip(names, columns):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        waves[name] = column
    return waves


# stress

def peak(first, second, time):
    differences = [abs(a - b) for a, b in zip(first, second)]
    index = max(range(len(differences)), key=differences.__getitem__)
    return differences[index], time[index]


def measure(devices, waves, start=None, stop=None):
    time = waves["time"]
    keep = [i for i, t in enumerate(time) if (start is None or t >= start) and (stop is None or t <= stop)]
    if len(keep) < 2:
        raise figures.MissingFigure("fewer than two points in the window")
    zero = [0.0] * len(keep)
    missing = sorted({node for device in devices for node in device.nodes if node != "0" and node not in waves})
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise figures.MissingFigure(f"{len(missing)} device nodes have no saved voltage: {shown}")
    cut = {}

    def wave(node):
        if node == "0":
            return zero
        if node not in cut:
            column = waves[node]
            cut[node] = [column[i] for i in keep]
        return cut[node]

    times = [time[i] for i in keep]
    for device in devices:
        for name, a, b in PAIRS:
            device.peaks[name] = peak(wave(device.nodes[a]), wave(device.nodes[b]), times)
    return devices


def table(devices, limit):
    ordered = sorted(devices, key=lambda device: -device.worst[0])
    width = max(len(device.name) for device in devices)
    cell_width = max(4, max(len(device.cell) for device in devices))
    lines = [f"{'device':<{width}}  {'cell':<{cell_width}}  {'model':<12}  vgs_v   vgd_v   vds_v   worst_at_ns"]
    for device in ordered:
        values = "  ".join(f"{device.peaks[name][0]:6.3f}" for name, _, _ in PAIRS)
        lines.append(f"{device.name:<{width}}  {device.cell:<{cell_width}}  {device.model:<12}  {values}  "
                     f"{1e9 * device.worst[1]:11.3f}")
    over = [device for device in ordered if device.worst[0] > limit]
    lines.append("")
    lines.append("worst device of each cell:")
    cells = {}
    for device in ordered:
        cells.setdefault(device.cell or "top", device)
    for cell, device in cells.items():
        lines.append(f"  {cell:<{cell_width}}  {device.worst[0]:.3f} V  {device.name}")
    lines.append("")
    lines.append(f"devices above {limit:g} V: {len(over)} of {len(devices)}")
    for device in over:
        pair = max(device.peaks, key=lambda name: device.peaks[name][0])
        lines.append(f"  {device.name} ({device.cell or 'top'}): {pair} {device.worst[0]:.3f} V "
                     f"at {1e9 * device.worst[1]:.3f} ns")
    return "\n".join(lines), over


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder with run.sp and the raw file (default $SIGNOFF_DIR)")
    parser.add_argument("--raw", default="stress.raw", help="raw file, relative to the folder")
    parser.add_argument("--netlist", default="run.sp", help="deck, relative to the folder")
    parser.add_argument("--limit", type=float, default=1.32)
    parser.add_argument("--from-ns", type=float, help="start of the window")
    parser.add_argument("--to-ns", type=float, help="end of the window")
    args = parser.parse_args()
    folder = Path(args.folder)
    top, subckts = parse(logical_lines(folder / args.netlist))
    devices = flatten(top, subckts)
    waves = read_raw(folder / args.raw)
    start = None if args.from_ns is None else 1e-9 * args.from_ns
    stop = None if args.to_ns is None else 1e-9 * args.to_ns
    measure(devices, waves, start, stop)
    text, over = table(devices, args.limit)
    print(text)
    print()
    for name, _, _ in PAIRS:
        print(f"max_{name}_v = {max(device.peaks[name][0] for device in devices):.4f}")
    print(f"max_stress_v = {max(device.worst[0] for device in devices):.4f}")
    print(f"devices_over = {len(over)}")
    print(f"devices = {len(devices)}")


if __name__ == "__main__":
    figures.main_guard(main)
