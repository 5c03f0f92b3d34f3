"""Results tables of the README, from the run folders of a whole sign-off run.

Reads every "name = value" line that the decks (run.log), their measurement
scripts (post.log) and the command benches (command.log) printed in
build/signoff/makring/spec, and prints a Markdown
table with one line a row of the specification and the project's own rows.
A bench whose deck instantiates the core (makring, makring_analog or
mixer_core) simulates the extracted core there. With the schematic run of
`make schematic-figures` in build/schematic/spec, a second table sets its
figures beside the extracted ones for those rows.
"""

import re
import sys
import tomllib
from pathlib import Path

RUNS = Path("build/signoff/makring/spec")
SCHEMATIC_RUNS = Path("build/schematic/spec")
CORE_USERS = re.compile(r"^[X+].*\b(makring|makring_analog|mixer_core)\s*$", re.IGNORECASE | re.MULTILINE)
CORNERS = ("tt", "ss_cold", "ff_hot")
# ngspice lower-cases measure names; capitalised lines such as "Stack = 0 bytes." are its statistics
LINE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\b")


def figures(folder):
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = LINE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def corner_value(bench, name, corner, row, runs=RUNS):
    if "samples" in row:
        folders = sorted((runs / bench).glob(f"{corner}_sample_*"))
    else:
        folders = [runs / bench / corner]
    found = [figures(folder).get(name) for folder in folders if folder.exists()]
    found = [value for value in found if value is not None]
    if not found:
        return None
    # over mismatch samples, the worst sample against the row's limit; a printed row gives its range
    if "min" in row:
        return min(found)
    if "max" in row:
        return max(found)
    return (min(found), max(found)) if len(found) > 1 else found[0]


def decks():
    config = tomllib.loads(Path("signoff/makring.toml").read_text())
    return {bench["name"]: Path(bench["deck"]) for bench in config.get("bench", []) if "deck" in bench}


# what the command benches simulate
COMMAND_NETLISTS = {
    "model": "model (block runs, extracted core in ring and chain)",
    "logic": "RTL and synthesised gates, Icarus",
    "flow": "routed sequencer, OpenROAD",
}


def uses_core(deck):
    return bool(CORE_USERS.search(deck.read_text()))


def rows():
    limits = tomllib.loads(Path("signoff/makring.limits.toml").read_text())["spec"]
    own = tomllib.loads(Path("signoff/makring.toml").read_text()).get("spec", [])
    return limits + own


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = (" and ".join(parts) + unit) if parts else "printed"
    if "corners" in row:
        text += f" at {', '.join(row['corners'])}"
    if "samples" in row:
        text += f", worst of {row['samples']} seeds" if parts else f", range over {row['samples']} seeds"
    return text


def cell(value):
    if value is None:
        return ""
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def main():
    bench_decks = decks()
    print("| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    side_by_side = []
    for row in rows():
        bench, name = row["figure"].split(".", 1)
        cells = [cell(corner_value(bench, name, corner, row)) for corner in CORNERS]
        measured = any(cells)
        extracted = bench in bench_decks and uses_core(bench_decks[bench])
        if not measured:
            netlist = "not built"
        elif bench in COMMAND_NETLISTS:
            netlist = COMMAND_NETLISTS[bench]
        elif extracted:
            netlist = "extracted core"
            side_by_side.append((row, bench, name, cells))
        else:
            netlist = "schematic"
        run = f"{bench} bench" if measured else ""
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {row['figure']} | {limit_text(row)} | "
              f"{' | '.join(cells)} | {netlist} | {run} |")
    if not SCHEMATIC_RUNS.is_dir():
        print(f"\n{SCHEMATIC_RUNS} is missing: run make schematic-figures for the side-by-side table",
              file=sys.stderr)
        return 1
    print()
    print("| Row | Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted "
          "| ff_hot schematic | ff_hot extracted |")
    print("|---|---|---|---|---|---|---|---|")
    for row, bench, name, cells in side_by_side:
        pairs = []
        for corner, extracted_cell in zip(CORNERS, cells):
            pairs += [cell(corner_value(bench, name, corner, row, SCHEMATIC_RUNS)), extracted_cell]
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {row['figure']} | {' | '.join(pairs)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
