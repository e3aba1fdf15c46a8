"""The model bench, run by signoff as a command at each corner.

Block runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST give the model's parameters (model/params.py): the
noise deck's frozen states for the pixel and TIA in reset, in the clamp and in integration,
benches/blocks/cds_follower.sp for the samplers, the share network, the follower and the hold, and
model/spread.sp in mismatched copies for the pedestal's spread. The model then
runs its frames in Icarus (model/sh_model_frames_tb.sv), and model/frame.sp runs the same frames on the
transistor channel with the sequencer in the loop. Nothing of that frame goes into the parameters.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import figures  # noqa: E402
from model import compare  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE | re.MULTILINE)
MODEL_SOURCES = ["rtl/sh_sequencer.sv", "model/sh_photodiode.sv", "model/sh_channel_model.sv",
                 "model/sh_model_frames_tb.sv"]


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff")
    return value


def flatten(path):
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match[1]):
            lines += flatten(ROOT / match[1])
        else:
            lines.append(line)
    return lines


# the kit's mismatch sections of the corner's MOS, resistor and capacitor libraries
MISMATCH = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+)(\w+)\s*$", re.IGNORECASE)
SPREAD_COPIES = 16


def compose(deck, extra_lines, mismatch=False):
    """The deck with the corner's header, the kit's standard cells and the cells under test.

    The corner's parameters are stated again after the deck's own defaults, so that they hold.
    """
    header = Path(environment("SIGNOFF_HEADER")).read_text().splitlines()
    if mismatch:
        header = [MISMATCH.sub(r"\1\2_mismatch", line) for line in header]
        if sum(line.endswith("_mismatch") for line in header) != 4:
            raise BenchError("the header does not name the four corner libraries that have mismatch sections")
    corner_params = [line for line in header if line.lower().startswith(".param")]
    stdcells = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    body = flatten(ROOT / deck)
    ends = [number for number, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{deck} has no .end line")
    lines = ([body[0]] + header + [f".include {stdcells}", f".include {environment('SIGNOFF_NETLIST')}"]
             + body[1:ends[-1]] + extra_lines + corner_params + [".end"])
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def start(folder, deck, extra_lines=(), mismatch=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, list(extra_lines), mismatch))
    log = open(folder / "run.log", "w")
    # line-buffered, or a note on stderr lands inside a printed figure
    return subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder):
    status = process.wait()
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or FAILED.search(text):
        raise BenchError(f"ngspice failed in {folder} (exit {status}); see its run.log")
    return text


def run(command, folder, output):
    with open(folder / output, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed; see {folder / output}")
    return (folder / output).read_text()


def spread_copies():
    lines = []
    for copy in range(1, SPREAD_COPIES + 1):
        lines += [f"xk{copy} p_rst col fold xcm vdd 0 kick_fixture", f"xf{copy} gate vdd 0 follower_fixture"]
        for node in ("pda", "pdb"):
            lines += [f".meas tran {node}_pre_{copy} find v(xk{copy}.{node}) at=9.9n",
                      f".meas tran {node}_post_{copy} find v(xk{copy}.{node}) at=39n"]
        for node in ("outp", "outn"):
            lines.append(f".meas tran {node}_sf_{copy} find v(xf{copy}.{node}) at=39n")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--i-fl", type=float, default=46e-6, help="drift current of the decay, A")
    parser.add_argument("--tau-fl", type=float, default=10e-9, help="lifetime of the decay, s")
    parser.add_argument("--t-light", type=float, default=176e-9, help="light after the frame start, s")
    args = parser.parse_args()

    work = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    decay = [f".param i_fl={args.i_fl:g} tau_fl={args.tau_fl:g} t_light={args.t_light:g}"]

    # the transistor frame is the longest run, so it starts first, and it stops with the bench
    frame = start(work / "frame", "model/frame.sp", decay)
    try:
        blocks_and_model(work, corner, args, frame)
    finally:
        if frame.poll() is None:
            frame.kill()


def blocks_and_model(work, corner, args, frame):
    finish(start(work / "noise", "benches/noise.sp"), work / "noise")
    finish(start(work / "share", "benches/blocks/cds_follower.sp"), work / "share")
    finish(start(work / "spread", "model/spread.sp", spread_copies(), mismatch=True), work / "spread")
    run(["python3", "measure/noise.py", work / "noise"], work / "noise", "post.log")

    model = work / "model"
    model.mkdir(exist_ok=True)
    print(run(["python3", "model/params.py", "--noise", work / "noise/run.log", "--noise-post", work / "noise/post.log",
               "--share", work / "share/run.log", "--spread", work / "spread/run.log", "--label", f"{corner} (model bench)",
               "--output", model / "sh_model_params.svh"], model, "params.log"), end="")
    run(["iverilog", "-g2012", "-I", model, "-o", model / "frames.vvp"] + MODEL_SOURCES, model, "build.log")
    plusargs = [f"+i_fl_a={args.i_fl:g}", f"+tau_a={args.tau_fl:g}", f"+light_a={1e9 * args.t_light:g}"]
    run(["vvp", "-n", model / "frames.vvp"] + plusargs, model, "frames.log")

    finish(frame, work / "frame")
    result = compare.compare(figures.differential(figures.read(figures.log_text(model / "frames.log"))),
                             figures.differential(figures.read(figures.log_text(work / "frame/run.log"))))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, figures.MissingFigure) as error:
        print(f"model/bench.py: error: {error}", file=sys.stderr)
        sys.exit(1)
