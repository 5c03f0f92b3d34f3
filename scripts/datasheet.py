"""Writes doc/datasheet.rst from the run folders of a whole sign-off run (build/signoff/makring/spec),
the two-tone run (build/two_tone/spec) and the crossing runs (build/crossings).

With the argument iq, it writes only the I/Q mode's section at the end of the datasheet, from a whole
sign-off run of signoff/makring_iq.toml (build/signoff/makring_iq/spec); the single mixer's part
keeps that section when it is written.
"""

import datetime
import json
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import figures, replace_tail_section, required_figures, tail_section  # noqa: E402

RUNS = Path("build/signoff/makring/spec")
IQ_RUNS = Path("build/signoff/makring_iq/spec")
IQ_TITLE = "I/Q mode"
TWO_TONE = Path("build/two_tone/spec/two_tone")
CORE_RUNS = Path("build/signoff/mixer_core/spec")
MACRO_RUNS = Path("build/signoff/makring_analog/spec")
OUT = Path("doc/datasheet.rst")
CORNERS = ("tt", "ss_cold", "ff_hot")


def values(bench, corner):
    return required_figures(RUNS / bench / corner)


def seeds(bench, corner, name, runs=RUNS):
    found = [figures(folder).get(name) for folder in sorted((runs / bench).glob(f"{corner}_sample_*"))]
    if not found or None in found:
        raise SystemExit(f"{runs / bench} lacks {name} for a seed at {corner}")
    return found


def number(value, digits=3):
    if value is None:
        return ""
    return f"{value:.{digits}g}"


def over_corners(bench, name, corners=CORNERS):
    found = {corner: values(bench, corner)[name] for corner in corners}
    return min(found.values()), found.get("tt"), max(found.values())


# ELECTRICAL TABLE
# parameter, unit, (min, typ, max), limit, source, footnote
def electrical():
    rows = []
    note = []

    def add(parameter, unit, spread, limit, source, footnote, digits=3):
        note.append(footnote)
        low, typical, high = spread
        rows.append([parameter, number(low, digits), number(typical, digits), number(high, digits),
                     limit, unit, source, f"[{len(note)}]_"])

    add("Conversion gain", "dB", over_corners("chain", "gain_db"), ">= 6", "extracted macro",
        "RF -40 dBm available, LO 0 dBm available, IF load 5 kohm differential and 0.5 pF per side, "
        "sequencer as the kit's cells. Chain bench, corners tt (typ), ss_cold and ff_hot.")
    weak = [required_figures(MACRO_RUNS / "lo_range" / f"{corner}_lo_dbm_-6")["gain_db"] for corner in CORNERS]
    weak_seeds = seeds("lo_range", "ss_cold_lo_dbm_-6", "gain_db", runs=MACRO_RUNS)
    add("Conversion gain, LO at -6 dBm", "dB", (min(weak + weak_seeds), weak[0], max(weak + weak_seeds)), ">= 6",
        "extracted macro",
        "LO -6 dBm available, RF -40 dBm, enables tied on, 55 ns from the operating point. lo_range bench of "
        "signoff/makring_analog.toml at the three corners and over ten fixed mismatch seeds at ss_cold "
        f"({min(weak_seeds):.2f} to {max(weak_seeds):.2f} dB). The LO input range is -6 to +6 dBm available at "
        "every corner; make lo-range (doc/lo_range.rst) steps the LO from -16 to +6 dBm on the extracted macro "
        "and finds the lowest level that converts at each corner.")
    points = seeds("compress_mismatch", "ss_cold", "ip1db_dbm")
    low, typical, high = over_corners("compress", "ip1db_dbm")
    add("Input 1 dB compression", "dBm", (min(low, min(points)), typical, high), ">= -14", "extracted macro",
        "Available RF power at 1 dB gain drop, RF stepped from -40 to -6 dBm. Compress bench at the three "
        f"corners, and the compress_mismatch bench over ten fixed mismatch seeds at ss_cold "
        f"({min(points):.2f} to {max(points):.2f} dBm).")
    tone = {corner: required_figures(TWO_TONE / corner)["iip3_dbm"] for corner in ("tt", "ss_cold")}
    add("Input IP3, model (stretch)", "dBm", over_corners("model", "iip3_dbm"), ">= 0", "model",
        "Two tones 1 MHz apart, from the third-order polynomial fitted to the IF amplifier's block run, "
        "the ring taken as linear. Model bench.")
    add("Input IP3, two tones", "dBm", (None, tone["tt"], None), "", "extracted macro",
        "Two tones at 2.400 and 2.401 GHz, -25 dBm each, from the IM3 products at the IF. two_tone bench "
        f"(make two-tone) at tt, and {tone['ss_cold']:.2f} dBm at ss_cold against the model's "
        f"{values('model', 'ss_cold')['iip3_dbm']:.2f} dBm.")
    leakage = seeds("leakage", "tt", "lo_rf_db")
    add("LO leakage at RF, below LO", "dB", (min(leakage), statistics.median(leakage), max(leakage)),
        ">= 35", "extracted macro",
        "LO power into both 50 ohm RF terminations, RF source at zero, tt, ten fixed mismatch seeds: "
        "min is the worst seed, typ the median. Leakage bench.")
    model_tt = values("model", "tt")
    add("LO leakage at RF, model", "dB", (model_tt["lo_ft_worst_of_10_db"], model_tt["lo_ft_median_db"], None),
        "", "model",
        "The drawn core's own imbalance (ring run) plus the kit's mismatch of the switches' threshold and "
        "length, the final and first taper inverters' trip points and C_c, through sensitivities from the "
        "feedthrough run, tt. min is the expected worst of ten seeds, typ the median. Model bench.")
    add("Wake-up time", "ns", over_corners("wakeup", "wakeup_ns"), "<= 200", "extracted macro",
        "PD release to gain within 1 dB of final, read at the end of a one-IF-period sliding window, "
        "release just after a CLK edge, IBIAS on throughout. Wakeup bench.")
    early = [values("wakeup", f"{corner}_early_1")["wakeup_ns"] for corner in CORNERS]
    add("Wake-up time, release before a CLK edge", "ns", (min(early), early[0], max(early)), "<= 200",
        "extracted macro", "As above with PD released just before a CLK edge, the shortest FAST window, "
        "and IBIAS off in power-down and switched on at release. Wakeup bench with early = 1.")
    add("Wake-up time, model", "ns", over_corners("model", "wakeup_ns"), "", "model",
        "FAST's fall at the third CLK edge, then the IF amplitude recovering with the bias nodes' "
        "step-weighted time constant, read as the wakeup bench reads it. Model bench.")
    chain = {corner: values("chain", corner)["power_mw"] for corner in CORNERS}
    add("Active power", "mW", (chain["ss_cold"], chain["tt"], chain["ff_hot"]), "<= 4.8 at tt", "extracted macro",
        "Supply power while converting, the 10 uA bias current counted at VDD. Chain bench.")
    add("Power-down current", "uA", (None, values("powerdown", "tt")["idd_ua"], values("powerdown", "ff_hot")["idd_ua"]),
        "<= 2 at ff_hot", "extracted macro",
        "PD high, IBIAS off, LO and CLK running, read from a transient. Powerdown bench at tt (typ) "
        "and ff_hot (max).")
    add("DSB noise figure at the IF, estimate", "dB", over_corners("model", "nf_dsb_db"), "", "model",
        "Estimate from .noise with the switches held in one state: total output noise over the part from "
        "the two 50 ohm sources at 30 MHz. It leaves out the noise folded from the LO's harmonics and the "
        "switches' time-varying noise. Model bench.")
    add("Model gain less transistor gain", "dB", over_corners("model", "gain_error_db"), "<= 0.5", "model",
        "Magnitude of the model's conversion gain less that of the model bench's own chain run at the same "
        "corner (extracted macro, enables held by tie cells). Model bench.", digits=2)
    add("LO first stage phase margin", "deg", over_corners("stability", "phase_margin_deg"), ">= 60",
        "schematic", "Loop broken at the self-biased stage's input. Stability bench.")
    add("IF common-mode loop phase margin", "deg", over_corners("stability", "cmfb_phase_margin_deg"), ">= 60",
        "schematic", "Loop broken at the trimmed bleeds' gates. Stability bench.")
    add("IF output common mode", "V", over_corners("startup", "output_cm_final_v"), "", "extracted macro",
        "After start-up, no RF. Startup bench.")
    add("Hold capacitor products at the IF pair", "dBc", over_corners("compress", "hf_product_dbc"), "<= -20",
        "extracted macro", "Larger of the 4.77 GHz and 4.71 GHz products at the pair's gates against the IF "
        "tone, -14 dBm RF. Compress bench.")
    return rows, note


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {item}" for item in row[1:]]
    return lines + [""]


def model_table():
    names = [("Ring conversion factor into C_h (dB)", "ring_factor_db"),
             ("Ring source resistance (ohm)", "ring_resistance_ohm"),
             ("Hold pole (MHz)", "hold_pole_mhz"),
             ("Coupling into the IF amplifier (dB)", "coupling_db"),
             ("IF amplifier gain into its load (dB)", "if_gain_db"),
             ("Model conversion gain (dB)", "gain_db"),
             ("Chain conversion gain, own run (dB)", "chain_gain_db"),
             ("a1, XP-XN to IF", "a1"),
             ("a3 (1/V^2)", "a3"),
             ("Input P1dB, model (dBm)", "ip1db_dbm"),
             ("Bias time constant after FAST (ns)", "wakeup_tau_ns"),
             ("IF amplitude with FAST high, share of final", "fast_ratio"),
             ("LO leakage, drawn core alone, no mismatch (dB)", "lo_ft_layout_db"),
             ("Output noise at 30 MHz (nV/sqrt(Hz))", "output_noise_nv"),
             ("Noise share of the IF pair (%)", "pair_noise_share_pct"),
             ("Noise share of the PMOS bleeds (%)", "bleed_noise_share_pct"),
             ("Noise share of the rppd resistors (%)", "rppd_noise_share_pct"),
             ("Noise share of the rhigh sense resistors (%)", "rhigh_noise_share_pct")]
    rows = []
    for label, name in names:
        rows.append([label] + [number(values("model", corner)[name], 4) for corner in CORNERS])
    return list_table(["Model parameter or figure", "tt", "ss_cold", "ff_hot"], rows, [46, 18, 18, 18])


def sequencer_table():
    logic = values("logic", "tt")
    flow = values("flow", "tt")
    rows = [["Failures of the self-checking testbench, RTL and gates", number(logic["failures"]), "0"],
            ["Outputs unknown after reset, RTL and gates", number(logic["unknown_outputs"]), "0"],
            ["Worst setup slack, slow and fast corners, 5 % derate (ns)", number(flow["setup_slack_ns"], 4), ">= 0"],
            ["Worst hold slack, slow and fast corners, 5 % derate (ns)", number(flow["hold_slack_ns"], 3), ">= 0"],
            ["Detailed-routing violations", number(flow["route_violations"]), "0"]]
    return list_table(["Sequencer check", "Figure", "Limit"], rows, [60, 20, 20])


TEXT_HEAD = """\
Makring receive mixer
=====================

Makring converts a 2.4 GHz RF input to a 30 MHz IF with a 2.37 GHz LO, on IHP SG13G2 at 1.2 V. A
passive double-balanced ring of four NMOS switches, biased near threshold by a replica, does the
conversion in voltage mode into a hold capacitor, and a resistively loaded differential pair with
common-mode feedback lifts the IF into a 5 kohm load. A power-down pin and a clocked sequencer give a
wake-up within 200 ns at every corner. Nothing is trimmed.

Every figure below names its source: the extracted macro (makring_analog drawn with lo_buffer,
mixer_core and if_amp, extracted with capacitance only), the schematic, or the model built from block
runs at the same corner. Typical
figures are at tt (27 C, 1.2 V). Min and max are over the corners tt, ss_cold (-40 C, 1.08 V, wcs
passives) and ff_hot (85 C, 1.32 V, bcs passives), and over mismatch seeds where a footnote says so.

Block diagram
-------------

::

   LOP/LON --> lo_buffer --> lo_final --> lo_coupling --> GP/GN
               self-biased   final        C_c, R_b to VB    |
               first stage                    ^          +------+
                                              |          | quad | <-- RFP/RFN
   IBIAS ----> gate_bias ----- VB ------------+          +------+
                    |                                      XP/XN
                    +---- tail mirror ---------------->  if_amp --> IFP/IFN
   CLK, PD --> makring_seq --> EN, FAST, BOOST, READY

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V nominal
   * - RFP, RFN
     - input
     - 2.4 GHz RF from 50 ohm per side, held at VSS by about 5 kohm on chip
   * - LOP, LON
     - input
     - 2.37 GHz LO, 0 dBm available in total, AC-coupled on chip
   * - IFP, IFN
     - output
     - 30 MHz IF into 5 kohm differential and 0.5 pF per side
   * - IBIAS
     - input
     - 10 uA sunk into the chip, may stay on in power-down
   * - PD
     - input
     - power-down, active high, asynchronous, a pulse restarts the wake-up when it is long enough to reset the sequencer, and a shorter one is ignored
   * - CLK
     - input
     - 32 MHz, must run from PD release until READY
   * - READY
     - output
     - high from the sixth CLK edge after release, status only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - LO available power, both sides
     -
     - 0
     -
     - dBm
   * - Bias current IBIAS
     -
     - 10
     -
     - uA
   * - CLK frequency
     -
     - 32
     -
     - MHz

Electrical characteristics
--------------------------

"""

TEXT_MODEL = """
The model
---------

The model (``makring/model.py``) builds the conversion gain from the ring's conversion factor into the
hold capacitor C_h, the ring's source impedance, the admittance that the IF amplifier adds beside C_h,
and the amplifier's gain into its load. Each comes from a block run made by the model bench at the
corner that sign-off gives it. Compression and intermodulation come from a third-order polynomial
fitted to the IF amplifier's fundamental and second harmonic over stepped input amplitudes, with the
ring taken as linear. The LO feedthrough adds the drawn core's own imbalance to the kit's mismatch
through measured sensitivities. The wake-up uses the bias nodes' time constants after FAST falls. The
noise figure is an estimate from .noise with the switches held in one state.

"""

TEXT_CURVES = """
Curves
------

.. figure:: compression.png

   Conversion gain against available RF power. Points from the compress bench (extracted macro), lines
   from the model's polynomial through the front end, at each corner.

.. figure:: wakeup.png

   Conversion gain against time after PD release, wakeup bench (extracted macro), released just after
   a CLK edge (solid) and just before one (dashed). Dotted lines are the model's wake-up time for a
   release just after a CLK edge.

.. figure:: corners.png

   Conversion gain and P1dB from the compress bench at the sign-off corners (extracted macro) and at the
   crossings of the supply, temperature and process ranges (schematic).

.. figure:: layout.png

   mixer_core as drawn (82.4 x 48.6 um): the quad in common centroid, lo_final and lo_coupling on the
   quad's axis, and the gate-bias replica with its decoupling capacitor beside the quad.

.. figure:: layout_macro.png

   makring_analog as drawn (120.3 x 182.3 um): lo_buffer at the top, mixer_core, and if_amp with its
   four MIM plates at the bottom, all on one axis, with the supply straps and the control columns on
   the right.

Sequencer
---------

FAST falls on the third CLK edge after PD release, 62.5 ns to 94 ns after it, and READY rises on the
sixth. PD resets every flop asynchronously, and the sequencer's clock is gated off in power-down and
once READY is high.

"""


# I/Q MODE
def iq_electrical():
    rows = []
    note = []

    def value(bench, name, corner):
        return required_figures(IQ_RUNS / bench / corner)[name]

    def spread(bench, name, folders=CORNERS):
        found = [value(bench, name, folder) for folder in folders]
        return min(found), found[0], max(found)

    def add(parameter, unit, triple, limit, footnote, digits=3):
        note.append(footnote)
        low, typical, high = triple
        rows.append([parameter, number(low, digits), number(typical, digits), number(high, digits), limit, unit,
                     f"[I{len(note)}]_"])

    add("Conversion gain, each path", "dB", spread("iq_chain", "gain_db"), ">= 6",
        "The lower of the I and Q paths. RF -40 dBm available above the LO, LO 4.74 GHz and 0 dBm "
        "available, each IF pair loaded by 5 kohm differential and 0.5 pF per side, sequencer as the "
        "kit's cells. iq_chain bench, corners tt (typ), ss_cold and ff_hot.")
    add("Q leads I at the IF", "deg", spread("iq_chain", "phase_deg"), "70 to 110",
        "RF above the LO. iq_chain bench.")
    rejection = seeds("iq_compress", "tt_sweep_0", "image_rejection_db", IQ_RUNS)
    add("Image rejection", "dB", (min(rejection), statistics.median(rejection), max(rejection)), ">= 30 (not met)",
        "From the I/Q amplitude ratio and phase error at 30 MHz, tt, ten fixed mismatch seeds: min is "
        "the worst seed, typ the median. Quadrature part of the iq_compress bench. Not met at the worst "
        "seed: see the pending list and the design failures. Without mismatch the "
        "iq_chain bench gives "
        + " / ".join(f"{value('iq_chain', 'image_rejection_db', corner):.1f}" for corner in CORNERS)
        + " dB at tt / ss_cold / ff_hot.")
    points = seeds("iq_compress", "ss_cold", "ip1db_dbm", IQ_RUNS)
    low, typical, high = spread("iq_compress", "ip1db_dbm")
    add("Input 1 dB compression, each path", "dBm", (min(low, min(points)), typical, high), ">= -14",
        "The lower of the two paths, RF stepped -40, -14, -9 and -4 dBm. iq_compress bench at the three "
        f"corners, and over ten fixed mismatch seeds at ss_cold ({min(points):.2f} to {max(points):.2f} dBm).")
    leakage = seeds("iq_lo", "tt", "lo_rf_db", IQ_RUNS)
    add("LO leakage at RF, below LO", "dB", (min(leakage), statistics.median(leakage), max(leakage)), ">= 35",
        "2.37 GHz and 4.74 GHz lines into both 50 ohm RF terminations against the 0 dBm LO, RF source at "
        "zero, tt, ten fixed mismatch seeds: min is the worst seed, typ the median. iq_lo bench.")
    add("Gate pulse crossing below VB", "mV", spread("iq_lo", "crossing_margin_mv"), ">= 0 (not met)",
        "VB less the level where adjacent gate pulses cross, worst handover. Not met at any corner: see "
        "the pending list and the design failures. iq_lo bench.")
    add("Active power", "mW", (None, value("iq_chain", "power_mw", "tt"), None), "<= 4.8 at tt",
        "Supply power while converting, the 10 uA bias current counted at VDD. iq_chain bench.")
    add("Power-down current", "uA", (None, None, value("iq_powerdown", "idd_ua", "ff_hot")), "<= 2 at ff_hot",
        "PD high, IBIAS off, LO and CLK running. iq_powerdown bench at ff_hot.")
    add("Wake-up time", "ns", spread("iq_chain", "wakeup_ns"), "<= 200",
        "PD release to both paths' gain within 1 dB of final, release just after a CLK edge, IBIAS on "
        "throughout. iq_chain bench.")
    add("Wake-up time, release before a CLK edge", "ns", (None, None, value("iq_chain", "wakeup_ns", "ss_cold_early_1")),
        "<= 200 at ss_cold",
        "As above with PD released just before a CLK edge and IBIAS switched on at release, at ss_cold, "
        "where the bias takes longest. iq_chain bench with early = 1.")
    lowest = spread("iq_divider", "lowest_ghz")
    highest = spread("iq_divider", "highest_ghz")
    add("Divider, lowest LO divided", "GHz", lowest, "<= 4.0",
        "Lowest of 3.5, 4.0, 4.74, 6.0 and 6.5 GHz divided by two with the 0 dBm LO, each copy loaded by "
        "lo_level, lo_pulse and 40 fF a pulse. iq_divider bench.", digits=3)
    add("Divider, highest LO divided", "GHz", highest, ">= 6.0", "As above. iq_divider bench.", digits=3)
    add("LO path start-up after EN", "ns", spread("iq_startup", "settle_ns"), "<= 200",
        "EN to the divider dividing for good and lo_level's bias within 2 %. iq_startup bench.")
    add("lo_level first stage phase margin", "deg", spread("iq_stability", "phase_margin_deg"), ">= 60",
        "Loop broken at the self-biased NMOS gate. iq_stability bench.")
    return rows, note


def iq_section():
    rows, notes = iq_electrical()
    report = json.loads((IQ_RUNS.parent / "report.json").read_text())
    ended = datetime.date.fromtimestamp((IQ_RUNS.parent / "report.json").stat().st_mtime)
    lines = ["", IQ_TITLE, "-" * len(IQ_TITLE), "",
             "makring_iq gives I and Q at 30 MHz from one RF pair with a 4.74 GHz LO at LO2P and LO2N, 0 dBm",
             "available in total from 50 ohm per side. Its other ports are those of makring, with IFIP, IFIN,",
             "IFQP and IFQN in place of IFP and IFN, each pair loaded as IFP and IFN. Every figure is on the",
             "schematic; the I/Q mode is not drawn.", ""]
    lines += list_table(["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Note"], rows, [30, 8, 8, 8, 14, 6, 6])
    lines += [f".. [I{index}] {text}" for index, text in enumerate(notes, 1)]
    lines += ["", "This section is generated by ``scripts/datasheet.py iq`` from the run folders of one whole",
              f"``signoff run`` of ``signoff/makring_iq.toml`` (signoff {report['version']}, verdict",
              f"{report['verdict']}, ended {ended.isoformat()})."]
    return lines


def main():
    if sys.argv[1:] == ["iq"]:
        replace_tail_section(OUT, IQ_TITLE, iq_section())
        return 0
    rows, notes = electrical()
    lines = TEXT_HEAD.splitlines()
    lines += list_table(["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Note"], rows,
                        [26, 8, 8, 8, 12, 7, 14, 6])
    for index, note in enumerate(notes, 1):
        lines.append(f".. [{index}] {note}")
    lines += TEXT_MODEL.splitlines()
    lines += model_table()
    lines += TEXT_CURVES.splitlines()
    lines += sequencer_table()
    report = json.loads((RUNS.parent / "report.json").read_text())
    ended = datetime.date.fromtimestamp((RUNS.parent / "report.json").stat().st_mtime)
    lines += ["", "This datasheet is generated by ``scripts/datasheet.py`` (``make datasheet``) from the run",
              f"folders of one whole ``signoff run`` of ``signoff/makring.toml`` (signoff {report['version']},",
              f"verdict {report['verdict']}, ended {ended.isoformat()}), the ``make two-tone`` run and the plots",
              "of ``make plots``."]
    OUT.write_text("\n".join(lines + tail_section(OUT, IQ_TITLE)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
