# ETALIF

ETALIF is the low-IF channel filter of a GPS L1 receiver in SKY130. It takes the differential IF
from a passive mixer (400 ohm source), amplifies it by 10 dB and shapes it with a fifth-order
Butterworth gm-C ladder at 3.0 MHz with 10 kohm terminations. The ladder's two floating inductors
are gyrators with unequal transconductances, sized for equal peak swing on every node. Each
transconductor is a degenerated pair with a common tail and degenerated loads, biased by a blend of
a V/R and a constant-gm current, and a 4-bit word switches binary slices of all of them together. In test mode the
last gyrator oscillates, a counter measures it against the 16.368 MHz reference clock, and a
Python procedure turns the count into the trim word.

```
 inp/inn --> IFA --> node1 -[L2 gyrator]- node3 -[L4 gyrator]- node5 --> outp/outn
             |R2      C1                  C3                   C5  gm termination (off in test)
             |                                                 -G + kick (test) -> squarer -> osc -> counter -> count[8:0]
 bias (V/R and constant-gm blend, V_CM, slice enables) --> every block        clk --^
```

## Results

This is a first cut. Rows that are not met stand in `signoff/pending` with their figures.

The figures below come from one `signoff run signoff/etalif.toml -j 8` on the schematics at the
three corners of the lock (tt 1.8 V 27 C; ss 1.7 V -40 C with resistors and capacitors high; ff
1.9 V 85 C with both low), with five mismatch samples for the edge. The bench that printed each is
named; `signoff sim signoff/etalif.toml BENCH --corner tt` repeats one corner. Nothing is drawn yet,
so no figure comes from an extracted layout, and there is no model yet.

| figure | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| -3 dB edge after trim (MHz) | 2.76 to 3.24 | 2.99 | 3.10 | 2.91 | trim | met on the schematic |
| edge, 5 mismatch samples at tt (MHz) | 2.76 to 3.24 | 2.98 to 3.08 | | | trim | met on the schematic |
| edge at code 7, untrimmed (MHz) | reported | 2.99 | 2.43 | 3.79 | trim | reported |
| trim code picked by the procedure | | 7 | 15 | 0 | trim | |
| attenuation at 8 MHz against 1 MHz (dB) | at least 35 | 42.7 | 42.8 | 42.5 | trim | met on the schematic |
| input-referred noise at 1 MHz (nV/rtHz) | at most 18 | 23.1 | 21.3 | 24.4 | trim | open |
| IM3, 2 x 50 mV at 1.9 and 2.1 MHz (dBc) | at most -40 | -31.3 | -25.9 | -35.0 | im3 | open |
| test-mode start-up (us) | at most 20 | 4.8 | 6.4 | 3.6 | testmode | met on the schematic |
| edge predicted from the count (%) | at most 5 | 0.49 | 1.35 | 0.42 | testmode | met on the schematic |
| passband gain at 1 MHz (dB) | 9 to 11 at tt, 8 to 12 | 9.60 | 9.74 | 9.45 | function | met on the schematic |
| supply power, normal mode (mW) | at most 4 at tt | 3.41 | | | function | met on the schematic |
| phase margin, transconductor common-mode loop (deg) | at least 45 | 71.6 | 73.8 | 69.3 | stability | met on the schematic |
| phase margin, IF amplifier buffer loop (deg) | at least 45 | 76.2 | 74.4 | 77.8 | stability | met on the schematic |
| phase margin, IF amplifier common-mode loop (deg) | at least 45 | 57.7 | 60.2 | 56.6 | stability | met on the schematic |
| bias start-up, 1 us / 1 ms supply ramp (us) | at most 10 | 1.5 / 0 | 2.1 / 0 | 1.1 / 0 | startup | met on the schematic |
| counter bench failures, unknown outputs after reset | 0 | 0, 0 | | | counter_rtl | met |
| model against transistors, SFDR, counter slack and routing | | | | | | not built |

The trim bench also prints, without a limit, the smallest V_DS - V_DSAT of each group of devices at
the operating point (tails 239, 194 and 266 mV at tt, ss and ff) and the largest share of one
common-mode loop's load current taken from the other loop on a shared node (5.7, 8.4 and 4.5 %).
The im3 bench prints the peak-to-tail ratio of every transconductor (at most 0.77 at tt, 0.86 at
ff) and the swing of every ladder node; the testmode bench prints the oscillation amplitude (0.24 V
peak differential at tt).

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

Other targets: `make blocks` runs the block decks in `benches/blocks/` at the corners of the
limits file; `make prototype` prints the ladder's sized values; `make calibrate` measures the trim
constants (the edge at every code, rho and the slice exponent) at tt.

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
| count[8:0], done, overflow | digital out | edges counted, count valid, count saturated |

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells `etalif_bias`, `etalif_ifa`, `etalif_gm`, `etalif_testosc`, each a wired schematic with its symbol |
| `spice/` | hand-written levels `etalif_gyrator`, `etalif_ladder`, `etalif_channel`, and the counter's d_cosim wrapper |
| `rtl/` | `etalif_counter.sv`, its d_cosim wrapper and testbenches |
| `etalif/` | `prototype.py` (ladder from the prototype), `measure.py`, `trim.py`, `blocks.py` (block decks at the corners), and the bench runs |
| `benches/` | sign-off benches and `blocks/`, the block decks |
| `signoff/` | configuration, the copy of the locked limits, and `pending` |
| `doc/` | design notes, the review table and the notes on design failures |
| `tests/` | pytest cases; inputs the project writes are in `tests/cases/` |
