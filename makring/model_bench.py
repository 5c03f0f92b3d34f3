"""Model bench: block runs at the corner that sign-off gives, the model built from them, and the
model's conversion gain against the transistors' own chain run at the same corner."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import circuit, model, noise, rawfile, spice
from .bench import F_IF, F_LO, IF_PERIOD, conversion_gain_db, steps, vector
from .signals import MeasurementError, tone

ROOT = spice.ROOT
DECKS = ROOT / "benches" / "model"
RF_DBM = -40.0
TEST_RESISTANCE = 1e3             # across the IF side of the loaded ring copy
RELEASE_TO_FAST = 3 * 31.25e-9 - 0.5e-9   # third CLK edge after a release 0.5 ns past an edge
ENABLE_AT = 10e-9

# IMBALANCES OF THE FEEDTHROUGH RUN
GATE_OFFSET = 10e-3
LONGER = 2e-9
FINAL_OFFSET = 10e-3
COUPLING_EXTRA = 0.01             # of C_c, taken as its typical 270 fF at every corner
COUPLING_PLATE = 270e-15
LATE = 1e-12

# bias nodes of the wake run, inside the macro
WAKE_NODES = {"vb": "xcore.vb", "cm": "xif.xstage.cm", "pbias": "xif.xstage.pbias", "ctrl": "xif.ctrl",
              "ngate": "xif.ngate", "gp": "xif.xstage.gp", "gn": "xif.xstage.gn"}

DECK_VALUES = {
    "fall_ns": f"{(ENABLE_AT + RELEASE_TO_FAST) * 1e9:.3f}",
    "fall_end_ns": f"{(ENABLE_AT + RELEASE_TO_FAST) * 1e9 + 0.1:.3f}",
    "stop_ns": f"{(ENABLE_AT + RELEASE_TO_FAST + 4 * IF_PERIOD) * 1e9:.3f}",
    "final_offset": FINAL_OFFSET,
    "cc_extra": f"{COUPLING_EXTRA * COUPLING_PLATE:.4g}",
    "late_phase": f"{180 - 360 * F_LO * LATE:.5f}",
}


def available_peak():
    return model.dbm_to_available_peak(RF_DBM)


# KIT AND CIRCUIT VALUES

def kit_parameter(path, name):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*('([^']*)'|(\S+))", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise MeasurementError(f"{path} has no parameter {name}")
    return match.group(2) if match.group(2) is not None else match.group(3)


def kit_mismatch():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    mos = models / "sg13g2_moslv_mismatch.lib"
    cap = kit_parameter(models / "capacitors_mod_mismatch.lib", "cap_carea_mm")
    area = re.match(r"agauss\(1,\s*([0-9.eE+-]+)", cap)
    if not area:
        raise MeasurementError(f"cap_carea_mm is not an agauss around 1: {cap}")
    return {"nmos": float(kit_parameter(mos, "sg13g2_lv_nmos_delvto_mm")),
            "nmos_length": float(kit_parameter(mos, "sg13g2_lv_nmos_dl_mm")),
            "pmos": float(kit_parameter(mos, "sg13g2_lv_pmos_delvto_mm")),
            "cap": float(area.group(1))}


def circuit_values(netlist):
    """Placeholders of the block decks that come from the circuit files and the macro's extraction."""
    return {
        "ring_wires": circuit.wire_lines(["rfp", "rfn", "lop", "lon", "dp", "dn", "ibias"], netlist),
        "hold_wires": circuit.wire_lines(["xp", "xn"], netlist),
        "amplifier_wires": circuit.wire_lines(["ibias", "xp", "xn", "ifp", "ifn"], netlist),
        "hold_plates": circuit.hold_plates("xp", "xn"),
        "hold_alone": circuit.hold_plates("hp", "hn"),
        **{name: circuit.inner_net(netlist, "makring_analog", path) for name, path in WAKE_NODES.items()},
    }



# BLOCK RUNS

def perturbed_quads(folder):
    """Two copies of the quad from its circuit file: switch XMPP with a DC offset in series with its
    gate (a threshold shift), and XMPP longer. Written into the run folder for the feedthrough run."""
    text = (ROOT / "ip" / "quad.spice").read_text()
    if not re.search(r"^XMPP RFP GP XP VSS sg13_lv_nmos .*\bl=([0-9.]+)u", text, re.MULTILINE):
        raise MeasurementError("ip/quad.spice has no switch line 'XMPP RFP GP XP VSS sg13_lv_nmos ... l='")
    offset = text.replace(".subckt quad ", ".subckt quad_offset ").replace(".ends quad", ".ends quad_offset")
    offset = re.sub(r"^XMPP RFP GP XP", f"Voffset GP GP_SHIFTED dc {GATE_OFFSET}\nXMPP RFP GP_SHIFTED XP",
                    offset, flags=re.MULTILINE)
    longer = text.replace(".subckt quad ", ".subckt quad_long ").replace(".ends quad", ".ends quad_long")
    longer = re.sub(r"^(XMPP RFP GP XP VSS sg13_lv_nmos .*\bl=)([0-9.]+)u",
                    lambda match: f"{match.group(1)}{float(match.group(2)) + LONGER * 1e6:.4f}u",
                    longer, flags=re.MULTILINE)
    path = Path(folder) / "perturbed.spice"
    path.write_text(offset + "\n" + longer)
    return path


def run_decks(folder, names, netlist):
    values = dict(DECK_VALUES, perturbed=perturbed_quads(folder), **circuit_values(netlist))
    for name in names:
        spice.run(spice.write_deck(DECKS / f"{name}.sp", folder, values))


def chain_gain(folder):
    data = rawfile.read(Path(folder) / "chain.raw")
    time = vector(data, "time")
    return conversion_gain_db(tone(time, vector(data, "if_diff"), F_IF, time[-1] - 3 * IF_PERIOD,
                                   3 * IF_PERIOD), RF_DBM)


def ring_run(folder):
    data = rawfile.read(Path(folder) / "ring.raw")
    time = vector(data, "time")
    start = time[-1] - 2 * IF_PERIOD
    open_voltage = tone(time, vector(data, "x_open"), F_IF, start, 2 * IF_PERIOD)
    loaded = tone(time, vector(data, "x_test"), F_IF, start, 2 * IF_PERIOD)
    swing = [abs(tone(time, vector(data, side), F_LO, time[-1] - IF_PERIOD, IF_PERIOD))
             for side in ("gate_p", "gate_n")]
    systematic = tuple(tone(time, vector(data, side), F_LO, time[-1] - IF_PERIOD, IF_PERIOD)
                       for side in ("rf_p", "rf_n"))
    return {"ring_factor": open_voltage / available_peak(), "systematic": systematic,
            "source_impedance": model.thevenin(open_voltage, loaded, TEST_RESISTANCE),
            "gate_swing": float(np.mean(swing))}


def ifamp_run(folder):
    small = rawfile.read(Path(folder) / "ifamp_ac.raw")
    values = {name: complex(vector(small, name)[0])
              for name in ("if_gain", "input_admittance", "hold_admittance")}
    data = rawfile.read(Path(folder) / "ifamp_tran.raw")
    time = vector(data, "time")
    amplitudes, fundamentals, seconds = [], [], []
    for start, stop, _ in steps(time, vector(data, "input_amplitude"), 2 * IF_PERIOD - 1e-10):
        window = stop - IF_PERIOD
        amplitudes.append(abs(tone(time, vector(data, "x_diff"), F_IF, window, IF_PERIOD)))
        fundamentals.append(abs(tone(time, vector(data, "if_diff"), F_IF, window, IF_PERIOD)))
        seconds.append(abs(tone(time, vector(data, "if_diff"), 2 * F_IF, window, IF_PERIOD)))
    if len(amplitudes) < 10:
        raise MeasurementError(f"only {len(amplitudes)} input steps found in the IF amplifier run")
    values["steps"] = (amplitudes, fundamentals, seconds)
    return values


def feed_run(folder):
    data = rawfile.read(Path(folder) / "feed.raw")
    time = vector(data, "time")
    start = time[-1] - IF_PERIOD

    def phasors(copy):
        return [tone(time, vector(data, f"v(rf{side}{copy})"), F_LO, start, IF_PERIOD) for side in "pn"]

    nominal = phasors(0)
    per_unit = {}
    for copy, name, unit in ((1, "threshold", GATE_OFFSET), (2, "length", LONGER), (3, "coupling", COUPLING_EXTRA),
                             (4, "final", FINAL_OFFSET), (5, "taper", LATE)):
        per_unit[name] = tuple((value - base) / unit for value, base in zip(phasors(copy), nominal))
    first_swing = np.mean([abs(tone(time, vector(data, side), F_LO, start, IF_PERIOD))
                           for side in ("first_p", "first_n")])
    nominal_power = sum(abs(value) ** 2 for value in nominal) / (2 * model.TERMINATION)
    return per_unit, float(first_swing), nominal_power


def wake_run(folder):
    """Each bias node's time constant and step once FAST falls, and the IF amplitude with FAST high
    as a share of final."""
    data = rawfile.read(Path(folder) / "wake.raw")
    time = vector(data, "time")
    fall = ENABLE_AT + RELEASE_TO_FAST
    stop = time[-1]
    nodes = {}
    for node in ("vb", "cm", "pbias", "ctrl", "ngate"):
        tau, _, step = model.settling_fit(time, vector(data, f"node_{node}"), fall + 1e-9, stop)
        nodes[node] = (tau, step)
    output = vector(data, "if_diff")
    during = abs(tone(time, output, F_IF, fall - IF_PERIOD, IF_PERIOD))
    final = abs(tone(time, output, F_IF, stop - IF_PERIOD, IF_PERIOD))
    return nodes, during / final


# MODEL

def imbalances(per_unit, first_swing, gate_swing):
    """Sigma of each imbalance from the kit's mismatch coefficients and the devices' sizes in the
    circuit files. The four switches are taken as alike by the ring's symmetry and independent, so
    their sum has twice one switch's sigma. Every other imbalance is between the P and N sides."""
    kit = kit_mismatch()
    width, length = circuit.device_size("quad.spice", "XMPP")
    fingers = circuit.device_fingers("quad.spice", "XMPP")
    threshold = model.pelgrom_sigma(kit["nmos"], width, length)
    # the drawn quad has each finger as its own device, and the kit draws a length for each device
    longer = kit["nmos_length"] / math.sqrt(fingers)
    final = model.trip_sigma(model.pelgrom_sigma(kit["nmos"], *circuit.device_size("lo_final.spice", "Xop_n")),
                             model.pelgrom_sigma(kit["pmos"], *circuit.device_size("lo_final.spice", "Xop_p")))
    # The self-biased stage rests at the Vgs that its NMOS needs for its PMOS's current, so both
    # offsets move its output in full. That only matters against the next inverter's trip point,
    # which its output crosses.
    taper = math.hypot(
        math.hypot(model.pelgrom_sigma(kit["nmos"], *circuit.device_size("lo_buffer.spice", "Xn")),
                   model.pelgrom_sigma(kit["pmos"], *circuit.device_size("lo_buffer.spice", "Xp"))),
        model.trip_sigma(model.pelgrom_sigma(kit["nmos"], *circuit.device_size("lo_buffer.spice", "Xt1p_n")),
                         model.pelgrom_sigma(kit["pmos"], *circuit.device_size("lo_buffer.spice", "Xt1p_p"))))
    plate = kit["cap"] / math.sqrt(math.prod(circuit.device_size("lo_coupling.spice", "Xccp")) * 1e12)
    # an offset delays the edge by offset / slope of the self-biased stage's output, taken as a sine
    delay = taper / (2 * math.pi * F_LO * first_swing)
    sides = math.sqrt(2)
    return [model.Imbalance("threshold", per_unit["threshold"], 2 * threshold),
            model.Imbalance("length", per_unit["length"], 2 * longer),
            model.Imbalance("coupling", per_unit["coupling"], sides * plate),
            model.Imbalance("final", per_unit["final"], sides * final),
            model.Imbalance("taper", per_unit["taper"], sides * delay)], {
        "switch_threshold_sigma_mv": threshold * 1e3, "switch_length_sigma_nm": longer * 1e9,
        "final_trip_sigma_mv": final * 1e3, "taper_offset_sigma_mv": taper * 1e3,
        "taper_delay_sigma_ps": delay * 1e12, "coupling_sigma_pct": plate * 100, "gate_swing_v": gate_swing}


def figures(folder, netlist, with_noise=True):
    ring = ring_run(folder)
    amplifier = ifamp_run(folder)
    gain = model.Gain(ring_factor=ring["ring_factor"], source_impedance=ring["source_impedance"],
                      rest_admittance=amplifier["input_admittance"] - amplifier["hold_admittance"],
                      amplifier_gain=amplifier["if_gain"], hold_admittance=amplifier["hold_admittance"])
    transistors = chain_gain(folder)
    result = {
        "gain_db": gain.gain_db,
        "chain_gain_db": transistors,
        "gain_error_db": abs(gain.gain_db - transistors),
        "ring_factor_db": 20 * math.log10(abs(gain.ring_factor)),
        "open_ring_db": gain.open_ring_db,
        "ring_resistance_ohm": gain.ring_resistance,
        "hold_pf": gain.hold_capacitance * 1e12,
        "hold_pole_mhz": gain.hold_pole_hz / 1e6,
        "coupling_db": 20 * math.log10(abs(gain.coupling)),
        "front_db": 20 * math.log10(abs(gain.front_factor)),
        "if_gain_db": 20 * math.log10(abs(gain.amplifier_gain)),
    }

    # compression and intermodulation, the ring taken as linear
    polynomial = model.fit_polynomial(*amplifier["steps"])
    front = abs(gain.front_factor)
    result.update({
        "a1": polynomial.a1, "a2": polynomial.a2, "a3": polynomial.a3,
        "iip3_dbm": model.available_peak_to_dbm(polynomial.iip3_amplitude() / front),
    })
    # An amplifier that has lost its input (a broken coupling) fits a cubic term of either sign. The
    # model then has no 1 dB point, which is said rather than made up; the gain figures still stand.
    try:
        result["ip1db_dbm"] = model.available_peak_to_dbm(polynomial.p1db_amplitude() / front)
    except MeasurementError as error:
        print(f"note: no model P1dB: {error}", file=sys.stderr)

    # LO feedthrough from mismatch
    per_unit, first_swing, nominal_power = feed_run(folder)
    sources, sizes = imbalances(per_unit, first_swing, ring["gate_swing"])
    systematic = ring["systematic"]
    expected = model.feedthrough_power(sources, systematic)
    samples = model.feedthrough_samples(sources, systematic)
    result.update(sizes)
    result["lo_ft_rms_db"] = model.below_lo_db(expected)
    result["lo_ft_median_db"] = model.below_lo_db(float(np.median(samples)))
    result["lo_ft_worst_of_10_db"] = model.below_lo_db(model.expected_worst_of(samples, 10))
    layout = model.feedthrough_power([], systematic)
    result["lo_ft_layout_db"] = model.below_lo_db(layout)
    result["lo_ft_schematic_floor_db"] = model.below_lo_db(nominal_power)
    result["lo_ft_share_layout_pct"] = 100 * layout / expected
    for item in sources:
        result[f"lo_ft_share_{item.name}_pct"] = 100 * model.feedthrough_power([item]) / expected

    # wake-up
    nodes, fast_ratio = wake_run(folder)
    for node, (tau, step) in nodes.items():
        result[f"tau_{node}_ns"] = tau * 1e9
        result[f"step_{node}_mv"] = step * 1e3
    constant = model.weighted_time_constant(nodes.values())
    result["wakeup_tau_ns"] = constant * 1e9
    result["fast_ratio"] = fast_ratio
    result["wakeup_ns"] = model.wakeup_time(RELEASE_TO_FAST, fast_ratio, constant) * 1e9

    if with_noise:
        # the switches are held at the gate swing of the ring run, the DSB estimate being labelled so
        estimate = noise.run(folder, netlist, gate_swing=f"{ring['gate_swing']:.4f}")
        result.update({name: value for name, value in estimate.items() if np.isscalar(value)})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m makring.model_bench")
    parser.add_argument("--no-noise", action="store_true", help="leave out the .noise estimate")
    args = parser.parse_args(argv)
    try:
        environment = spice.environment()
        folder = Path(environment["SIGNOFF_DIR"])
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
        run_decks(folder, ["chain", "ring", "ifamp", "feed", "wake"], netlist)
        result = figures(folder, netlist, with_noise=not args.no_noise)
    except (MeasurementError, rawfile.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
