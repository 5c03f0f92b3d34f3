#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/makring_seq.sv"
GATES = ROOT / "build/makring_seq.v"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# name, testbench, top module, counts that it must print
BENCHES = [
    ("check", ROOT / "benches/logic/makring_seq_tb.sv", "makring_seq_tb", ("checks", "failures")),
    ("reset", ROOT / "benches/logic/makring_seq_reset_tb.sv", "makring_seq_reset_tb", ("reset_checks", "unknown_outputs")),
]
COUNT_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")


class BenchError(Exception):
    pass


def parse_counts(text, names):
    counts = {}
    for line in text.splitlines():
        match = COUNT_LINE.fullmatch(line)
        if not match or match[1] not in names:
            continue
        if match[1] in counts:
            raise BenchError(f"{match[1]} is printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise BenchError(f"unparsable count line: {line.strip()!r}")
        counts[match[1]] = int(match[2])
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError("no count line for " + ", ".join(missing))
    return counts


def run(command, log, cwd=None):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} can't run: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")
    return done.stdout


def gate_netlist(folder):
    run(["make", "-s", "sequencer"], folder / "make.log", cwd=ROOT)
    if not GATES.is_file():
        raise BenchError(f"{GATES} is missing after make sequencer")
    if GATES.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{GATES} is older than {RTL}")
    return GATES


def kit_cells(sources, folder):
    # Icarus stops on the ifnone edge paths of some kit cells, so only the cells in use are
    # copied from the kit's models and compiled.
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    text = (library / "sg13g2_stdcell.v").read_text()
    names = set()
    for source in sources:
        names.update(re.findall(r"(?m)^\s*(sg13g2_\w+)\s+\w+\s*\(", source.read_text()))
    models = ["`timescale 1ns/10ps"]
    for name in sorted(names):
        found = re.search(rf"(?ms)^module {name}\b.*?^endmodule\b", text)
        if not found:
            raise BenchError(f"no model of {name} in {library}")
        models += ["`celldefine", found[0], "`endcelldefine"]
    cells = folder / "cells.v"
    cells.write_text("\n".join(models) + "\n")
    return [cells, library / "sg13g2_udp.v"]


def simulate(netlist, design, folder):
    work = folder / netlist
    work.mkdir(parents=True, exist_ok=True)
    models = kit_cells([design], work)
    counts = {}
    for name, bench, top, names in BENCHES:
        program = work / f"{name}.vvp"
        run(["iverilog", "-g2012", "-s", top, "-o", program, bench, design, *models], work / f"{name}_compile.log")
        output = run(["vvp", "-n", program], work / f"{name}.log", cwd=work)
        if re.search(r"(?m)^(ERROR|FATAL|Error)\b", output):
            raise BenchError(f"the {name} bench on {netlist} reported an error, see {work / name}.log")
        for line in output.splitlines():
            if line.strip() and not COUNT_LINE.fullmatch(line) and "$finish called" not in line:
                print(f"{netlist}: {line.strip()}")
        counts.update(parse_counts(output, names))
    if counts["checks"] == 0 or counts["reset_checks"] == 0:
        raise BenchError(f"the {netlist} benches checked nothing")
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_try/run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = {
            "rtl": simulate("rtl", RTL, folder),
            "gates": simulate("gates", gate_netlist(folder), folder),
        }
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for netlist, counts in results.items():
        for name in ("checks", "failures", "reset_checks", "unknown_outputs"):
            print(f"{name}_{netlist} = {counts[name]}")
    for name in ("failures", "unknown_outputs"):
        print(f"{name} = {sum(counts[name] for counts in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
