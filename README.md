# Makring

Makring is the 2.4 GHz receive mixer of a wireless microcontroller, on IHP
SG13G2 at 1.2 V. A passive double-balanced ring of four NMOS switches converts
the RF input to a 30 MHz IF with a 2.37 GHz LO. The ring gates are biased near
threshold by a replica of the switch, so the LO driver only adds the last
half volt of overdrive and stays small. A resistively loaded differential pair
lifts the IF to the gain the product needs, and a power-down pin with a small
clocked sequencer gives a wake-up time that holds at every corner. Nothing is
trimmed.

```
 LOP/LON --> lo_buffer --> lo_final --> lo_coupling --> GP/GN
             self-biased   final         C_c to the gates,  |
             first stage,  inverters     R_b to VB          v
             taper                           ^          +--------+
                                             |          |  quad  | <-- RFP/RFN
 IBIAS ----> gate_bias --------- VB ---------+          +--------+
             replica diode, boost leg                    XP/XN
                  |                                        v
                  +--- IBIAS net (tail mirror) ------>  if_amp  --> IFP/IFN
 CLK, PD --> makring_seq --> EN, FAST, BOOST              C_h, C_if, pair,
                         --> READY                        rppd loads
```

mixer_core holds the blocks that are drawn together (quad, lo_final,
lo_coupling and gate_bias). makring is the top level with the sequencer, and
makring_analog is the same circuit without it, for testbenches where the
enables are static.

@@RESULTS@@
## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| RFP, RFN | input | 2.4 GHz RF from 50 ohm per side. About 5 kohm to VSS on chip holds the ring at VSS, so the pins may be AC-coupled |
| LOP, LON | input | 2.37 GHz LO, 0 dBm available in total from 50 ohm per side, AC-coupled on chip |
| IFP, IFN | output | 30 MHz IF, for 5 kohm differential and 0.5 pF per side |
| IBIAS | input | 10 uA sunk into the chip. It may stay on in power-down, where it flows through the input diode alone, or be switched on at PD release with no lead time |
| PD | input | power-down, active high, asynchronous |
| CLK | input | 32 MHz reference clock. It must run from PD release until READY |
| READY | output | high from the sixth CLK edge after release, status only |

## Wake-up

PD high cuts every bias leg and LO stage, holds the final LO inverters low,
stops the sequencer's clock and holds FAST high. On release EN follows at
once. The sequencer synchronises the release in two flops and FAST falls on
the third CLK edge, 62.5 ns to 94 ns after release. While FAST and BOOST are
high, the boost leg charges VB, a replica copy pre-charges the IF amplifier's
common-mode node and switches short R_b and R_if. READY rises on the sixth
edge, after which the sequencer's clock gate closes.

## Building and running

The project needs the tools of this machine's image: ngspice with the kit's
OSDI models, Yosys with read_slang, Magic with the kit's set-up, KLayout's
Python module (installed into `build/venv`), the IHP SG13G2 kit under
`PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list below.

On a fresh machine, from the checkout:

| Command | What it does |
|---|---|
| `make chain` | builds the sequencer netlist and the Python environment, then runs the whole chain at tt and prints its figures |
| `make check` | what CI runs: build, pytest, then `signoff run` on every configuration in `signoff/` |

Other targets: `make signoff` runs the whole sign-off of `signoff/makring.toml`;
`make layout` draws mixer_core with Magic into `build/layout/mixer_core.gds`;
`make rules` measures LU.b and the wide-metal spacing rules on it;
`make plots` redraws the datasheet curves from that run's raw files and the
layout picture from the built GDS;
`build/venv/bin/python scripts/results_table.py` prints the results tables from
that run's folders; `make schematic-figures` runs the benches that hold the
core on its schematic, for the side-by-side table; `make blocks CORNER=tt`
runs the one-block testbenches of `benches/blocks/` (LO chain, ring with its
gate bias, IF amplifier) at one corner, outside sign-off; `make crossings`
runs each block's shortest bench at the crossing corners and writes
`doc/crossings.rst`.

`.ci/run` installs the Debian packages it needs and then calls `make check`.
`make` alone synthesises `rtl/makring_seq.sv` to the kit's cells with Yosys and
writes `build/makring_seq.spice` through `scripts/netlist_spice.py`, and sets
up `build/venv` with numpy, scipy and pytest.

| Folder | Content |
|---|---|
| `ip/` | hand-written subcircuits, one block a file |
| `layout/` | Magic scripts drawing mixer_core and its four groups, the GDS fix, the own rule script and the layout picture |
| `rtl/` | the sequencer |
| `benches/` | ngspice testbenches, named as the limits expect |
| `makring/` | measurement code used by the testbenches (raw files, tones, IF frequency, compression, wake-up) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest cases (synthetic raw files written at test time by `tests/rawwriter.py`), and under `tests/faults/` the planted faults |
| `doc/` | design review, design failures, crossing corners (generated) and pictures |

## Run time

Measured in the `signoff run -j 6 signoff/makring.toml` of 2026-12-25 on this
8-core machine, one ngspice thread a run, up to six runs at once, with the
extracted core. Times are wall times of each run folder, from its creation to
its last file.

| Bench | Simulated | Wall time a run (tt / ss_cold / ff_hot) | Cost |
|---|---|---|---|
| chain (sequencer as cells) | 300 ns | 112 / 130 / 111 s | 0.39 s/ns |
| compress (tie cells; 10 seeds at ss_cold) | 700 ns | 87 / 88 / 87 s; seeds 78 to 91 s | 0.12 s/ns |
| leakage (tie cells, 10 seeds at tt) | 100 ns | 13 to 15 s each | 0.14 s/ns |
| wakeup (three copies of the top, two with sequencer cells) | 300 ns | 325 / 378 / 338 s | 1.1 s/ns |
| powerdown (sequencer as cells, tt and ff_hot) | 200 ns | 54 / - / 50 s | 0.26 s/ns |
| startup (makring_analog, buffered FAST and BOOST) | 150 ns | 19 / 18 / 20 s | 0.13 s/ns |
| stability (AC) | - | about 1 s | - |

The spec check of that run took 502 s, and `signoff/mixer_core.toml` about
20 s. The sequencer's cells make a deck about three times as slow per
simulated ns, which is why the other benches tie EN, FAST and BOOST with tie
cells. The wake-up bench is the longest run and sets the wall time.

## Faults

Planted faults are patches applied by `signoff run` to a copy of the project;
each patch's first lines say that it is a deliberate test bug.

| Fault | Configuration | Patch | Caught by |
|---|---|---|---|
| cmfb_bypass_dropped | `signoff/makring.toml` | drops the bypass capacitors across the common-mode sense resistors of if_cmfb | row `cmfb_stability`: phase margin 34.5 to 47.9 degrees over the three corners in the stability bench on the patched copy, schematic (limit 60) |
| lo_final_tie_missing | `signoff/mixer_core.toml` | draws lo_final's substrate tie without its implant and contacts | `make rules`: LU.b, 26.5 um from the farthest N+ area to a tie (limit 20 um) |

## Pending

Every row and part that is not met or not built yet stands in
`signoff/pending`, which CI prints, with its reason. The open parts are the
Python model (row `model_gain`, stretch rows `iip3` and `noise_figure`), the
sequencer's logic bench and flow, the circuit fault that must move a figure of
the model, and the logic fault. One open item is the sign-off command's: it
prints no 'met after extraction' for rows of kind models (see the pending
list for how the extracted netlist is shown instead).
