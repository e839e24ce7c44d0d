#!/usr/bin/env python3
"""Sequencer logic in Icarus: the bench around the model at N_DEAD 1 and 2, and the reset test
on the RTL and on the gate netlist that the transistor benches simulate."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "rfsw_seq.sv"
MODEL = ROOT / "model" / "rfsw_model.sv"
GATES = ROOT / "build" / "rfsw_seq.json"
BENCH = ROOT / "tb" / "logic_bench.sv"
RESET_TEST = ROOT / "tb" / "logic_reset.sv"
KIT_VERILOG = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# development only: a model kept outside the repository
MODEL_OVERRIDE = "RFSW_MODEL_SOURCE"

# fixed seed for each dead count
DEAD_COUNTS = ((1, 11), (2, 23))

# Icarus's note on every kit cell's conditional edge paths; specify blocks are not simulated
KIT_SPECIFY_NOTE = "sorry: ifnone with an edge-sensitive path is not supported"


class LogicError(Exception):
    pass


def figure(output, name):
    """The value of the one line 'name = N' in a run's output."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} lines give {name}, one expected")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise LogicError(f"unreadable figure line: {lines[0].strip()}")
    return int(match.group(1))


def kit_verilog():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise LogicError("PDK_ROOT is not set")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / name for name in KIT_VERILOG]
    for path in files:
        if not path.is_file():
            raise LogicError(f"kit cell models missing: {path}")
    return files


def model_source():
    path = Path(os.environ.get(MODEL_OVERRIDE) or MODEL)
    if not path.is_file():
        raise LogicError(f"model source missing: {path}")
    return path


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def simulate(name, top, sources, work, parameters=()):
    """Compile with iverilog -g2012 and run with vvp; the run's output."""
    for path in sources:
        if not Path(path).is_file():
            raise LogicError(f"{name}: source missing: {path}")
    binary = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters]
    command += [str(path) for path in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    notes = [line for line in (compiled.stdout + compiled.stderr).splitlines()
             if line.strip() and KIT_SPECIFY_NOTE not in line]
    if compiled.returncode != 0 or not binary.is_file():
        raise LogicError(f"{name}: iverilog failed:\n" + "\n".join(notes))
    for line in notes:
        print(f"{name}: iverilog: {line}", file=sys.stderr)

    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    if "$finish called" not in run.stdout + run.stderr:
        raise LogicError(f"{name}: the run ended before its $finish")
    return "\n".join(line for line in run.stdout.splitlines() if "$finish called" not in line)


def gate_netlist(work):
    """build/rfsw_seq.json written as Verilog, kit cells left to the kit's models."""
    if not GATES.is_file():
        raise LogicError(f"gate netlist missing: {GATES} (make netlist)")
    output = work / "rfsw_seq_gates.v"
    script = f"read_json {GATES}; write_verilog -noattr {output}"
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise LogicError(f"yosys could not write the gate netlist:\n{result.stdout}{result.stderr}")
    return output


def logic_bench(dead_count, seed, sequencer, model, work):
    output = simulate(f"logic_bench_n{dead_count}", "logic_bench",
                      [BENCH, sequencer, model, *kit_verilog()], work,
                      [("N_DEAD", dead_count), ("SEED", seed)])
    return output, figure(output, "failures")


def reset_test(name, sequencer_sources, work):
    output = simulate(name, "logic_reset", [RESET_TEST, *sequencer_sources, *kit_verilog()], work)
    return output, figure(output, "reset_unknown")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero when a figure is above zero as well")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    figures = []
    try:
        model = model_source()
        runs = []
        for dead_count, seed in DEAD_COUNTS:
            runs.append(lambda n=dead_count, s=seed: logic_bench(n, s, SEQUENCER, model, work))
        runs.append(lambda: reset_test("reset_rtl", [SEQUENCER], work))
        runs.append(lambda: reset_test("reset_gates", [gate_netlist(work)], work))
        outputs = [run() for run in runs]
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # failures once for each N_DEAD, reset_unknown for the RTL and for the gate netlist
    titles = [f"Logic bench at N_DEAD {n} (seed {s}), model {shown(model)}"
              for n, s in DEAD_COUNTS]
    titles += ["Reset test on the RTL with the kit's cell models",
               "Reset test on the gate netlist build/rfsw_seq.json"]
    for title, (output, value) in zip(titles, outputs):
        print(title)
        print(output)
        figures.append(value)
    if args.check and any(figures):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
