"""Datasheet plots from the run folders of a sign-off run (build/signoff/makring/spec) and of the
crossing runs (build/crossings/blocks/spec)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from makring import bench, model, rawfile  # noqa: E402
from results_table import required_figures  # noqa: E402

RUNS = Path("build/signoff/makring/spec")
CROSSING_RUNS = Path("build/crossings/blocks/spec")
CROSSINGS = ("ff_hot_1v08_wcs", "ss_cold_1v32_bcs", "ff_hot_1v32_wcs", "sf_27", "fs_27", "ff_cold_1v08_wcs",
             "ff_cold_1v32_wcs", "ss_cold_1v08_bcs", "ss_hot_1v08_bcs", "ss_hot_1v32_bcs")
OUT = Path("doc")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))


def finish(figure, axis, limit, xlabel, title, name):
    """Limit line of the specification, labels, and the PNG in doc/."""
    axis.axvline(limit, color="grey", linestyle=":")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)


def wakeup_plot():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    colours = COLOURS
    for corner in CORNERS:
        predicted = required_figures(RUNS / "model" / corner)["wakeup_ns"]
        axis.axvline(predicted, color=colours[corner], linestyle=":", linewidth=1)
        for folder, phase, style in ((corner, "after edge", "-"), (f"{corner}_early_1", "before edge", "--")):
            data = rawfile.read(RUNS / "wakeup" / folder / "wakeup.raw")
            time = data["time"]
            release = bench.falling_edge(time, bench.vector(data, "pd_level"), 0.5)
            ends, gains = bench.gain_track(time, bench.vector(data, "if_woken"), release, time[-1])
            axis.plot((ends - release) * 1e9, gains, style, color=colours[corner], label=f"{corner}, {phase}")
    axis.set_ylim(-10, 16)
    finish(figure, axis, 200, "time after PD release (ns)",
           "Wake-up: released after a CLK edge (IBIAS on), before one (IBIAS on at release);\n"
           "dotted: the model's wake-up for a release after an edge", "wakeup.png")


def compression_plot():
    """Transistor points of the compress bench, and the model's polynomial through the front end."""
    figure, axis = plt.subplots(figsize=(6, 3.6))
    power = np.linspace(-40, -6, 69)
    for corner in CORNERS:
        data = rawfile.read(RUNS / "compress" / corner / "compress.raw")
        sweep = bench.gain_steps(data["time"], bench.vector(data, "if_diff"), bench.vector(data, "rf_amplitude"))
        axis.plot([step[0] for step in sweep], [step[1] for step in sweep], "o", markersize=4,
                  color=COLOURS[corner], label=f"{corner}, transistors")
        values = required_figures(RUNS / "model" / corner)
        fit = model.Polynomial(values["a1"], values["a2"], values["a3"])
        swing = 10 ** (values["front_db"] / 20) * np.array([model.dbm_to_available_peak(p) for p in power])
        compression = 20 * np.log10(fit.fundamental(swing) / (fit.a1 * swing))
        axis.plot(power, values["gain_db"] + compression, "-", color=COLOURS[corner], label=f"{corner}, model")
    axis.set_ylim(4, 15)
    finish(figure, axis, -14, "available RF power (dBm)",
           "Compress bench, extracted macro (points); model polynomial (lines)",
           "compression.png")


def corners_plot():
    """Conversion gain and P1dB over the sign-off corners (extracted macro) and the crossings
    (schematic), from the compress bench."""
    figure, (gain_axis, p1db_axis) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    names, gains, points, colours = [], [], [], []
    for runs, corners, colour in ((RUNS, CORNERS, "tab:blue"), (CROSSING_RUNS, CROSSINGS, "tab:grey")):
        for corner in corners:
            values = required_figures(runs / "compress" / corner)
            names.append(corner)
            gains.append(values["small_signal_gain_db"])
            points.append(values["ip1db_dbm"])
            colours.append(colour)
    positions = np.arange(len(names))
    gain_axis.scatter(positions, gains, color=colours, zorder=3)
    gain_axis.axhline(6, color="grey", linestyle=":")
    gain_axis.set_ylabel("conversion gain at -40 dBm (dB)")
    gain_axis.set_ylim(4, 15)
    p1db_axis.scatter(positions, points, color=colours, zorder=3)
    p1db_axis.axhline(-14, color="grey", linestyle=":")
    p1db_axis.set_ylabel("input P1dB (dBm)")
    p1db_axis.set_ylim(-15, -8)
    for axis in (gain_axis, p1db_axis):
        axis.set_xticks(positions, names, rotation=60, ha="right", fontsize=7)
        axis.grid(alpha=0.3, axis="y")
    figure.suptitle("Compress bench: sign-off corners, extracted macro (blue); crossings, schematic (grey)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "corners.png", dpi=90)


if __name__ == "__main__":
    wakeup_plot()
    compression_plot()
    corners_plot()
