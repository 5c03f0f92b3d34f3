"""Results table of the README, from the run folders of a whole sign-off run.

Reads every "name = value" line that the decks (run.log) and their measurement
scripts (post.log) printed in build/signoff/makring/spec, and prints a Markdown
table with one line a row of the specification and the project's own rows.
"""

import re
import sys
import tomllib
from pathlib import Path

RUNS = Path("build/signoff/makring/spec")
CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\b")


def figures(folder):
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = LINE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def corner_value(bench, name, corner, row):
    folders = sorted((RUNS / bench).glob(f"{corner}_sample_*")) or [RUNS / bench / corner]
    found = [figures(folder).get(name) for folder in folders if folder.exists()]
    found = [value for value in found if value is not None]
    if not found:
        return None
    # over mismatch samples, the worst sample against the row's limit
    return min(found) if "min" in row else max(found)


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
        text += f", worst of {row['samples']} seeds"
    return text


def main():
    print("| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        bench, name = row["figure"].split(".", 1)
        cells = []
        for corner in CORNERS:
            value = corner_value(bench, name, corner, row)
            cells.append("" if value is None else f"{value:.4g}")
        measured = any(cells)
        netlist = "schematic" if measured else "not built"
        run = f"{bench} bench" if measured else ""
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {row['figure']} | {limit_text(row)} | "
              f"{' | '.join(cells)} | {netlist} | {run} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
