"""Writes synthetic ngspice raw files for the tests, in ngspice's binary or ASCII layout."""

import numpy as np


def write_raw(path, vectors, title="synthetic", ascii=False):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    if ascii:
        # "Values:", then per point its index beside the first value, the rest indented
        lines.append("Values:")
        for point, row in enumerate(table):
            lines.append(f" {point}\t{row[0]:.15e}")
            lines.extend(f"\t{value:.15e}" for value in row[1:])
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return
    lines.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(table.tobytes())
