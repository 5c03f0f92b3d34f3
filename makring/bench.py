"""Figures of the Makring testbenches, computed from the raw files that the decks write.

Each function reads its deck's raw file in the run folder and returns the
figures as a dictionary; main() prints them as "name = value" for sign-off.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile
from .signals import (MeasurementError, compression_point, frequency, settling_time,
                      sliding_amplitude, steady_value, tone, uniform)

# STIMULUS
F_RF = 2.4e9
F_LO = 2.37e9
F_IF = F_RF - F_LO
IF_PERIOD = 1 / F_IF
RF_DBM = -40.0                    # chain and wake-up testbenches
LO_AVAILABLE_DBM = 0.0            # both sides together
TERMINATION = 50.0                # per RF side
IF_FLOOR = 2e-3                   # V peak differential, about -7 dB of conversion gain at -40 dBm


def available_rms(power_dbm):
    """Available differential source voltage: what the 100 ohm source puts across a matched load."""
    return math.sqrt(10 ** (power_dbm / 10) * 1e-3 * 2 * TERMINATION)


def available_dbm(emf_peak):
    """Available power of both RF sides from the peak EMF of one side, the inverse of available_rms."""
    return 10 * math.log10(emf_peak ** 2 / (4 * TERMINATION) / 1e-3)


def conversion_gain_db(if_peak, power_dbm):
    """Differential IF rms over the available RF source voltage, in dB."""
    return 20 * math.log10(abs(if_peak) / math.sqrt(2) / available_rms(power_dbm))


def vector(data, name):
    """A vector by name; ngspice may write a vector made with let as v(name) or i(name)."""
    for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
        if key in data:
            return data[key]
    raise MeasurementError(f"the raw file has no vector '{name}' (it has {sorted(data)})")


def load(folder, name):
    path = Path(folder) / name
    if not path.exists():
        raise MeasurementError(f"{path} is missing: the deck did not write it")
    return rawfile.read(path)


def window_mean(time, value, start, stop, step=2e-12):
    return float(np.mean(uniform(time, value, start, stop, step)[1]))


def conversion(data, vdd):
    """IF frequency, gain and supply power over the last IF periods of a run at -40 dBm RF."""
    time = vector(data, "time")
    output = vector(data, "if_diff")
    stop = time[-1]
    start = stop - 3 * IF_PERIOD

    if_tone = tone(time, output, F_IF, start, 3 * IF_PERIOD)
    figures = {}
    # the frequency fit takes its own, longer window, so that it does not share the coherent one
    rate = frequency(time, output, stop - 4 * IF_PERIOD, stop, IF_FLOOR)
    if rate is not None:
        figures["if_mhz"] = rate / 1e6
    figures["if_peak_mv"] = abs(if_tone) * 1e3
    figures["gain_db"] = conversion_gain_db(if_tone, RF_DBM)
    figures["if_phase_deg"] = math.degrees(np.angle(if_tone))
    figures["power_mw"] = vdd * window_mean(time, vector(data, "supply_current"), start, stop) * 1e3
    return figures


def chain(folder, vdd):
    data = load(folder, "chain.raw")
    figures = conversion(data, vdd)
    time = vector(data, "time")
    figures["makring_seq_ua"] = window_mean(time, vector(data, "i_makring_seq"), time[-1] - 3 * IF_PERIOD,
                                            time[-1]) * 1e6
    return figures


def macro(folder, vdd):
    return conversion(load(folder, "macro.raw"), vdd)


def lo_range(folder, vdd, settle=20e-9):
    """Gain and supply power over the last IF period of the short macro run at one LO level."""
    data = load(folder, "lo_range.raw")
    time = vector(data, "time")
    stop = time[-1]
    start = stop - IF_PERIOD
    if start < settle:
        raise MeasurementError(f"the run ends at {stop * 1e9:.1f} ns, before one IF period after settling")
    if_tone = tone(time, vector(data, "if_diff"), F_IF, start, IF_PERIOD)
    return {"if_peak_mv": abs(if_tone) * 1e3,
            "gain_db": conversion_gain_db(if_tone, RF_DBM),
            "power_mw": vdd * window_mean(time, vector(data, "supply_current"), start, stop) * 1e3}


def lowest_converting(gains, floor):
    """Lowest LO level of a sweep from which every higher level converts with at least floor dB of
    gain, or None when the highest level does not. Every level must have a gain."""
    if not gains:
        raise MeasurementError("the LO sweep holds no level")
    missing = sorted(level for level, gain in gains.items() if gain is None or not math.isfinite(gain))
    if missing:
        raise MeasurementError(f"no gain at LO levels {missing}")
    lowest = None
    for level in sorted(gains, reverse=True):
        if gains[level] < floor:
            break
        lowest = level
    return lowest


def steps(time, amplitude, shortest):
    """(start, stop, amplitude) of each stretch of constant stimulus amplitude."""
    edges = np.nonzero(np.abs(np.diff(amplitude)) > 1e-9)[0]
    bounds = [time[0]] + [time[i + 1] for i in edges] + [time[-1]]
    result = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop - start >= shortest:
            middle = np.searchsorted(time, (start + stop) / 2)
            result.append((start, stop, float(amplitude[middle])))
    return result


def gain_steps(time, output, rf_amplitude):
    """Available RF power, conversion gain and window start of each RF power step.

    The gain is taken over the last IF period of the step.
    """
    result = []
    for start, stop, amplitude in steps(time, rf_amplitude, 2 * IF_PERIOD - 1e-10):
        power = available_dbm(amplitude)
        window = stop - IF_PERIOD
        result.append((power, conversion_gain_db(tone(time, output, F_IF, window, IF_PERIOD), power), window))
    return result


def compression(time, output, sweep, least_steps):
    """P1dB, small-signal gain and the IF output's DC offset at the first step of an RF power sweep."""
    if len(sweep) < least_steps:
        raise MeasurementError(f"only {len(sweep)} RF power steps found")
    powers = [power for power, _, _ in sweep]
    gains = [gain for _, gain, _ in sweep]
    point = compression_point(powers, gains)
    if point is None:
        raise MeasurementError(f"no 1 dB compression up to {max(powers):.1f} dBm; widen the sweep")
    # the tone averages out over the whole IF period of the first window
    return {"ip1db_dbm": point,
            "small_signal_gain_db": float(np.mean(gains[:2])),
            "if_offset_mv": window_mean(time, output, sweep[0][2], sweep[0][2] + IF_PERIOD) * 1e3}


def compress(folder, vdd):
    """Gain at each RF power step, and the 4.7 GHz products at the IF pair's gates at -14 dBm."""
    data = load(folder, "compress.raw")
    time = vector(data, "time")
    output = vector(data, "if_diff")
    gates = vector(data, "gate_diff")
    sweep = gain_steps(time, output, vector(data, "rf_amplitude"))
    figures = compression(time, output, sweep, 6)
    first = sweep[0][2]
    figures["tail_vds_margin_mv"] = window_mean(time, vector(data, "tail_margin"), first, first + IF_PERIOD) * 1e3
    for power, _, window in sweep:
        if abs(power + 14) < 0.05:
            if_at_gate = abs(tone(time, gates, F_IF, window, IF_PERIOD))
            products = [abs(tone(time, gates, F_LO + F_RF, window, IF_PERIOD)),
                        abs(tone(time, gates, 3 * F_LO - F_RF, window, IF_PERIOD))]
            figures["hf_product_dbc"] = 20 * math.log10(max(products) / if_at_gate)
    if "hf_product_dbc" not in figures:
        raise MeasurementError("no step at -14 dBm for the 4.7 GHz product")
    return figures


def compress_mismatch(folder, vdd):
    """Input compression and the IF offset of one mismatch seed, from the short sweep."""
    data = load(folder, "compress_mismatch.raw")
    time = vector(data, "time")
    output = vector(data, "if_diff")
    return compression(time, output, gain_steps(time, output, vector(data, "rf_amplitude")), 6)


def lo_at_rf(data):
    """LO power delivered into both RF terminations, and its distance below the available LO."""
    time = vector(data, "time")
    start = time[-1] - IF_PERIOD
    delivered = 0.0
    for side in ("rfp", "rfn"):
        amplitude = abs(tone(time, vector(data, side), F_LO, start, IF_PERIOD))
        delivered += amplitude ** 2 / (2 * TERMINATION)
    delivered_dbm = 10 * math.log10(delivered / 1e-3)
    return {"lo_at_rf_dbm": delivered_dbm, "lo_rf_db": LO_AVAILABLE_DBM - delivered_dbm}


def leakage(folder, vdd):
    data = load(folder, "leakage.raw")
    figures = lo_at_rf(data)
    time = vector(data, "time")
    start = time[-1] - IF_PERIOD
    figures["if_offset_mv"] = window_mean(time, vector(data, "if_diff"), start, time[-1]) * 1e3
    return figures


def core(folder, vdd):
    return lo_at_rf(load(folder, "core.raw"))


def gain_track(time, output, start, stop):
    ends, amplitudes = sliding_amplitude(time, output, F_IF, start, stop, IF_PERIOD / 8)
    with np.errstate(divide="ignore"):
        gains = 20 * np.log10(np.maximum(amplitudes, 1e-12) / math.sqrt(2) / available_rms(RF_DBM))
    return ends, gains


def falling_edge(time, value, level, after=0.0):
    """Time of the first falling crossing of level after a given time, interpolated."""
    index = np.nonzero((value[:-1] > level) & (value[1:] <= level) & (time[:-1] >= after))[0]
    if len(index) == 0:
        return None
    i = index[0]
    return time[i] + (value[i] - level) / (value[i] - value[i + 1]) * (time[i + 1] - time[i])


def wakeup(folder, vdd):
    """Release to gain within 1 dB of the static copy's final gain, with FAST's fall and the
    settling after it, and the IBIAS pin in power-down."""
    data = load(folder, "wakeup.raw")
    time = vector(data, "time")
    stop = time[-1]

    ends, static_gains = gain_track(time, vector(data, "if_static"), stop - 4 * IF_PERIOD, stop)
    final = steady_value(static_gains[::8], 0.05)
    if final is None:
        raise MeasurementError("the static-enable reference is still moving at the end of the run")

    release = falling_edge(time, vector(data, "pd_level"), vdd / 2)
    fall = falling_edge(time, vector(data, "fast_level"), vdd / 2, after=release or 0.0)
    if release is None or fall is None:
        raise MeasurementError("PD release or FAST fall not found")
    ends, gains = gain_track(time, vector(data, "if_woken"), release, stop)
    settled = settling_time(ends, gains, final)
    if settled is None:
        raise MeasurementError("the gain is not within 1 dB of final by the end of the run")
    return {"final_gain_db": final,
            "wakeup_ns": (settled - release) * 1e9,
            "fast_fall_ns": (fall - release) * 1e9,
            "settle_after_fast_ns": (settled - fall) * 1e9,
            "ibias_pd_v": window_mean(time, vector(data, "ibias_pin"), release - 20e-9, release - 1e-9)}


def rising_edge(time, value, level):
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    if len(index) == 0:
        return None
    i = index[0]
    return time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])


def startup(folder, vdd, band=0.02, cm_band=0.01):
    """Time from EN rising until each first-stage NMOS and PMOS gate, and the IF output common
    mode, averaged over one LO period, stay within their bands of their final values."""
    data = load(folder, "startup.raw")
    time = vector(data, "time")
    enable = rising_edge(time, vector(data, "enable"), vdd / 2)
    if enable is None:
        raise MeasurementError("EN never rose")
    period = 1 / F_LO
    stop = time[-1]
    ends = np.arange(enable + period, stop + 1e-15, period / 4)

    def settled_after_enable(name, tolerance):
        value = vector(data, name)
        averages = np.array([window_mean(time, value, end - period, end, 1e-12) for end in ends])
        final = window_mean(time, value, stop - 20 * period, stop, 1e-12)
        earlier = window_mean(time, value, stop - 40 * period, stop - 20 * period, 1e-12)
        if abs(final - earlier) > tolerance / 4:
            raise MeasurementError(f"{name} still drifts at the end of the run")
        settled = settling_time(ends, averages, final, tolerance)
        if settled is None:
            raise MeasurementError(f"{name} has not settled by the end of the run")
        figures[f"{name}_final_v"] = final
        return (settled - enable) * 1e9

    figures = {}
    figures["settle_ns"] = worst_case([settled_after_enable(gate, band)
                                       for gate in ("input_p", "input_n", "gate_p", "gate_n")])
    figures["cmfb_settle_ns"] = settled_after_enable("output_cm", cm_band)
    return figures


def two_tone(folder, vdd, tone_dbm=-25.0, spacing=1e6):
    """Input third-order intercept from the IF tones at 30 and 31 MHz and their products at 29 and
    32 MHz, over the last microsecond."""
    data = load(folder, "two_tone.raw")
    time = vector(data, "time")
    output = vector(data, "if_diff")
    window = 1 / spacing
    start = time[-1] - window

    def level(frequency):
        return 20 * math.log10(abs(tone(time, output, frequency, start, window)))

    tones = [level(F_IF), level(F_IF + spacing)]
    products = [level(F_IF - spacing), level(F_IF + 2 * spacing)]
    figures = {"tone_gain_db": conversion_gain_db(10 ** (tones[0] / 20), tone_dbm)}
    figures["im3_dbc"] = max(products) - min(tones)
    figures["iip3_dbm"] = tone_dbm - figures["im3_dbc"] / 2
    return figures


def worst_case(values):
    """Largest of several figures; a missing one makes the worst unknown."""
    if any(value is None for value in values):
        raise MeasurementError("a case has no figure, so the worst case is unknown")
    return max(values)


BENCHES = {"chain": chain, "macro": macro, "lo_range": lo_range, "compress": compress, "compress_mismatch": compress_mismatch,
           "leakage": leakage, "core": core, "wakeup": wakeup, "startup": startup, "two_tone": two_tone}


def main(argv=None, benches=None, module="makring.bench"):
    """Prints the figures of one bench, named by the only argument, from its run folder."""
    benches = BENCHES if benches is None else benches
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[0]](folder, vdd)
    except (MeasurementError, rawfile.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
