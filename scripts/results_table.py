"""Results tables of the README, from the run folders of a whole sign-off run.

Reads every "name = value" line that the decks (run.log), their measurement
scripts (post.log) and the command benches (command.log) printed in
build/signoff/makring/spec, and prints a Markdown
table with one line a row of the specification and the project's own rows.
A bench whose deck instantiates the macro (makring or makring_analog)
simulates the extracted macro there. With the schematic run of
`make schematic-figures` in build/schematic/spec, a second table sets its
figures beside the extracted ones for those rows. The last table gives each
run folder's wall time, from its first file to its last.

With the argument iq, it prints the I/Q mode's table from build/signoff/makring_iq/spec
instead, all on the schematic, and that configuration's bench times.
"""

import functools
import re
import sys
import tomllib
from pathlib import Path

RUNS = Path("build/signoff/makring/spec")
IQ_RUNS = Path("build/signoff/makring_iq/spec")
SCHEMATIC_RUNS = Path("build/schematic/spec")
MACRO_USERS = re.compile(r"^[X+].*\b(makring|makring_analog)\s*$", re.IGNORECASE | re.MULTILINE)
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


@functools.cache
def required_figures(folder):
    """Figures of one run folder for the datasheet and its plots, read once; a folder without any
    stops the caller rather than leaving a gap."""
    values = figures(folder)
    if not values:
        raise SystemExit(f"{folder} holds no figures: run the whole sign-off first")
    return values


def tail_section(path, title):
    """The lines of a generated document from the blank line before the title to its end, or none
    when the document or the title is missing."""
    if not path.exists():
        return []
    lines = path.read_text().splitlines()
    return lines[lines.index(title) - 1:] if title in lines else []


def replace_tail_section(path, title, section):
    """Writes the document with the section from the title to its end replaced, or appended."""
    lines = path.read_text().splitlines()
    if title in lines:
        lines = lines[:lines.index(title) - 1]
    path.write_text("\n".join(lines + section) + "\n")


def run_folder(corner, row):
    """A run's folder name: the corner, then each parameter that the row sets (tt_early_1)."""
    return "_".join([corner] + [f"{name}_{value:g}" for name, value in row.get("at", {}).items()])


def corner_value(bench, name, corner, row, runs=RUNS):
    if "samples" in row:
        folders = sorted((runs / bench).glob(f"{run_folder(corner, row)}_sample_*"))
    else:
        folders = [runs / bench / run_folder(corner, row)]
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
    "model": "model (block runs on the extracted blocks and macro)",
    "logic": "RTL and synthesised gates, Icarus",
    "flow": "routed sequencer, OpenROAD",
}


def uses_macro(deck):
    return bool(MACRO_USERS.search(deck.read_text()))


def rows(name="makring"):
    limits = tomllib.loads(Path(f"signoff/{name}.limits.toml").read_text())["spec"]
    own = tomllib.loads(Path(f"signoff/{name}.toml").read_text()).get("spec", [])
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


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def model_table():
    """The model's figures beside the transistor figures they stand for, per corner."""
    model = {corner: figures(RUNS / "model" / corner) for corner in CORNERS}
    if not all(model.values()):
        return ["The model bench's run folders are missing."]
    bench = {name: {corner: figures(RUNS / name / corner) for corner in CORNERS}
             for name in ("compress", "wakeup")}
    leakage = [figures(folder).get("lo_rf_db") for folder in sorted((RUNS / "leakage").glob("tt_sample_*"))]
    lines = ["| Figure | Source | tt | ss_cold | ff_hot |", "|---|---|---|---|---|"]

    def row(label, source, cells):
        lines.append(f"| {label} | {source} | {' | '.join(cell(value) for value in cells)} |")

    row("Conversion gain (dB)", "model", [model[c]["gain_db"] for c in CORNERS])
    row("Conversion gain (dB)", "model bench's chain run, extracted macro", [model[c]["chain_gain_db"] for c in CORNERS])
    row("Model less transistors, magnitude (dB)", "model", [model[c]["gain_error_db"] for c in CORNERS])
    row("Input P1dB (dBm)", "model", [model[c]["ip1db_dbm"] for c in CORNERS])
    row("Input P1dB (dBm)", "compress bench, extracted macro", [bench["compress"][c].get("ip1db_dbm") for c in CORNERS])
    row("IIP3, two tones 1 MHz apart (dBm)", "model", [model[c]["iip3_dbm"] for c in CORNERS])
    row("LO leakage below LO, median (dB)", "model", [model["tt"]["lo_ft_median_db"], None, None])
    row("LO leakage below LO, worst of ten (dB)", "model (expected)", [model["tt"]["lo_ft_worst_of_10_db"], None, None])
    if leakage and None not in leakage:
        row("LO leakage below LO, median (dB)", "leakage bench, 10 seeds, extracted macro", [median(leakage), None, None])
        row("LO leakage below LO, worst of ten (dB)", "leakage bench, 10 seeds, extracted macro", [min(leakage), None, None])
    row("LO leakage of the drawn core, no mismatch (dB)", "model (ring run)", [model[c]["lo_ft_layout_db"] for c in CORNERS])
    row("Bias time constant after FAST (ns)", "model", [model[c]["wakeup_tau_ns"] for c in CORNERS])
    row("Wake-up, release after a CLK edge (ns)", "model", [model[c]["wakeup_ns"] for c in CORNERS])
    row("Wake-up, release after a CLK edge (ns)", "wakeup bench, extracted macro", [bench["wakeup"][c].get("wakeup_ns") for c in CORNERS])
    row("DSB noise figure at the IF (dB), estimate", "model", [model[c]["nf_dsb_db"] for c in CORNERS])
    return lines


def sequencer_table():
    logic = figures(RUNS / "logic" / "tt")
    flow = figures(RUNS / "flow" / "tt")
    if not logic or not flow:
        return ["The logic or flow bench's run folder is missing."]
    lines = ["| Figure | Value |", "|---|---|"]
    for label, value in (
            ("Testbench checks on RTL / gates", f"{logic['checks_rtl']:.0f} / {logic['checks_gates']:.0f}"),
            ("Failures on RTL / gates", f"{logic['failures_rtl']:.0f} / {logic['failures_gates']:.0f}"),
            ("Reset-test checks on RTL / gates", f"{logic['reset_checks_rtl']:.0f} / {logic['reset_checks_gates']:.0f}"),
            ("Unknown outputs after reset, RTL / gates", f"{logic['unknown_outputs_rtl']:.0f} / {logic['unknown_outputs_gates']:.0f}"),
            ("Setup slack, slow / fast corner (ns)", f"{flow['setup_slack_slow_ns']:.3f} / {flow['setup_slack_fast_ns']:.3f}"),
            ("Hold slack, slow / fast corner (ns)", f"{flow['hold_slack_slow_ns']:.3f} / {flow['hold_slack_fast_ns']:.3f}"),
            ("Detailed-routing violations", f"{flow['route_violations']:.0f}")):
        lines.append(f"| {label} | {value} |")
    return lines


def wall_time(folder):
    times = [path.stat().st_mtime for path in folder.iterdir()]
    return max(times) - min(times)


def times_table(runs=RUNS):
    """Wall time of each bench's runs, from the first file of a run folder to its last."""
    lines = ["| Bench | Runs | Shortest (s) | Longest (s) | Sum (s) |", "|---|---|---|---|---|"]
    for bench in sorted(path for path in runs.iterdir() if path.is_dir()):
        seconds = [wall_time(folder) for folder in bench.iterdir() if folder.is_dir()]
        if seconds:
            lines.append(f"| {bench.name} | {len(seconds)} | {min(seconds):.0f} | {max(seconds):.0f} "
                         f"| {sum(seconds):.0f} |")
    return lines


def iq_main():
    """The I/Q mode's rows, every one on its schematic, and its bench times."""
    if not IQ_RUNS.is_dir():
        print(f"{IQ_RUNS} is missing: run signoff run signoff/makring_iq.toml first", file=sys.stderr)
        return 1
    print("| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows("makring_iq"):
        bench, name = row["figure"].split(".", 1)
        cells = [cell(corner_value(bench, name, corner, row, IQ_RUNS)) if corner in row.get("corners", CORNERS)
                 else "" for corner in CORNERS]
        run = f"{bench} bench" + (f", {', '.join(f'{key} = {value:g}' for key, value in row['at'].items())}"
                                  if "at" in row else "")
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {row['figure']} | {limit_text(row)} | {' | '.join(cells)} | schematic "
              f"| {run} |")
    print()
    print("\n".join(times_table(IQ_RUNS)))
    return 0


def main():
    if sys.argv[1:] == ["iq"]:
        return iq_main()
    bench_decks = decks()
    print("| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    side_by_side = []
    for row in rows():
        bench, name = row["figure"].split(".", 1)
        cells = [cell(corner_value(bench, name, corner, row)) for corner in CORNERS]
        measured = any(cells)
        extracted = bench in bench_decks and uses_macro(bench_decks[bench])
        if not measured:
            netlist = "not built"
        elif bench in COMMAND_NETLISTS:
            netlist = COMMAND_NETLISTS[bench]
        elif extracted:
            netlist = "extracted macro"
            side_by_side.append((row, bench, name, cells))
        else:
            netlist = "schematic"
        run = f"{bench} bench" if measured else ""
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {row['figure']} | {limit_text(row)} | "
              f"{' | '.join(cells)} | {netlist} | {run} |")
    print()
    print("\n".join(model_table()))
    print()
    print("\n".join(sequencer_table()))
    print()
    print("\n".join(times_table()))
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
