#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_sim.py  logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Run the logic bench and the reset test on the RTL and on the gate netlist.

Usage: logic_sim.py GATES.v

Prints failures and unknown_outputs, each summed over both views. Any
compile error, simulator error or missing result line stops with exit 1.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bias_control.sv"
BENCHES = {
    "failures": ROOT / "tb" / "bias_control_tb.sv",
    "unknown_outputs": ROOT / "tb" / "bias_control_reset_tb.sv",
}
FINISHED = "bench finished"


class LogicSimError(Exception):
    pass


def read_figure(text, name):
    """The one integer printed as 'name = N' by a bench that ran to its end."""
    if not any(line.strip() == FINISHED for line in text.splitlines()):
        raise LogicSimError(f"the bench did not run to its end ({FINISHED!r} missing)")
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise LogicSimError(f"{len(lines)} lines give {name}, where one must")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise LogicSimError(f"unreadable line: {lines[0]!r}")
    return int(match[1])


def cell_models(kit_text):
    """The kit's cell models as Icarus reads them.

    Icarus stops at an edge-sensitive path under ifnone. Every path delay in
    these models is zero, so each ifnone becomes an always-true condition.
    """
    if "module " not in kit_text:
        raise LogicSimError("the kit's cell models hold no module")
    return re.sub(r"\bifnone\b", "if (1'b1)", kit_text)


def total(values):
    """Sum of the figures of every view; a missing one is an error."""
    if not values or any(value is None for value in values):
        raise LogicSimError("a view gave no figure")
    return sum(values)


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicSimError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(work, view, sources, bench, name):
    image = work / f"{view}_{bench.stem}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, sources)],
        work / f"{view}_{bench.stem}.compile.log")
    output = run(["vvp", "-n", str(image)], work / f"{view}_{bench.stem}.log")
    value = read_figure(output, name)
    print(f"{view:5s} {bench.stem}: {name} {value}")
    return value


def main(argv):
    if len(argv) != 2:
        raise LogicSimError(__doc__.strip().splitlines()[2])
    gates = Path(argv[1])
    if not gates.is_file():
        raise LogicSimError(f"no gate netlist at {gates}")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_sim"))
    work.mkdir(parents=True, exist_ok=True)

    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = work / "sg13g2_stdcell_icarus.v"
    models.write_text(cell_models((kit / "sg13g2_stdcell.v").read_text()))

    views = {
        "rtl": [RTL],
        "gates": [gates, models, kit / "sg13g2_udp.v"],
    }
    figures = {}
    for name, bench in BENCHES.items():
        figures[name] = total([simulate(work, view, sources, bench, name)
                               for view, sources in views.items()])
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (LogicSimError, OSError, KeyError) as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        sys.exit(1)
