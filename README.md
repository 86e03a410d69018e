# ETALIF

ETALIF is the low-IF channel filter of a GPS L1 receiver in SKY130. It takes the differential IF
from a passive mixer (400 ohm source), amplifies it by 10 dB and shapes it with a fifth-order
Butterworth gm-C ladder at 3.0 MHz. The ladder's two floating inductors are gyrators with unequal
transconductances, sized for equal peak swing on every node. A constant-gm bias sets every
transconductor, and a 4-bit word switches binary slices of all of them together. In test mode the
last gyrator oscillates, a counter measures it against the 16.368 MHz reference clock, and a
Python procedure turns the count into the trim word.

```
 inp/inn --> IFA --> node1 -[L2 gyrator]- node3 -[L4 gyrator]- node5 --> outp/outn
             |R2      C1                  C3                   C5  gm termination (off in test)
             |                                                 -G + kick (test) -> squarer -> osc -> counter -> count[8:0]
 bias (constant gm, V_CM, slice enables from trim[3:0]) --> every block        clk --^
```

## Results

This is a first cut, simulated on the schematic (no layout yet). Each figure names the run that
made it; `signoff sim signoff/etalif.toml BENCH --corner tt` repeats one. Rows that are not met
stand in `signoff/pending` with their best figure.

RESULTS_TABLE

## Use

Two commands set up and run everything on a machine with the kit's tools:

| command | what it does |
|---|---|
| `make` | installs the Python packages, netlists the cells, compiles the counter and runs the main benches at typical |
| `make test` | runs pytest, then `signoff run signoff/etalif.toml -j $(nproc)` whole |

`.ci/run` checks the tools, prints `signoff/pending` and calls `make test`.

The project needs `signoff`, the sign-off command installed on the machine. Only its last line,
`SIGNOFF PASS`, signs the design off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`. It also needs ngspice, xschem, Icarus Verilog, Yosys and the sky130A kit in
`$PDK_ROOT`, all of which the machine provides.

Other targets: `make blocks` runs the block decks in `benches/blocks/` at tt, ss and ff;
`make prototype` prints the ladder's sized values; `make schematics` rewrites the generated
schematics from their size tables.

## Pins

| pin | kind | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | analog in | IF from the mixer, DC-coupled, common mode set to 1.10 V inside |
| outp, outn | analog out | to the limiter, common mode 1.20 V, 0.3 pF per pin |
| trim[3:0] | digital in | trim word, static, code 7 nominal |
| test | digital in | test mode: load termination off, -G, kick and squarer on |
| osc | digital out | squared oscillation, low in normal mode |
| clk, rst_n | digital in | counter reference (16.368 MHz) and reset |
| count[8:0], done, overflow | digital out | edges counted, count valid, count saturated |

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells `etalif_bias`, `etalif_ifa`, `etalif_gm`, `etalif_testosc`; `gen/` writes the last three from their size tables |
| `spice/` | hand-written levels `etalif_gyrator`, `etalif_ladder`, `etalif_channel`, and the counter's d_cosim wrapper |
| `rtl/` | `etalif_counter.sv`, its d_cosim wrapper and testbenches |
| `etalif/` | `prototype.py` (ladder from the prototype), `measure.py`, `trim.py`, and the bench runs |
| `benches/` | sign-off benches and `blocks/`, the block decks |
| `signoff/` | configuration, the copy of the locked limits, and `pending` |
| `doc/` | design notes, the review table and the notes on design failures |
| `tests/` | pytest cases; inputs the project writes are in `tests/cases/` |
