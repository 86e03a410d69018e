# ETALIF

ETALIF is the low-IF channel filter of a GPS L1 receiver in SKY130. It takes the differential IF
from a passive mixer (400 ohm source), amplifies it by 10 dB and shapes it with a fifth-order
Butterworth gm-C ladder at 3.0 MHz with 10 kohm terminations. The ladder's two floating inductors
are gyrators with unequal transconductances, sized for equal peak swing on every node. Each
transconductor is a degenerated pair with a common tail and degenerated loads, biased by a blend of
a V/R and a constant-gm current, with common-mode levels from a bandgap, and a 4-bit word switches
binary slices of all of them together. The IF amplifier's output mirror follows half of each trim
step, so that the trimmed gain stays between 9.4 and 9.7 dB over the corners. In test mode the last
gyrator oscillates, a counter measures it against the 16.368 MHz reference clock, and a Python
procedure turns the count into the trim word.

```
 inp/inn --> IFA --> node1 -[L2 gyrator]- node3 -[L4 gyrator]- node5 --> outp/outn
             |R2      C1                  C3                   C5  gm termination (off in test)
             |                                                 -G + kick (test) -> squarer -> osc -> counter -> count[8:0]
 bias (V/R and constant-gm blend, bandgap V_CM, slice enables) --> every block clk --^
```

## Results

The cells were rebuilt for dynamic range at Rt = 10 kohm (see `doc/design.rst`), and the L2 gyrator
core is drawn in Magic (`doc/gyr2_core.rst`). Rows that are not met stand in `signoff/pending` with
their figures. The datasheet is `doc/datasheet.rst`.

The figures below come from one `.ci/run` on a clean clone of commit 887a9dc (`signoff run` on
`signoff/etalif.toml` and `signoff/etalif_gyr2.toml`, `-j 8`), at the three corners of the lock
(tt 1.8 V 27 C; ss 1.7 V -40 C with resistors and capacitors high; ff 1.9 V 85 C with both low), with
five mismatch samples for the edge. Every channel bench ran on the extracted L2 core (its layout,
capacitance only, with each transistor's fingers joined) and on the schematics of every other cell.
The startup bench runs the bias block's schematic alone, the model bench the Verilog-A model fitted
to block runs, and the counter rows come from Icarus and the routed flow. `signoff sim
signoff/etalif.toml BENCH --corner tt` repeats one corner. That run took 7.4 minutes on eight cores
and 41.4 CPU-minutes, with nothing else running on the machine.

| figure | limit | tt | ss | ff | bench | source | status |
|---|---|---|---|---|---|---|---|
| -3 dB edge after trim (MHz) | 2.76 to 3.24 | 2.96 | 3.03 | 2.95 | trim | extracted core | met |
| edge, 5 mismatch samples at tt (MHz) | 2.76 to 3.24 | 2.95 to 2.96 | | | trim | extracted core | met |
| edge at 1.7 V and 85 C after trim (MHz) | 2.76 to 3.24 | | 2.81 | 2.93 | trim | extracted core | met |
| edge at code 7, untrimmed (MHz) | reported | 2.96 | 2.42 | 3.72 | trim | extracted core | reported |
| trim code picked by the procedure (count) | | 7 (109) | 14 (89) | 1 (140) | trim | extracted core | |
| attenuation at 8 MHz against 1 MHz (dB) | at least 35 | 41.1 | 40.7 | 41.0 | trim | extracted core | met |
| input-referred noise at 1 MHz (nV/rtHz) | at most 18 | 15.97 | 14.08 | 17.65 | trim | extracted core | met |
| noise at 1.7 V and 85 C (nV/rtHz) | at most 18 | 17.84 | 17.77 | 17.92 | trim | extracted core | met |
| noise at 1.9 V and 85 C (nV/rtHz) | at most 18 | 17.67 | 17.63 | 17.65 | trim | extracted core | met |
| IM3, 2 x 50 mV at 1.9 and 2.1 MHz (dBc) | at most -40 | -43.0 | -41.8 | -41.0 | im3 | extracted core | met |
| IM3 at -40 C (dBc) | at most -40 | -43.0 | | -43.6 | im3 | extracted core | met |
| IM3 at 1.7 V and 85 C (dBc) | at most -40 | -40.3 | -42.7 | -38.6 | im3 | extracted core | open at ff |
| test-mode start-up (us) | at most 20 | 5.2 | 6.4 | 4.4 | testmode | extracted core | met |
| edge predicted from the count (%) | at most 5 | 0.01 | 2.95 | 1.60 | testmode | extracted core | met |
| passband gain at 1 MHz, code 7 (dB) | 9 to 11 at tt, 8 to 12 | 9.52 | 9.48 | 9.55 | function | extracted core | met |
| supply power, normal mode (mW) | at most 4 at tt | 3.98 | | | function | extracted core | met |
| phase margin, transconductor common-mode loops in the channel (deg) | at least 45 | 85.5 | 86.4 | 84.8 | stability | extracted core | met |
| phase margin, IF amplifier buffer loop (deg) | at least 45 | 76.1 | 75.1 | 76.9 | stability | extracted core | met |
| phase margin, node 1 (IF amplifier common-mode loop with L2 gm2a) (deg) | at least 45 | 113.1 | 111.8 | 114.3 | stability | extracted core | met |
| phase margin, bias V/R loop (deg) | at least 45 | 67.2 | 67.6 | 67.1 | stability | extracted core | met |
| phase margin, bias common-mode reference loop (deg) | at least 45 | 69.6 | 70.6 | 68.5 | stability | extracted core | met |
| bias start-up, 1 us / 1 ms supply ramp (us) | at most 10 | 4.19 / 0 | 4.78 / 0 | 3.59 / 0 | startup | schematic | met |
| model against transistors, -3 dB edge (%) | at most 3 | 1.19 | 2.07 | 0.06 | model | model and extracted core | met |
| peak SFDR in 2 MHz, on the model (dB) | stretch, 56 | 58.3 | 59.0 | 58.0 | model | model | met |
| counter bench failures, unknown outputs after reset | 0 | 0, 0 | | | counter_rtl | RTL | met |
| counter setup / hold slack, slow and fast, 5 % derate (ns) | at least 0 | 21.66 / 0.21 | | | counter_flow | routed counter | met |
| counter router violations | 0 | 0 | | | counter_flow | routed counter | met |
| L2 inductance, nodes 1 to 3 at 1 MHz (uH) | 815.5 to 901.3 | 837.6 and 839.1 | | | gyr2_inductance | extracted core | met |

The L2 core's configuration passed DRC (KLayout deck and Magic), LVS, extraction and its layout
fault. The trim bench also prints, without a limit, the smallest V_DS - V_DSAT of each group of
devices at the operating point (tails 85, 76 and 69 mV at tt, ss and ff), the noise of the
mismatch samples (15.76 to 16.09 nV/rtHz at tt) and the noise breakdown. The stability bench breaks
every loop inside the whole channel and prints the split of load current between the two cells on
each shared node (`doc/loops.rst`). The im3 bench prints each probed transconductor's tail current,
its peak-to-tail ratio and the swing of every ladder node; the testmode bench prints the oscillation
amplitude (0.32 V peak differential at tt). The cells inside the extracted core are not probed. The
corners that cross the passives against the transistors are in `doc/crossed_corners.rst`.

## Use

Two commands set up and run everything on a machine with the kit's tools:

| command | what it does |
|---|---|
| `make` | installs the Python packages, netlists the cells, compiles the counter and the Verilog-A model and runs the main benches at typical |
| `make test` | runs pytest, then `signoff run CONFIG -j $(nproc)` whole on each configuration in `signoff/` (the channel's `etalif.toml` and the L2 core's `etalif_gyr2.toml`) |

`.ci/run` checks the tools, prints `signoff/pending`, calls `make test` and ends with the CPU-minutes and wall time it used.

The project needs `signoff`, the sign-off command installed on the machine. Only its last line,
`SIGNOFF PASS`, signs the design off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`. It also needs ngspice, xschem, Icarus Verilog, Yosys, OpenVAF, Magic, netgen, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout and the sky130A kit in `$PDK_ROOT`, all of which the
machine provides.

Other targets: `make blocks` runs the block decks in `benches/blocks/` at the corners of the limits
file; `make prototype` prints the ladder's sized values; `make calibrate` measures the trim
constants (the edge at every code, rho and the slice exponent) at tt; `make crossed` runs the trim
and IM3 benches at the two corners that cross the passives against the transistors. `make datasheet`
runs the datasheet's own bench (the edge at every code and the noise density, at tt on the extracted
core), and `make plots` draws the datasheet's curves into `doc/` from that run and a sign-off run.
`make flow` takes the counter through the OpenROAD flow into `build/flow/` and prints its slack and
router violations. `make layout` draws the L2 core into `build/layout/`, `make extracted` joins the
fingers of its extraction for the channel's benches, and `make png` renders its picture. `make model`
compiles the Verilog-A transconductor, and `make model-im3` and `make model-temperature` record IM3
against level and the edge against temperature on the model (`doc/model.rst`).

## Pins

| pin | kind | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | analog in | IF from the mixer, DC-coupled, common mode set to 1.16 V inside |
| outp, outn | analog out | to the limiter, common mode 1.20 V, 0.3 pF per pin |
| trim[3:0] | digital in | trim word, static, code 7 nominal |
| test | digital in | test mode: load termination off, -G, kick and squarer on |
| osc | digital out | squared oscillation, low in normal mode |
| clk, rst_n | digital in | counter reference (16.368 MHz) and reset |
| count[8:0], done, overflow, fail | digital out | edges counted, count valid, count saturated, no valid oscillation within 40 us |

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells `etalif_bias`, `etalif_ifa`, `etalif_gm`, `etalif_testosc`, each a wired schematic with its symbol |
| `spice/` | the L2 core `etalif_gyr2` (the leaf that is drawn), hand-written levels `etalif_gyrator`, `etalif_ladder`, `etalif_channel`, and the counter's d_cosim wrapper |
| `rtl/` | `etalif_counter.sv`, its d_cosim wrapper and testbenches |
| `model/` | `etalif_gm.va`, the Verilog-A transconductor that the model bench fits at each corner |
| `layout/` | the Magic script that draws the L2 core, the finger-joining step for its extraction, and the script that renders `doc/etalif_gyr2.png` |
| `flow/` | the counter's OpenROAD flow script, its settings, constraints and timing script |
| `etalif/` | `prototype.py` (ladder from the prototype), `measure.py`, `trim.py`, `blocks.py` (block decks at the corners), `model.py` (model fits and the channel on the model), and the bench runs |
| `benches/` | sign-off benches and `blocks/`, the block decks |
| `signoff/` | the channel's configuration, the L2 core's (kind analog), the copy of the locked limits, and `pending` |
| `doc/` | design notes, the datasheet and its plot script, the review table and the notes on design failures |
| `tests/` | pytest cases; inputs the project writes are in `tests/cases/` |
