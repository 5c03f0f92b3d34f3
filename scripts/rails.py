"""Supply drops of the drawn if_amp and what they cost, outside sign-off.

The resistance of the VDD and VSS nets is extracted from the GDS by this script: every metal of
the net on a grid, every via cut as its own resistor, the pin as the reference. Magic's own
resistance extraction can't serve, because it reads a tap or an array of cuts back as one
contact area and so makes a whole rail one node. Each transistor finger and resistor that the
supplies feed is found in Magic's extraction (.ext), with its position, and draws its share of
its device's current, which the if_amp schematic gives at the same corner, through the contacts
of the supply net beside it. The mean drop at each device's contacts is then put in series with
that device in a copy of the schematic, the macro's wiring from the cell's pins to its straps is
put in series with the pins, and benches/if_rails.sp measures gain and output offset against the
same copy with no drop.

run [REV]: does so for the layout of the working tree and, when a git revision is given, for that
revision's layout scripts beside it, each on its own schematic, at every sign-off corner.
report: writes doc/supply_drops.rst from those runs.
"""

import math
import os
import re
import shlex
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build/rails")
REPORT = Path("doc/supply_drops.rst")
BENCH = Path("benches/if_rails.sp")
SCHEMATIC = Path("ip/if_amp.spice")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLIES = ("vdd", "vss")

# LAYERS
# GDS layer, grid pitch (um) and sheet resistance (ohm per square, typical, as the kit's Magic
# extraction has them). The planes are meshed coarser, since they are wide and nearly ideal.
METALS = {
    "metal1": (8, 0.1, 0.110),
    "metal2": (10, 0.1, 0.088),
    "metal3": (30, 0.1, 0.088),
    "metal4": (50, 0.4, 0.088),
    "metal5": (67, 0.4, 0.088),
    "topmetal1": (126, 0.4, 0.018),
}
# GDS layer, the metals below and above, resistance of one cut (ohm)
VIAS = {
    "via1": (19, "metal1", "metal2", 9.0),
    "via2": (29, "metal2", "metal3", 9.0),
    "via3": (49, "metal3", "metal4", 9.0),
    "via4": (66, "metal4", "metal5", 9.0),
    "topvia1": (125, "metal5", "topmetal1", 2.2),
}
CONTACT = 6
LABEL_DATATYPE = 25

# MACRO WIRING
# From the cell's supply pin to the point of the macro's strap where the tail mirror's reference
# is tapped, in um: (metal, length, width) for a wire, (via, width, height, count) for an array of
# cuts (count 0) or count single cuts. "before" is the wiring that the macro drew for the Metal1
# pins of the first drawing, "after" the TopMetal1 wiring of the redraw (layout/makring_analog.tcl).
SHEET = {name: sheet for name, (_, _, sheet) in METALS.items()}
MACRO = {
    "before": {
        # Metal1 from the pin at x = 62.2 to the middle of the strap tap, then five single cuts
        # of Via1 and of Via2 into the strap
        "vss": [("metal1", 83.35 - 62.2, 1.0), ("via1", 0, 0, 5), ("via2", 0, 0, 5)],
        "vdd": [("metal1", 86.85 - 62.2, 1.0), ("via1", 0, 0, 5), ("via2", 0, 0, 5)],
    },
    "after": {
        # the 21 um trunk from the middle of the 14.8 um bar up to the core's tap, 5.5 um wide
        # at its top, then arrays of 2.0 by 7.2 um into the strap
        "vss": [("topmetal1", 87.1, 21.0), ("topmetal1", 6.9, 5.5), ("via3", 2.0, 7.2, 0),
                ("via4", 2.0, 7.2, 0), ("topvia1", 2.0, 7.2, 0)],
        # the 10.5 um bar to the middle of its strap, arrays of 2.0 by 9.7 um
        "vdd": [("topmetal1", 87.0 - 62.2, 10.5), ("via3", 2.0, 9.7, 0), ("via4", 2.0, 9.7, 0),
                ("topvia1", 2.0, 9.7, 0)],
    },
}


def cuts(via, width, height):
    """Cuts that Magic's GDS output places in a via area of width by height um."""
    if via == "topvia1":
        size, space, border = 0.42, 0.42, 0.1
    else:
        size, space, border = 0.19, 0.29 if min(width, height) >= 1.43 else 0.22, 0.005
    per_side = [math.floor((side - 2 * border + space) / (size + space)) for side in (width, height)]
    return per_side[0] * per_side[1]


def path_resistance(segments):
    total = 0.0
    for segment in segments:
        if segment[0] in SHEET:
            layer, length, width = segment
            total += SHEET[layer] * length / width
        else:
            via, width, height, count = segment
            total += VIAS[via][3] / (count or cuts(via, width, height))
    return total


# COMMANDS
def run(command, cwd=ROOT, log=None):
    print(command if cwd == ROOT else f"({cwd}) {command}", flush=True)
    result = subprocess.run(shlex.split(command), cwd=cwd, capture_output=True, text=True)
    if log:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"error: {command} failed (exit {result.returncode})")
    return result.stdout


def draw(revision, folder):
    """Draws if_amp from the layout scripts of a git revision, as the Makefile does."""
    folder.mkdir(parents=True, exist_ok=True)
    archive = subprocess.run(["git", "archive", revision, "layout"], cwd=ROOT, capture_output=True)
    if archive.returncode != 0:
        raise SystemExit(f"error: git archive {revision} failed: {archive.stderr.decode()}")
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
    (folder / "build/layout").mkdir(parents=True, exist_ok=True)
    run(f"env LAYOUT_CELL=if_amp magic -dnull -noconsole -rcfile {MAGICRC} layout/write.tcl",
        cwd=folder, log=folder / "magic.log")
    run(f"{sys.executable} {ROOT}/layout/gds_fix.py build/layout/if_amp_raw.gds build/layout/if_amp.gds",
        cwd=folder)
    return folder / "build/layout/if_amp.gds"


def extract(gds, folder, schematic):
    """Magic's extraction through signoff, with wire resistance so that its net names carry
    Magic's own names too. Returns the .ext and the netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.toml").write_text(
        f'include = ["{ROOT}/signoff/common/corners.toml"]\nname = "if_amp_rc"\n\n[[cell]]\n'
        f'name = "if_amp"\nlayout = "{gds.resolve()}"\nschematic = "{Path(schematic).resolve()}"\nparasitics = "rc"\n')
    run("signoff extract extract.toml", cwd=folder, log=folder / "extract.log")
    ext = folder / "build/signoff/if_amp_rc.extract/cells/if_amp/rc/flat.ext"
    netlist = folder / "build/extracted/if_amp.spice"
    for path in (ext, netlist):
        if not path.is_file():
            raise SystemExit(f"error: signoff extract left no {path}")
    return ext, netlist


# SCHEMATIC
def schematic_devices(text):
    """Devices of if_amp in the schematic TEXT that the supplies feed: name, subcircuit, instance,
    model, gate and the net at the other end (flat names, lower case), the supply and the index of
    its terminal."""
    subckts = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            subckts[current] = {"ports": fields[2:], "lines": []}
        elif fields[0].lower() == ".ends":
            current = None
        elif current:
            subckts[current]["lines"].append(fields)
    top = subckts.get("if_amp")
    if top is None:
        raise SystemExit("error: the schematic has no if_amp subcircuit")
    devices = []
    terminals_of = []
    for fields in top["lines"]:
        instance, *nodes, child = [field for field in fields if "=" not in field]
        ports = subckts[child]["ports"]
        mapping = {port: (node if node in top["ports"] else node.lower()) for port, node in zip(ports, nodes)}
        for device in subckts[child]["lines"]:
            if ";" in device:
                device = device[:device.index(";")]
            words = [field for field in device if "=" not in field]
            width = [field.split("=")[1] for field in device if field.startswith("w=")]
            name, model = words[0], words[-1]
            terminals = words[1:-1]
            flat = [mapping.get(node, f"{instance}_{node}").lower() for node in terminals]
            terminals_of.append((model, flat, width))
            if model.startswith("sg13_lv"):
                candidates = [2, 0]                     # source, then drain
                gate = flat[1]
            elif model in ("rppd", "rhigh"):
                candidates = [0, 1]
                gate = ""
            else:
                continue
            for index in candidates:
                if flat[index] in SUPPLIES:
                    other = flat[2 - index] if model.startswith("sg13_lv") else flat[1 - index]
                    if other in SUPPLIES:
                        break
                    devices.append({"name": name, "subckt": child, "instance": instance.lower(),
                                    "model": model, "gate": gate, "other": other,
                                    "supply": flat[index], "index": index, "width": width})
                    break

    # A resistor in series with another of its kind and width, and nothing else on the net between
    # them, is known by the net at the far end of the pair, as LVS merges them.
    uses = defaultdict(list)
    for model, flat, width in terminals_of:
        for net in (flat[:2] if model in ("rppd", "rhigh") else flat):
            uses[net].append((model, flat, width))
    for device in devices:
        if device["model"] not in ("rppd", "rhigh"):
            continue
        previous = None
        net = device["other"]
        kind = (device["model"], device["width"])
        while len(uses[net]) == 2 and all((model, width) == kind for model, _, width in uses[net]):
            following = [flat for _, flat, _ in uses[net] if flat[:2] != previous and device["supply"] not in flat[:2]]
            if len(following) != 1:
                break
            previous = following[0][:2]
            net = [end for end in previous if end != net][0]
        device["other"] = net
    return devices


def probed_schematic(text, devices, drops=None):
    """The schematic TEXT with a source in series with the supply terminal of every device in
    DEVICES, of DROPS[name] volts (none by default), and a probe of its current in uA."""
    by_subckt = defaultdict(dict)
    for device in devices:
        by_subckt[device["subckt"]][device["name"]] = device
    lines = ["* written by scripts/rails.py from ip/if_amp.spice"]
    current = None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
        if fields and fields[0] in by_subckt.get(current, {}):
            device = by_subckt[current][fields[0]]
            supply = fields[1 + device["index"]]
            node = f"{supply}_{device['name']}"
            fields[1 + device["index"]] = node
            drop = (drops or {}).get(device["name"], 0.0)
            lines.append(" ".join(fields))
            lines.append(f"Vam{device['name']} {supply} {node} dc {drop:.6e}")
            lines.append(f"Bam{device['name']} am{device['name']} 0 V=1e6*abs(i(Vam{device['name']}))")
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def bench(devices, resistances):
    """benches/if_rails.sp with the macro's wiring and the current probes"""
    text = BENCH.read_text()
    for net in SUPPLIES:
        text, count = re.subn(rf"^\.param r_{net}=\S+", f".param r_{net}={max(resistances[net], 1e-6):.6g}",
                              text, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"error: {BENCH} has no line '.param r_{net}='")
    probes = ["", "* CURRENTS of the devices on the supplies, uA"]
    saved = []
    for device in devices:
        name = device["name"].lower()
        probes.append(f"Bi_{name} i_{name} 0 V=v(xdut.x{device['instance'][1:]}.am{name})*v(unit)")
        probes.append(f".meas ac i_{name} find vr(i_{name}) at=30meg")
        saved.append(f"v(i_{name})")
    probes.append(".save " + " ".join(saved))
    return text.replace("\n.end", "\n".join(probes) + "\n.end")


# GEOMETRY
class Mesh:
    """The metal of one net on a grid per layer, every via cut a resistor between two layers."""

    def __init__(self, gds, label):
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.top_cells()[0]
        self.unit = layout.dbu

        def region(layer):
            index = layout.find_layer(layer, 0)
            found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            found.merge()
            return found

        metals = {name: region(number) for name, (number, _, _) in METALS.items()}
        vias = {name: region(number) for name, (number, _, _, _) in VIAS.items()}
        contacts = region(CONTACT)

        # the pin, and the net grown from it through the vias
        pin = None
        for name, (number, _, _) in METALS.items():
            index = layout.find_layer(number, LABEL_DATATYPE)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text_string.lower() == label:
                    pin = (name, shape.text_pos)
        if pin is None:
            raise SystemExit(f"error: {gds} has no {label.upper()} label on a metal")
        layer, point = pin
        net = {name: db.Region() for name in METALS}
        net[layer] = metals[layer].interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        grown = True
        while grown:
            grown = False
            for name, (_, lower, upper, _) in VIAS.items():
                for this, other in ((lower, upper), (upper, lower)):
                    reached = metals[other].interacting(vias[name].interacting(net[this]))
                    added = reached - net[other]
                    if not added.is_empty():
                        net[other] = (net[other] + reached).merged()
                        grown = True
        self.net = net

        # grid nodes
        self.index = {}
        self.cells = {}
        for name, (_, pitch, _) in METALS.items():
            cells = set()
            step = pitch / self.unit
            for polygon in net[name].each():
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    box = piece.bbox()
                    for i in range(math.ceil(box.left / step - 0.5), math.floor(box.right / step - 0.5) + 1):
                        for j in range(math.ceil(box.bottom / step - 0.5), math.floor(box.top / step - 0.5) + 1):
                            cells.add((i, j))
            self.cells[name] = cells
            for cell in cells:
                self.index[(name, cell)] = len(self.index)

        rows, columns, values = [], [], []

        def connect(a, b, conductance):
            rows.extend([a, b, a, b])
            columns.extend([a, b, b, a])
            values.extend([conductance, conductance, -conductance, -conductance])

        for name, (_, _, sheet) in METALS.items():
            for (i, j) in self.cells[name]:
                for neighbour in ((i + 1, j), (i, j + 1)):
                    if neighbour in self.cells[name]:
                        connect(self.index[(name, (i, j))], self.index[(name, neighbour)], 1.0 / sheet)
        self.via_count = {}
        for name, (_, lower, upper, resistance) in VIAS.items():
            count = 0
            for polygon in vias[name].interacting(net[lower]).interacting(net[upper]).each():
                centre = polygon.bbox().center()
                connect(self.node(lower, centre), self.node(upper, centre), 1.0 / resistance)
                count += 1
            self.via_count[name] = count
        size = len(self.index)
        self.matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()
        # The pin is the column of nodes through the label, as wide as the metal there, where the
        # macro's wiring meets it.
        label = self.node(layer, point)
        (_, (i, j)) = next(key for key, value in self.index.items() if value == label)
        column = {j}
        for direction in (1, -1):
            k = j + direction
            while (i, k) in self.cells[layer]:
                column.add(k)
                k += direction
        self.reference = [self.index[(layer, (i, k))] for k in sorted(column)]
        self.contacts = [polygon.bbox().center() for polygon in contacts.interacting(net["metal1"]).each()]

    def node(self, layer, point):
        """The grid node of LAYER nearest a point inside its net"""
        step = METALS[layer][1] / self.unit
        i, j = math.floor(point.x / step), math.floor(point.y / step)
        for reach in range(0, 6):
            best = None
            for di in range(-reach, reach + 1):
                for dj in range(-reach, reach + 1):
                    if (i + di, j + dj) in self.cells[layer]:
                        distance = di * di + dj * dj
                        if best is None or distance < best[0]:
                            best = (distance, (i + di, j + dj))
            if best:
                return self.index[(layer, best[1])]
        raise SystemExit(f"error: no {layer} of the net near ({point.x * self.unit}, {point.y * self.unit}) um")

    def solve(self, injections):
        """Node potentials (V) against the pin for currents (A) injected at nodes"""
        grounded = set(self.reference)
        keep = np.array([node for node in range(self.matrix.shape[0]) if node not in grounded])
        reduced = self.matrix[keep][:, keep].tocsc()
        if not hasattr(self, "_lu"):
            self._lu = splu(reduced)
            self._keep = keep
        rhs = np.zeros(self.matrix.shape[0])
        for node, current in injections:
            rhs[node] += current
        potential = np.zeros(self.matrix.shape[0])
        potential[self._keep] = self._lu.solve(rhs[self._keep])
        return potential


def ext_devices(ext, names):
    """Fingers and resistor segments of Magic's extraction: model, box (um), terminals (flat
    schematic names)."""
    scale = None
    fingers = []
    for line in Path(ext).read_text().splitlines():
        if line.startswith("scale "):
            scale = float(line.split()[3]) / 100.0      # centimicrons per unit, in um
        if not line.startswith("device "):
            continue
        if scale is None:
            raise SystemExit(f"error: {ext} has devices before its scale line")
        tokens = re.findall(r'"[^"]*"|\S+', line)
        model = tokens[2]
        if not (model.startswith("sg13_lv") or model in ("rppd", "rhigh")):
            continue
        x, y = int(tokens[3]) * scale, int(tokens[4]) * scale
        parameters = dict(token.split("=") for token in tokens if "=" in token and not token.startswith('"'))
        width = int(parameters["w"]) * scale
        length = int(parameters["l"]) * scale
        quoted = [token.strip('"') for token in tokens if token.startswith('"')]
        nets = [names.get(net.rstrip("#"), net.rstrip("#")).lower() for net in quoted[1:]]
        if model.startswith("sg13_lv"):
            gate, first, second = nets[0], nets[1], nets[2]
            box = (x - 0.6, y, x + length + 0.6, y + width)
        else:
            gate, first, second = "", nets[1], nets[2]
            box = (x - 1.0, y - 1.0, x + width + 1.0, y + length + 1.0)
        fingers.append({"model": model, "gate": gate, "terminals": (first, second), "box": box})
    if scale is None:
        raise SystemExit(f"error: {ext} has no scale line")

    # A resistor drawn as segments in series is known by the net at the far end of its chain. The
    # nets between the segments have no name of the schematic.
    segments = defaultdict(list)
    for finger in fingers:
        if finger["gate"] == "" and finger["model"] in ("rppd", "rhigh"):
            for net in finger["terminals"]:
                segments[net].append(finger)
    for finger in fingers:
        if finger["model"] not in ("rppd", "rhigh"):
            continue
        ends = list(finger["terminals"])
        for side in (0, 1):
            previous, net = finger, ends[side]
            while net.startswith(("net_", "a_")):
                following = [other for other in segments[net] if other is not previous]
                if len(following) != 1:
                    break
                previous = following[0]
                net = [end for end in previous["terminals"] if end != net][0]
            ends[side] = net
        finger["chain"] = tuple(ends)
    return fingers


def magic_names(netlist):
    """Magic's own net names against the schematic's, from the node names of the rc netlist"""
    names = {}
    for token in re.findall(r"\S+__\S+", Path(netlist).read_text()):
        net, magic = token.split("__", 1)
        names[re.sub(r"[tn]\d+$", "", magic)] = net
    return names


def device_drops(gds, ext, netlist, devices, currents):
    """Mean supply drop (V, pin minus device) at each device's contacts, for currents in uA"""
    names = magic_names(netlist)
    fingers = ext_devices(ext, names)
    drops = {}
    report = {}
    for supply in SUPPLIES:
        mesh = Mesh(gds, supply)
        sign = -1.0 if supply == "vdd" else 1.0
        groups = defaultdict(list)
        for finger in fingers:
            first, second = finger["terminals"]
            if (first in SUPPLIES) == (second in SUPPLIES) or supply not in (first, second):
                continue
            other = second if first == supply else first
            if "chain" in finger:
                other = [end for end in finger["chain"] if end != supply][0]
            groups[(finger["model"], finger["gate"], other)].append(finger)
        injections = []
        taps = {}
        for device in devices:
            if device["supply"] != supply:
                continue
            group = groups.get((device["model"], device["gate"], device["other"]))
            if not group:
                raise SystemExit(f"error: {device['name']} is not found in {ext}")
            share = currents[device["name"]] * 1e-6 / len(group)
            nodes = []
            for finger in group:
                left, bottom, right, top = finger["box"]
                found = [mesh.node("metal1", point) for point in mesh.contacts
                         if left <= point.x * mesh.unit <= right and bottom <= point.y * mesh.unit <= top]
                if not found:
                    raise SystemExit(f"error: no {supply.upper()} contact beside a finger of {device['name']}")
                nodes.append(found)
                injections.extend((node, sign * share / len(found)) for node in found)
            taps[device["name"]] = nodes
        potential = mesh.solve(injections)
        for name, nodes in taps.items():
            drops[name] = -float(np.mean([np.mean(potential[found]) for found in nodes]))
        report[supply] = {"nodes": len(mesh.index), "vias": mesh.via_count,
                          "worst": float(np.max(np.abs(potential)))}
    return drops, report


# RUNS
def simulate(name, folder, schematic, deck, corner):
    """One run of the rails testbench at one corner; returns its figures"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(schematic)
    (folder / f"{name}.sp").write_text(deck)
    config = folder / f"{name}.toml"
    config.write_text(
        f'include = ["signoff/common/corners.toml"]\nname = "rails_{folder.name}_{name}"\n\n'
        f'[spice]\noptions = "maxord=2"\n\n[[cell]]\nname = "if_amp"\nlayout = ""\n'
        f'schematic = "{folder / f"{name}.spice"}"\n\n[[bench]]\nname = "rails"\n'
        f'deck = "{folder / f"{name}.sp"}"\n')
    out = folder / f"sim_{name}"
    run(f"signoff sim {config} rails --corner {corner} --schematic --samples 0 -j 1 --out {out}",
        log=folder / f"{name}.log")
    log = out / "spec" / "rails" / corner / "run.log"
    if not log.is_file():
        raise SystemExit(f"error: {log} is missing")
    figures = {key: float(number) for key, number in
               re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", log.read_text(), flags=re.MULTILINE)}
    for key in ("gain_db", "offset_mv", "out_cm_mv", "vss_pin_mv", "vdd_pin_mv"):
        if key not in figures:
            raise SystemExit(f"error: {log} has no {key}")
    return figures


def run_all(revision=None):
    # each drawing with the schematic that it was drawn for
    variants = [("after", Path("build/layout/if_amp.gds"), SCHEMATIC)]
    if revision:
        folder = FOLDER / "before"
        schematic = folder / "if_amp.spice"
        folder.mkdir(parents=True, exist_ok=True)
        schematic.write_text(run(f"git show {revision}:{SCHEMATIC}"))
        variants.insert(0, ("before", draw(revision, folder / "draw"), schematic))
        (folder / "revision").write_text(revision + "\n")
    extractions = {}
    for variant, gds, schematic in variants:
        if not gds.is_file():
            raise SystemExit(f"error: {gds} is missing: build the layout first")
        text = schematic.read_text()
        extractions[variant] = (gds, *extract(gds, FOLDER / variant / "extract", schematic), text,
                                schematic_devices(text))

    lines = ["variant,corner,case,figure,value"]
    for corner in CORNERS:
        for variant, (gds, ext, netlist, text, devices) in extractions.items():
            # the schematic without drops gives the currents and the reference figures
            quiet = {net: 0.0 for net in SUPPLIES}
            base = simulate(f"none_{corner}", FOLDER / variant / "none", probed_schematic(text, devices),
                            bench(devices, quiet), corner)
            currents = {device["name"]: base[f"i_{device['name'].lower()}"] for device in devices}
            for key in ("gain_db", "offset_mv", "out_cm_mv"):
                lines.append(f"{variant}-none,{corner},none,{key},{base[key]}")
            drops, summary = device_drops(gds, ext, netlist, devices, currents)
            wiring = {net: path_resistance(MACRO[variant][net]) for net in SUPPLIES}
            figures = simulate(f"drops_{corner}", FOLDER / variant, probed_schematic(text, devices, drops),
                               bench(devices, wiring), corner)
            for key in ("gain_db", "offset_mv", "out_cm_mv", "vss_pin_mv", "vdd_pin_mv"):
                lines.append(f"{variant},{corner},drops,{key},{figures[key]}")
            for name, drop in drops.items():
                lines.append(f"{variant},{corner},drops,drop_{name},{drop * 1e3:.6f}")
            for net in SUPPLIES:
                lines.append(f"{variant},{corner},wiring,r_{net},{wiring[net]:.6f}")
                lines.append(f"{variant},{corner},mesh,nodes_{net},{summary[net]['nodes']}")
    (FOLDER / "results.csv").write_text("\n".join(lines) + "\n")
    print(f"wrote {FOLDER / 'results.csv'}")


def report():
    path = FOLDER / "results.csv"
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing: run 'scripts/rails.py run' first")
    value = {}
    for line in path.read_text().splitlines()[1:]:
        variant, corner, _, key, number = line.split(",")
        value[(variant, corner, key)] = float(number)
    variants = [variant for variant in ("before", "after") if (variant, "tt", "gain_db") in value]
    if not variants:
        raise SystemExit(f"error: {path} holds no run")

    def mean_drop(variant, corner, names):
        return sum(value[(variant, corner, f"drop_{name}")] for name in names) / len(names)

    rows = []
    for variant in variants:
        for corner in CORNERS:
            gain = value[(variant, corner, "gain_db")] - value[(f"{variant}-none", corner, "gain_db")]
            offset = value[(variant, corner, "offset_mv")] - value[(f"{variant}-none", corner, "offset_mv")]
            bleed = (value[(variant, corner, "drop_XPCP")] - value[(variant, corner, "drop_XPCN")])
            tail = -value[(variant, corner, "drop_XMT")] + value[(variant, corner, "vss_pin_mv")]
            rows.append(f"   * - {variant}\n     - {corner}\n     - {offset:+.3f}\n     - {gain:+.3f}\n"
                        f"     - {bleed:+.3f}\n     - {tail:.2f}")
    stamp = FOLDER / "before" / "revision"
    revision = f" (git revision {stamp.read_text().strip()})" if stamp.is_file() else ""
    text = f""".. Written by scripts/rails.py report from build/rails/results.csv; do not edit.

Supply drops of the IF amplifier
================================

The resistance of the VDD and VSS nets of the drawn if_amp is extracted from its GDS by
``scripts/rails.py``, every metal on a grid and every cut as its own resistor, with the cell's
pin as the reference. Each device that the supplies feed draws its current from the schematic at
the same corner through the contacts beside its fingers, and its mean drop is put in series with
it in a copy of the schematic. The macro's wiring from the cell's pins to its straps is added as
a resistor in each pin. The table gives what the drops cost against the same schematic with
none, in ``benches/if_rails.sp`` (gain from XP-XN to IFP-IFN at 30 MHz into the IF load, offset
of IFP-IFN). "Bleed" is the drop at the IFP CTRL bleeds less that at the IFN ones, "tail" the
rise of the tail's sources above the strap.

Each drawing is simulated on the schematic that it was drawn for. ``before`` is the first
drawing{revision}, with both supply pins on Metal1 at one edge. Its wiring met the VSS strap
beside the cell, about 92 um below the core's tap, whose diode is the tail mirror's reference,
and the current of the core and the LO buffer in that stretch of strap is not in its figures.
``after`` is the present drawing, with the source-degenerated pair, interleaved bleeds and
supply planes, whose VSS meets the strap at the core's tap.

.. list-table::
   :header-rows: 1

   * - Layout
     - Corner
     - Offset (mV)
     - Gain (dB)
     - Bleed (mV)
     - Tail (mV)
{chr(10).join(rows)}

Macro wiring in series with the pins: {", ".join(f"{variant} VSS {value[(variant, 'tt', 'r_vss')]:.2f} ohm, VDD {value[(variant, 'tt', 'r_vdd')]:.2f} ohm" for variant in variants)}.
Run with ``make rails``.
"""
    REPORT.write_text(text)
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    if len(sys.argv) >= 2 and sys.argv[1] == "run":
        run_all(sys.argv[2] if len(sys.argv) > 2 else None)
    elif len(sys.argv) == 2 and sys.argv[1] == "report":
        report()
    else:
        raise SystemExit(__doc__)
