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

mixer_core holds the blocks that will be drawn together (quad, lo_final,
lo_coupling and gate_bias). makring is the top level with the sequencer, and
makring_analog is the same circuit without it, for testbenches where the
enables are static.

## Results

@RESULTS@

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
OSDI models, Yosys with read_slang, the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list below.

On a fresh machine, from the checkout:

| Command | What it does |
|---|---|
| `make chain` | builds the sequencer netlist and the Python environment, then runs the whole chain at tt and prints its figures |
| `make check` | what CI runs: build, pytest, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Debian packages it needs and then calls `make check`.
`make` alone synthesises `rtl/makring_seq.sv` to the kit's cells with Yosys and
writes `build/makring_seq.spice` through `scripts/netlist_spice.py`, and sets
up `build/venv` with numpy, scipy and pytest.

| Folder | Content |
|---|---|
| `ip/` | hand-written subcircuits, one block a file |
| `rtl/` | the sequencer |
| `benches/` | ngspice testbenches, named as the limits expect |
| `makring/` | measurement code used by the testbenches (raw files, tones, IF frequency, compression, wake-up) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with inputs in `tests/cases/` |
| `doc/` | design review and design failures |

## Run time

@RUNTIME@

## Pending

Every row and part that is not met or not built yet stands in
`signoff/pending`, which CI prints. The main open parts are the drawn and
extracted mixer_core, the Python model, the sequencer's logic bench and flow,
and the four planted faults.
