"""Double-sideband noise-figure estimate at the IF, from .noise with the ring held in one state."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import circuit, rawfile, spice
from .signals import MeasurementError

TEMPLATE = spice.ROOT / "benches" / "model" / "noise.sp"
IF_FREQUENCY = 30e6
GATE_SWING = 0.6                  # V, each gate's step from VB while the LO holds it

# DEVICE GROUPS
# Devices as ngspice names their noise vectors, less the onoise_ prefix
GROUPS = {
    "source": ["rrfp", "rrfn"],
    "switch": [f"n.xquad.{name}.nsg13_lv_nmos" for name in ("xmpp", "xmnn", "xmpn", "xmnp")],
    "pair": [f"n.xif.xstage.{name}.nsg13_lv_nmos" for name in ("xm1", "xm2")],
    "bleed": [f"n.xif.xstage.{name}.nsg13_lv_pmos" for name in ("xpbp", "xpbn", "xpcp", "xpcn")],
    "load": ["n.xif.xstage.xrlp.nr1", "n.xif.xstage.xrln.nr1"],
    "rif": ["n.xif.xstage.xrip.nr1", "n.xif.xstage.xrin.nr1"],
    "rhigh": ["n.xif.xcmfb.xrsp.nr1", "n.xif.xcmfb.xrsn.nr1"],
}
RPPD = ("load", "rif")
MUST_BE_NOISY = ("source", "load", "rif", "rhigh")


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"noise density {name} is {value}")
    return value


def contributions(vectors, frequency=IF_FREQUENCY):
    """Total output noise density and each device's, in V/sqrt(Hz), at one frequency.

    vectors holds ngspice's noise spectrum plot: frequency, onoise_spectrum and one
    onoise_DEVICE vector per device, with onoise_DEVICE_SOURCE for its generators.
    The devices must add up, in power, to the total.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise MeasurementError(f"noise run has no {name} vector")
    rates = np.real(np.asarray(vectors["frequency"], dtype=complex))
    matches = np.nonzero(np.abs(rates - frequency) <= 1e-6 * frequency)[0]
    if len(matches) != 1:
        raise MeasurementError(f"noise run has {len(matches)} points at {frequency / 1e6:g} MHz, not one")
    index = matches[0]

    def density(name):
        data = np.real(np.asarray(vectors[name]))
        if len(data) != len(rates):
            raise MeasurementError(f"{name} has {len(data)} points, the frequency vector {len(rates)}")
        return _finite(name, data[index])

    total = density("onoise_spectrum")
    if total <= 0:
        raise MeasurementError("total output noise is zero")

    # A vector whose name extends another's by _SOURCE is one generator of that device.
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    devices = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(1, len(parts))):
            continue
        devices[name] = density("onoise_" + name)
    if not devices:
        raise MeasurementError("noise run has no per-device contributions")

    added = sum(value ** 2 for value in devices.values())
    if abs(added / total ** 2 - 1) > 1e-3:
        raise MeasurementError(f"device contributions add up to {100 * added / total ** 2:.4g} % of the total")
    return total, devices


def group_power(devices, names):
    """Summed noise power of the named devices."""
    missing = [name for name in names if name not in devices]
    if missing:
        raise MeasurementError(f"noise run has no contribution of {', '.join(missing)}")
    return sum(devices[name] ** 2 for name in names)


def figures(total, devices):
    """NF estimate and the shares of output noise power at the IF, in percent.

    nf_dsb_db compares the total output noise with the part that the two 50 ohm source
    resistors make, with the ring held in one state, so the RF sees the IF amplifier through
    two on switches and both sidebands of the source count as signal. It is an estimate. It
    leaves out the folding of noise from the LO's harmonics and the switches' time-varying
    noise through each edge. With ideal square-wave switching the source noise folded from
    the bands around 3, 5, 7 and more times the LO is 1 - 8/pi^2 of the source part, which
    alone puts the real figure about 0.9 dB higher.
    """
    total_power = total ** 2
    power = {group: group_power(devices, names) for group, names in GROUPS.items()}
    power["rppd"] = sum(power[group] for group in RPPD)
    for group in MUST_BE_NOISY + ("rppd",):
        if not power[group] > 0:
            raise MeasurementError(f"the {group} devices make no noise at the IF")
    if power["source"] > total_power:
        raise MeasurementError("the source resistors make more noise than the total")

    values = {"nf_dsb_db": 10 * math.log10(total_power / power["source"]),
              "output_noise_nv": total * 1e9}
    for group, part in power.items():
        values[f"{group}_noise_share_pct"] = 100 * part / total_power
    return values


def band(path):
    """Output noise density and NF estimate over the band run, as arrays by frequency."""
    vectors = _read(path)
    for name in ("frequency", "onoise_spectrum", "onoise_rrfp", "onoise_rrfn"):
        if name not in vectors:
            raise MeasurementError(f"{Path(path).name} has no {name} vector")
    rates = np.real(np.asarray(vectors["frequency"], dtype=complex))
    total, positive, negative = (np.real(np.asarray(vectors[name]))
                                 for name in ("onoise_spectrum", "onoise_rrfp", "onoise_rrfn"))
    source = positive ** 2 + negative ** 2
    densities = np.concatenate([total, positive, negative])
    if not (np.all(np.isfinite(densities)) and np.all(densities >= 0) and np.all(source > 0)):
        raise MeasurementError(f"{Path(path).name} holds a zero or invalid noise density")
    if rates.min() > IF_FREQUENCY or rates.max() < IF_FREQUENCY:
        raise MeasurementError(f"{Path(path).name} does not span {IF_FREQUENCY / 1e6:g} MHz")
    return {"frequency": rates, "output_noise": total, "nf_dsb_db": 10 * np.log10(total ** 2 / source)}


def _read(path):
    try:
        return rawfile.read(path)
    except (OSError, rawfile.RawFileError) as error:
        raise MeasurementError(f"noise run output unreadable: {error}") from error


def read(path, frequency=IF_FREQUENCY):
    """Figures from the raw file of the run at the IF."""
    return figures(*contributions(_read(path), frequency))


def solvers(log_text):
    """Fails unless every analysis in the log ran on the sparse solver."""
    used = re.findall(r"^\s*Using (\S+) .*Direct Linear Solver", log_text, re.MULTILINE | re.IGNORECASE)
    if not used:
        raise MeasurementError("the ngspice log names no linear solver")
    if any(name.upper() != "SPARSE" for name in used):
        raise MeasurementError(f"noise run used {', '.join(sorted(set(used)))}; .noise needs the sparse solver")


def run(folder, netlist, gate_swing=GATE_SWING):
    """Write and run the noise deck in folder, and return its figures at the IF. The netlist given
    is the one the deck simulates, whose drawn macro gives the routes' wire loads."""
    folder = Path(folder)
    wires = circuit.wire_lines(["ibias", "rfp", "rfn", "xp", "xn", "ifp", "ifn"], netlist)
    deck = spice.write_deck(TEMPLATE, folder, {"gate_swing": gate_swing, "noise_wires": wires})
    solvers(spice.run(deck))
    band(folder / "noise_band.raw")
    return read(folder / "noise_if.raw")


def main():
    try:
        environment = spice.environment()
        values = run(environment["SIGNOFF_DIR"], Path(environment["SIGNOFF_NETLIST"]).read_text())
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
