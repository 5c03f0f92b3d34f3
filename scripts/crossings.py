"""Crossing corners of the supply, temperature and process ranges, outside sign-off.

config: writes build/crossings/crossings.toml, the sign-off configuration with
the crossing corners and the one-block testbenches added, and crossings_iq.toml,
the I/Q mode's configuration with its crossing corners.
run: runs the testbenches of each crossing through `signoff sim`.
report: writes doc/crossings.rst from those runs.
run-iq and report-iq: the same for the I/Q mode's divider and pulse check alone; its
section of doc/crossings.rst is kept when the single mixer's part is written.
"""

import re
import shlex
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import figures, replace_tail_section, tail_section  # noqa: E402

CONFIG = Path("signoff/makring.toml")
FOLDER = Path("build/crossings")
REPORT = Path("doc/crossings.rst")

# name, process, vdd, temp, passives (None: typical)
CORNERS = [
    ("ff_hot_1v08_wcs", "ff", 1.08, 85, "wcs"),
    ("ss_cold_1v32_bcs", "ss", 1.32, -40, "bcs"),
    ("ff_hot_1v32_wcs", "ff", 1.32, 85, "wcs"),
    ("sf_27", "sf", 1.2, 27, None),
    ("fs_27", "fs", 1.2, 27, None),
    ("ff_hot_1v08", "ff", 1.08, 85, "bcs"),
    ("ff_cold_1v08_wcs", "ff", 1.08, -40, "wcs"),
    ("ff_cold_1v32_wcs", "ff", 1.32, -40, "wcs"),
    ("ss_cold_1v08_bcs", "ss", 1.08, -40, "bcs"),
    ("ss_hot_1v08_bcs", "ss", 1.08, 85, "bcs"),
    ("ss_hot_1v32_bcs", "ss", 1.32, 85, "bcs"),
]

BLOCK_BENCHES = [
    ("lo_block", "benches/blocks/lo.sp"),
    ("ring_block", "benches/blocks/ring.sp"),
    ("if_block", "benches/blocks/if_amp.sp"),
]

# the model's polynomial against the transistors, once at typical
TWO_TONE = ("two_tone", "benches/two_tone.sp", "python3 -m makring.bench two_tone")

# run folder, benches, corners, mismatch seeds; ss_cold of sign-off is the slow, cold, low-supply crossing
RUNS = [
    ("blocks", ["lo_block", "ring_block", "if_block", "stability", "startup", "compress"],
     ["ss_cold", "ff_hot_1v08_wcs", "ss_cold_1v32_bcs", "ff_hot_1v32_wcs", "sf_27", "fs_27",
      "ff_cold_1v08_wcs", "ff_cold_1v32_wcs", "ss_cold_1v08_bcs", "ss_hot_1v08_bcs", "ss_hot_1v32_bcs"], 0),
    ("powerdown", ["powerdown"], ["ff_hot_1v08"], 0),
    ("wakeup", ["wakeup"], ["ff_hot_1v08_wcs"], 0),
    ("stability_seeds", ["stability"], ["ff_cold_1v32_wcs"], 10),
]


TITLES = {"blocks": "Block testbenches", "stability_seeds": "Stability over ten mismatch seeds",
          "iq_lo_path": "I/Q mode: divider range and pulse check"}

# I/Q MODE
# The divider's range and the gate pulses' handovers at the crossings that the issue names, with the
# sign-off corners ss_cold and ff_hot beside them. The I/Q mode is not drawn, so these run its schematic.
IQ_CONFIG = Path("signoff/makring_iq.toml")
IQ_CORNERS = ["ss_cold_1v32_bcs", "ff_hot_1v08_wcs", "ff_cold_1v32_wcs", "sf_27", "fs_27"]
IQ_RUNS = [("iq_lo_path", ["iq_divider", "iq_lo"], ["ss_cold", "ff_hot"] + IQ_CORNERS, 0)]
IQ_TITLE = "I/Q mode: divider range and pulse check"


def renamed(config, name):
    lines = []
    for line in config.read_text().splitlines():
        if line.startswith("name = ") and not lines[-1].startswith("[["):
            lines.append(f'name = "{name}"')
        else:
            lines.append(line)
    return lines


def corner_lines(names=None):
    lines = []
    for name, process, vdd, temp, passives in CORNERS:
        if names is None or name in names:
            lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
            if passives:
                lines += [f'{kind} = "{passives}"' for kind in ("res", "cap", "hbt")]
    return lines


def write_config():
    lines = renamed(CONFIG, "crossings") + corner_lines()
    for name, deck in BLOCK_BENCHES:
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"']
    name, deck, post = TWO_TONE
    lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"', f'post = "{post}"']
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "crossings.toml").write_text("\n".join(lines) + "\n")
    (FOLDER / "crossings_iq.toml").write_text("\n".join(renamed(IQ_CONFIG, "crossings_iq")
                                                        + corner_lines(IQ_CORNERS)) + "\n")


def commands(runs=RUNS, config="crossings.toml"):
    # The single mixer's drawn blocks run from their extractions. The I/Q mode is not drawn.
    netlist = " --schematic" if config == "crossings_iq.toml" else ""
    for folder, benches, corners, samples in runs:
        yield (f"signoff sim {FOLDER}/{config} {' '.join(benches)} --corner {','.join(corners)}"
               f"{netlist} --samples {samples} -j 6 --out {FOLDER}/{folder}")


def netlists(folder):
    """Each cell of a run and whether it ran from its extraction, read from the run's cells.spice.

    signoff opens each cell's text with a comment naming it, with ", extracted by the project" after
    the name where the cell's extraction was used."""
    path = folder / "cells.spice"
    if not path.exists():
        raise SystemExit(f"{path} is missing: the run did not write its cells")
    lines = path.read_text().splitlines()
    cells = {}
    for line, following in zip(lines, lines[1:]):
        match = HEADER.match(line)
        if match and (following.split()[:2] == [".subckt", match[1]] or following == f"* {match[1]}"):
            cells[match[1]] = cells.get(match[1], False) or bool(match[2])
    if not cells:
        raise SystemExit(f"{path} names no cell")
    return ", ".join(f"{name} ({'extracted' if extracted else 'schematic'})" for name, extracted in cells.items())


def run_all(runs=RUNS, config="crossings.toml"):
    """Runs every crossing; a missed row is recorded, not fatal, but a command that fails to run is."""
    for (folder, _, _, _), command in zip(runs, commands(runs, config)):
        print(command, flush=True)
        result = subprocess.run(shlex.split(command), capture_output=True, text=True)
        (FOLDER / f"{folder}.log").write_text(result.stdout + result.stderr)
        print(result.stdout[-2000:], flush=True)
        if "Not a sign-off" not in result.stdout:
            raise SystemExit(f"{command} ended without its summary (exit {result.returncode})")


HEADER = re.compile(r"^\* (\w+)(, extracted by the project)?$")
VERDICT = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")


def run_sections(runs, config):
    out = []
    for (folder, benches, corners, samples), command in zip(runs, commands(runs, config)):
        log = FOLDER / f"{folder}.log"
        if not log.exists():
            raise SystemExit(f"{log} is missing: run make crossings first")
        title = TITLES.get(folder, folder.capitalize())
        out += ["", title, "-" * len(title), "",
                "Command::", "", f"   {command}", ""]
        verdicts = [VERDICT.match(line) for line in log.read_text().splitlines()]
        verdicts = [match.groups() for match in verdicts if match]
        if verdicts:
            out += ["Rows of the specification and the project, as printed by that command:", ""]
            out += [f"- ``{row}``: {state}, {detail}" for row, state, detail in verdicts]
            out.append("")
        # a mismatch run has the corner without mismatch and one folder per seed
        columns = [corner + suffix for corner in corners
                   for suffix in [""] + [f"_sample_{seed}" for seed in range(1, samples + 1)]]
        for bench in benches:
            values = {column: figures(FOLDER / folder / "spec" / bench / column) for column in columns}
            names = sorted(set().union(*values.values()))
            out += [f"``{bench}`` bench, cells: {netlists(FOLDER / folder / 'spec' / bench / corners[0])}.", "",
                    ".. list-table::", "   :header-rows: 1", "",
                    "   * - Figure"] + [f"     - {column}" for column in columns]
            for name in names:
                out.append(f"   * - {name}")
                out += [f"     - {values[column][name]:.4g}" if name in values[column] else "     - no value"
                        for column in columns]
            out.append("")
    return out


def write_report():
    out = ["Crossing corners", "================", "",
           "Generated by ``scripts/crossings.py report`` from the runs of ``make crossings``.",
           "Every drawn block runs from its extraction. Each testbench names its cells below, with the",
           "netlist that each ran from. The corners:", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Corner", "     - Process", "     - VDD (V)", "     - Temperature (C)", "     - Passives"]
    out += ["   * - ss_cold", "     - ss", "     - 1.08", "     - -40", "     - wcs"]
    for name, process, vdd, temp, passives in CORNERS:
        out += [f"   * - {name}", f"     - {process}", f"     - {vdd}", f"     - {temp}", f"     - {passives or 'typ'}"]
    out += run_sections(RUNS, "crossings.toml") + tail_section(REPORT, IQ_TITLE)
    REPORT.write_text("\n".join(out) + "\n")


def write_iq_report():
    """Replaces the I/Q mode's section at the end of the report, written by ``report-iq``."""
    section = run_sections(IQ_RUNS, "crossings_iq.toml")
    section[4:4] = ["Generated by ``scripts/crossings.py report-iq`` from the run of ``make crossings-iq``,",
                    "schematic netlist; the ff_hot and ss_cold corners are sign-off's.", ""]
    replace_tail_section(REPORT, IQ_TITLE, section)


if __name__ == "__main__":
    action = sys.argv[1] if len(sys.argv) == 2 else ""
    if action == "config":
        write_config()
    elif action == "commands":
        print("\n".join(commands()))
        print("\n".join(commands(IQ_RUNS, "crossings_iq.toml")))
    elif action == "run":
        run_all()
    elif action == "run-iq":
        run_all(IQ_RUNS, "crossings_iq.toml")
    elif action == "report":
        write_report()
    elif action == "report-iq":
        write_iq_report()
    else:
        raise SystemExit("usage: crossings.py config|commands|run|report|run-iq|report-iq")
