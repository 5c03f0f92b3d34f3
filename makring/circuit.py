"""Values taken from the circuit files: instance lines, device sizes and the top level's wire loads."""

import functools
import re

from .signals import MeasurementError
from .spice import ROOT


def wire_loads():
    """Wire-load estimates of the top level by net, from its circuit file."""
    text = (ROOT / "ip" / "makring.spice").read_text()
    loads = {net.lower(): value for net, value in
             re.findall(r"^Cwire_\w+\s+(\S+)\s+VSS\s+(\S+)", text, re.MULTILINE)}
    if not loads:
        raise MeasurementError("ip/makring.spice has no wire loads 'Cwire_NAME NET VSS VALUE'")
    return loads


@functools.lru_cache(maxsize=4)
def subcircuits(text):
    """Ports and body lines of each subcircuit of a netlist, by lower-case name. The model bench
    asks for the same netlist once per placeholder, so a parse is kept; callers must not change it."""
    found = {}
    name = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            found[name] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith("*"):
            found[name][1].append(fields)
    return found


def net_capacitance(body):
    """Extracted capacitance on each net of a subcircuit body, every capacitor counted as to ground."""
    total = {}
    for fields in body:
        if fields[0][0].lower() != "c" or len(fields) < 4:
            continue
        try:
            value = float(fields[3])
        except ValueError as error:
            raise MeasurementError(f"unreadable capacitor line: {' '.join(fields)}") from error
        for net in fields[1:3]:
            total[net.lower()] = total.get(net.lower(), 0.0) + value
    return total


def route_loads(netlist_text, macro="makring_analog"):
    """Wiring capacitance of the routes between the blocks of the drawn macro, by net.

    Each net's capacitance in the macro's extraction, less what the extraction of each block that
    it reaches has on its own port, leaves the route's. A macro given as a schematic has none.
    """
    cells = subcircuits(netlist_text)
    if macro not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {macro}")
    schematic = subcircuits((ROOT / "ip" / f"{macro}.spice").read_text())
    if macro not in schematic:
        raise MeasurementError(f"ip/{macro}.spice has no subcircuit {macro}")
    routes = net_capacitance(cells[macro][1])
    for fields in schematic[macro][1]:
        if fields[0][0].lower() != "x":
            continue
        block = fields[-1].lower()
        if block not in cells:
            raise MeasurementError(f"the netlist has no subcircuit {block} of the macro")
        ports, body = cells[block]
        own = net_capacitance(body)
        for net, port in zip((field.lower() for field in fields[1:-1]), ports):
            routes[net] = routes.get(net, 0.0) - own.get(port, 0.0)
    negative = {net: value for net, value in routes.items() if value < -1e-16}
    if negative:
        raise MeasurementError(f"the macro has less capacitance than its blocks on {', '.join(sorted(negative))}")
    return routes


def inner_net(netlist_text, cell, path):
    """The name under which a deck reaches a net inside a cell: the dotted path of the schematic
    (xif.xstage.cm), or the flat name that an extraction gives it (xif_xstage_cm)."""
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    body = cells[cell][1]
    flat = path.replace(".", "_").lower()
    if any(flat in (field.lower() for field in fields[1:]) for fields in body):
        return flat
    instance = path.split(".")[0].lower()
    if any(fields[0].lower() == instance for fields in body):
        return path
    raise MeasurementError(f"{cell} has neither a net {flat} nor an instance {instance}")


def extracted_macro(netlist_text, macro="makring_analog"):
    """Whether the netlist holds the macro's extraction, which has capacitors, or its schematic."""
    cells = subcircuits(netlist_text)
    if macro not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {macro}")
    return bool(net_capacitance(cells[macro][1]))


def wire_lines(nets, netlist_text=None):
    """The wire loads on these nets, as deck lines to ground: the top level's estimate where it has
    one, and the route of the drawn macro from its extraction where the netlist holds it.

    A macro given as its schematic has no routes, as in the benches run on it, so a net between its
    blocks then gets no load; every other case must find one.
    """
    loads = wire_loads()
    routes = route_loads(netlist_text) if netlist_text is not None else {}
    schematic = netlist_text is not None and not extracted_macro(netlist_text)
    lines = []
    for net in nets:
        if net not in loads and routes.get(net, 0.0) <= 0 and not schematic:
            raise MeasurementError(f"no wire load on {net} in ip/makring.spice or the macro's extraction")
        if net in loads:
            lines.append(f"Cwire_{net} {net} 0 {loads[net]}")
        if routes.get(net, 0.0) > 0:
            lines.append(f"Croute_{net} {net} 0 {routes[net]:.4g}")
    return "\n".join(lines)


def hold_plates(plus, minus):
    """The IF amplifier's hold capacitor plates from its circuit file, across the nets given."""
    lines = []
    for instance in ("XCH1", "XCH2"):
        fields = instance_line("if_amp.spice", instance).split(";")[0].split()
        nodes = {"XP": plus, "XN": minus}
        if fields[1] not in nodes or fields[2] not in nodes or fields[3] != "cap_cmim":
            raise MeasurementError(f"ip/if_amp.spice: {instance} is not a cap_cmim across XP and XN")
        lines.append(" ".join([f"X{instance.lower()}", nodes[fields[1]], nodes[fields[2]]] + fields[3:]))
    return "\n".join(lines)


def instance_line(circuit, instance):
    for line in (ROOT / "ip" / circuit).read_text().splitlines():
        if line.split() and line.split()[0] == instance:
            return line
    raise MeasurementError(f"ip/{circuit} has no instance {instance}")


def device_fingers(circuit, instance):
    match = re.search(r"\bng=([0-9]+)", instance_line(circuit, instance))
    return int(match.group(1)) if match else 1


def device_size(circuit, instance):
    """Width and length in metres of one instance line of a circuit file."""
    sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u", instance_line(circuit, instance)))
    if set(sizes) != {"w", "l"}:
        raise MeasurementError(f"ip/{circuit} has no instance {instance} with w and l")
    return float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6
