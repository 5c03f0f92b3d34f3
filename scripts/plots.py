"""Datasheet plots from the raw files of a sign-off run (build/signoff/makring/spec)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from makring import bench, rawfile  # noqa: E402

RUNS = Path("build/signoff/makring/spec")
OUT = Path("doc")
CORNERS = ("tt", "ss_cold", "ff_hot")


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
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    for corner in CORNERS:
        data = rawfile.read(RUNS / "wakeup" / corner / "wakeup.raw")
        time = data["time"]
        for copy, style in (("after_edge", "-"), ("before_edge", "--")):
            release = bench.falling_edge(time, bench.vector(data, f"pd_{copy}"), 0.5)
            ends, gains = bench.gain_track(time, bench.vector(data, f"if_{copy}"), release, time[-1])
            axis.plot((ends - release) * 1e9, gains, style, color=colours[corner],
                      label=f"{corner}, {copy.replace('_', ' ')}")
    axis.set_ylim(-10, 16)
    finish(figure, axis, 200, "time after PD release (ns)",
           "Wake-up: released after a CLK edge (IBIAS on), before one (IBIAS on at release)", "wakeup.png")


def compression_plot():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = rawfile.read(RUNS / "compress" / corner / "compress.raw")
        sweep = bench.gain_steps(data["time"], bench.vector(data, "if_diff"), bench.vector(data, "rf_amplitude"))
        powers = [power for power, _, _ in sweep]
        gains = [gain for _, gain, _ in sweep]
        axis.plot(powers, gains, marker="o", markersize=3, label=corner)
    finish(figure, axis, -14, "available RF power (dBm)", "Gain compression", "compression.png")


if __name__ == "__main__":
    wakeup_plot()
    compression_plot()
