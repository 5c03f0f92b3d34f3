"""Values taken from the circuit files: instance lines, device sizes and the top level's wire loads."""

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


def wire_lines(nets):
    """The top level's wire loads on these nets, as deck lines to ground."""
    loads = wire_loads()
    missing = [net for net in nets if net not in loads]
    if missing:
        raise MeasurementError(f"ip/makring.spice has no wire load on {', '.join(missing)}")
    return "\n".join(f"Cwire_{net} {net} 0 {loads[net]}" for net in nets)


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
