"""Merges the parallel fingers of each MOS device in a netlist extracted by Magic.

Magic writes every finger as a device of its own, so the IF amplifier's 61-finger tail becomes 61
instances, and the extracted macro simulates about four times slower than its schematic. Fingers
with the same model, gate, bulk, length and pair of source and drain nets are written back as one
device with their widths, junction areas and perimeters summed and ng set to their count, which is
how the schematic and the kit's MOS subcircuit describe them. Capacitors, resistors and every other
line pass unchanged.

Note that the kit draws one channel-length deviation for each device in a mismatch run, so a merged
device has the length spread of one schematic device, not the smaller spread of its fingers drawn
apart.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munpf]?)$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable number '{text}' in: {line}")
    return float(match.group(1)) * UNITS[match.group(2)]


def finger(fields, line):
    """Nets and sizes of one MOS line, with every size a number in metres or square metres."""
    if len(fields) < 6:
        raise NetlistError(f"a MOS line without its four nets: {line}")
    drain, gate, source, bulk, model = fields[1:6]
    parameters = {}
    for item in fields[6:]:
        name, equals, text = item.partition("=")
        if not equals:
            raise NetlistError(f"a MOS parameter without a value: {line}")
        parameters[name.lower()] = text
    missing = [name for name in SIZES if name not in parameters]
    if missing:
        raise NetlistError(f"a MOS line without {', '.join(missing)}: {line}")
    if parameters.get("ng", "1") != "1" or "m" in parameters:
        raise NetlistError(f"a MOS line that is already a group of fingers: {line}")
    sizes = {name: value(parameters[name], line) for name in SIZES}
    extra = {name: text for name, text in parameters.items() if name not in SIZES}
    return drain, gate, source, bulk, model, sizes, extra


def merged_line(name, drain, gate, source, bulk, model, fingers, extra):
    """One device line for fingers given as (drain, source, sizes), oriented as the first finger."""
    total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for finger_drain, _, sizes in fingers:
        flipped = finger_drain != drain
        total["w"] += sizes["w"]
        total["ad"] += sizes["as"] if flipped else sizes["ad"]
        total["as"] += sizes["ad"] if flipped else sizes["as"]
        total["pd"] += sizes["ps"] if flipped else sizes["pd"]
        total["ps"] += sizes["pd"] if flipped else sizes["ps"]
    length = fingers[0][2]["l"]
    fields = [name, drain, gate, source, bulk, model,
              f"ad={total['ad']:.6g}", f"pd={total['pd']:.6g}", f"as={total['as']:.6g}",
              f"ps={total['ps']:.6g}", f"w={total['w']:.6g}", f"l={length:.6g}", f"ng={len(fingers)}"]
    fields += [f"{key}={text}" for key, text in extra.items()]
    return " ".join(fields)


def merge(text):
    """The netlist with parallel fingers merged, and the counts of MOS lines before and after."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("the netlist has no .ends")
    out, groups, order = [], {}, []
    before = after = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5] in MOS_MODELS:
            drain, gate, source, bulk, model, sizes, extra = finger(fields, line)
            key = (model, gate, bulk, frozenset((drain, source)), round(sizes["l"] * 1e12), tuple(extra.items()))
            if key not in groups:
                groups[key] = (drain, source, [])
                order.append(key)
            groups[key][2].append((drain, source, sizes))
            before += 1
            continue
        if fields and fields[0].lower() == ".ends":
            for index, key in enumerate(order):
                drain, source, fingers = groups[key]
                model, gate, bulk = key[0], key[1], key[2]
                out.append(merged_line(f"Xmos{index}", drain, gate, source, bulk, model, fingers, dict(key[5])))
            after += len(order)
            groups, order = {}, []
        out.append(line)
    return "\n".join(out) + "\n", before, after


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = (Path(name) for name in argv)
    if not source.is_file():
        print(f"error: {source} is missing: run signoff extract first", file=sys.stderr)
        return 1
    try:
        text, before, after = merge(source.read_text())
    except NetlistError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"error: {source} holds no MOS device", file=sys.stderr)
        return 1
    target.write_text(text.replace("extracted by Magic", "extracted by Magic, parallel fingers merged", 1))
    print(f"{source.name}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
