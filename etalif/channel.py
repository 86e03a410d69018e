"""Channel runs shared by the command benches: test mode with the counter, AC, noise and two-tone."""

import math
import re
import sys

import numpy as np

from etalif import measure, prototype, sim, trim


# COUNTER
def counter_constants(path=sim.ROOT / "rtl" / "etalif_counter.sv"):
    """The counter's integer localparams, read from its RTL."""
    found = {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;",
                                                             path.read_text())}
    if found.get("WINDOW_CYCLES") != trim.WINDOW_CYCLES:
        raise sim.SimulationError("the counter's window is %s cycles, the trim procedure's %d"
                                  % (found.get("WINDOW_CYCLES"), trim.WINDOW_CYCLES))
    return found


COUNTER = counter_constants()
REFERENCE_HZ = trim.CLOCK_HZ
WINDOW_CYCLES = COUNTER["WINDOW_CYCLES"]
DRAIN_CYCLES = COUNTER["DRAIN_CYCLES"]
# The test-mode run starts from the channel's settled operating point, as a tester raises test
# on a part that has been powered for a while.
TEST_RISE = 1e-6
# latest done: the window opens on the last cycle of the time-out, then window and drain
TEST_RUN = TEST_RISE + (COUNTER["TIMEOUT_CYCLES"] + WINDOW_CYCLES + DRAIN_CYCLES + 8) / REFERENCE_HZ + 1e-6
DONE_LEVEL = 1.6
AC_SWEEP = "ac dec 60 100k 20meg"


# TEST MODE
def testmode(name, at_production, code=7):
    """Test-mode transient with the counter in d_cosim, stopped once done is set.

    Returns (count, done, overflow, fail, t, v) with v the differential node 5.
    """
    body = f"""
.param code={code} dc_on=1 test_on=1 test_rise={TEST_RISE} test_fall=1
.include "{sim.ROOT / 'spice' / 'etalif_counter_cosim.sp'}"
* Digital reference clock: a d_osc held at one frequency, so its edges are events and no analog
* breakpoints. The control input is tied to 0 V; both ends of the frequency table are the same.
vclock_control clock_control 0 0
aclock clock_control clk_d reference_clock
.model reference_clock d_osc(cntl_array=[-1 1] freq_array=[{REFERENCE_HZ:.6g} {REFERENCE_HZ:.6g}] duty_cycle=0.5)
vreset rsts 0 pwl(0 0 0.4u 0 0.402u {{vdd}})
rreset rsts rst_n 1k
xcounter vdd 0 clk_d rst_n tst osc count0 count1 count2 count3 count4 count5 count6 count7 count8 done overflow fail
+ etalif_counter_cosim
* Trapezoidal integration: with Gear the run took 157 s at tt against 97 s, because Gear damps the
* oscillation and needs more steps to hold its error; the count was 110 with both.
.options method=trap
.control
* With an XSPICE device in the circuit ngspice tightens trtol from 7 to 1 for every device. The
* counter's bridges need no tighter step than the analog default, and the clock's edges are
* event times anyway, so the default is restored; a run at tt then took 157 s against 336 s.
set xtrtol=7
save v(outp) v(outn) {{SAVES}}
stop when v(done) > {DONE_LEVEL}
tran 2n {TEST_RUN:.4g} 0 10n
let last = length(time) - 1
{{READS}}
* The run stops at done, and linearize would pad the rest of the interval with zeros, so the
* record keeps the simulator's own time points.
let vdiff = v(outp) - v(outn)
wrdata {name}_wave.txt vdiff
.endc
"""
    names = ["done", "overflow", "fail"] + ["count%d" % bit for bit in range(9)]
    reads = "\n".join(f"let {n}_level = v({n})[last]\nprint {n}_level" for n in names)
    body = body.replace("{READS}", reads).replace("{SAVES}", " ".join(f"v({n})" for n in names))
    log = sim.run(name, sim.deck("* ETALIF test mode", body, at_production), minutes=60)
    names = [n + "_level" for n in names]
    levels = sim.values(log, names)
    bits = [_logic(levels[n], n) for n in names]
    count = sum(bit << index for index, bit in enumerate(bits[3:]))
    wave = measure.read_table(sim.corner()["folder"] / (name + "_wave.txt"), 2, min_rows=1000)
    return count, bool(bits[0]), bool(bits[1]), bool(bits[2]), wave[:, 0], wave[:, 1]


def _logic(level, name, vdd=1.8):
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    raise sim.SimulationError("%s is at %.3f V, neither 0 nor 1" % (name, level))


def start_time(t, v, rise=TEST_RISE, settle_span=5e-6):
    """Time from test rising until the envelope reaches 90 % of its settled value.

    The envelope is the largest |v| in each 0.2 us slot; the settled value is its
    mean over the last settle_span of the record.
    """
    slot = 0.2e-6
    keep = t >= rise
    t, v = t[keep], np.abs(v[keep])
    if t.size < 100 or t[-1] - t[0] < 4 * settle_span:
        raise measure.MeasureError("test-mode record too short")
    index = ((t - rise) // slot).astype(int)
    envelope = np.zeros(index.max() + 1)
    np.maximum.at(envelope, index, v)
    times = rise + slot * (np.arange(envelope.size) + 1)
    settled = float(np.mean(envelope[times >= t[-1] - settle_span]))
    if settled <= 0.02:
        raise measure.MeasureError("no oscillation: settled envelope %.4f V" % settled)
    above = np.nonzero(envelope >= 0.9 * settled)[0]
    return times[above[0]] - rise, settled


def oscillation_hz(t, v, start, stop=None):
    """Mean frequency from the zero crossings of v between start and stop (the record's end)."""
    keep = (t >= start) & (t <= (t[-1] if stop is None else stop))
    t, v = t[keep], v[keep] - np.mean(v[keep])
    cross = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if cross.size < 10:
        raise measure.MeasureError("fewer than 10 cycles after %.3g s" % start)
    times = t[cross] - v[cross] * (t[cross + 1] - t[cross]) / (v[cross + 1] - v[cross])
    return (cross.size - 1) / (times[-1] - times[0])


# OPERATING POINT
GM_CELLS = ["xl2.xgm1a", "xl2.xgm1b", "xl2.xgm2a", "xl2.xgm2b",
            "xl4.xgm1a", "xl4.xgm1b", "xl4.xgm2a", "xl4.xgm2b", "xterm"]
SLICES = ["core", "s1", "s2", "s4", "s8"]
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"


def extracted(cell="etalif_gyr2"):
    """True when the corner's netlist holds the cell as a flat extraction rather than its schematic.

    An extraction's devices are renumbered, so probes by schematic path cannot reach inside it.
    """
    text = sim.corner()["netlist"].read_text()
    body = re.search(r"^\.subckt %s\b.*?^\.ends" % cell, text, re.S | re.M | re.I)
    if body is None:
        raise sim.SimulationError("the netlist holds no subcircuit %s" % cell)
    return re.search(r"^x\S*\s.*\betalif_gm\b", body.group(0), re.M | re.I) is None


def probed_cells():
    """The ladder cells whose devices the benches can probe: all but those of a drawn L2 core."""
    if extracted():
        print("note: the L2 core is an extracted layout, so its four cells are not probed")
        return [cell for cell in GM_CELLS if not cell.startswith("xl2.")]
    return list(GM_CELLS)


def _device(path, model, name):
    return f"@m.xdut.{path}.{model}[{name}]"


def _pair_current(cell, part):
    return _device(f"xladder.{cell}.xmin_{part}_p", NFET, "id")


def _tail_current(cell, part):
    """The common tail of one slice, which carries both sides."""
    return _device(f"xladder.{cell}.xmtail_{part}", NFET, "id")


def _operating_point_probes(cells=GM_CELLS):
    """Devices whose V_DS - V_DSAT and currents the operating point reports, by group."""
    groups = {"pair": [], "tail": [], "load": [], "ifa": []}
    for cell in cells:
        groups["tail"].append((f"xladder.{cell}.xmtail_core", NFET))
        for side in "pn":
            groups["pair"].append((f"xladder.{cell}.xmin_core_{side}", NFET))
            groups["load"].append((f"xladder.{cell}.xmload_core_{side}", PFET))
    for device in ("xm1", "xm3", "xm4"):
        for side in "pn":
            groups["ifa"].append((f"xifa.{device}{side}", NFET))
    for side in "pn":
        groups["ifa"].append((f"xifa.xm5{side}", PFET))
    return groups


def operating_point_lines(cells=GM_CELLS):
    """Control lines that print each probe's margin and each cell's load and tail currents at the op."""
    lines = ["op"]
    for group, devices in _operating_point_probes(cells).items():
        for index, (path, model) in enumerate(devices):
            lines.append(f"let m_{group}{index} = abs({_device(path, model, 'vds')}) - abs({_device(path, model, 'vdsat')})")
            lines.append(f"print m_{group}{index}")
    for index, cell in enumerate(cells):
        loads = " + ".join(f"abs({_device(f'xladder.{cell}.xmload_{part}_p', PFET, 'id')})" for part in SLICES)
        tails = " + ".join(f"abs({_tail_current(cell, part)})" for part in SLICES)
        lines.append(f"let split{index} = 2*({loads})/({tails}) - 1")
        lines.append(f"print split{index}")
    return "\n".join(lines)


def operating_point_figures(log, cells=GM_CELLS):
    """Smallest V_DS - V_DSAT of each group (mV) and the largest load-current split (%)."""
    figures = {}
    for group, devices in _operating_point_probes(cells).items():
        names = [f"m_{group}{index}" for index in range(len(devices))]
        figures[f"headroom_{group}_mv"] = 1e3 * min(sim.values(log, names).values())
    names = [f"split{index}" for index in range(len(cells))]
    figures["cm_split_pct"] = 100 * max(abs(value) for value in sim.values(log, names).values())
    return figures


# AC AND NOISE
def ac(name, codes, at_production, operating_point=False):
    """Differential response from the source EMF at each trim code: {code: (freq, h)}.

    With operating_point, the op of the first code is reported too, as a second value.
    """
    loops = "\n".join(f"""alterparam code={code}
reset
{AC_SWEEP}
wrdata {name}_{code}.txt v(outp,outn)
""" for code in codes)
    cells = probed_cells() if operating_point else []
    first = f"alterparam code={codes[0]}\nreset\n{operating_point_lines(cells)}" if operating_point else ""
    body = f"""
.param dc_on=1
.control
{first}
{loops}
.endc
"""
    log = sim.run(name, sim.deck("* ETALIF response", body, at_production))
    folder = sim.corner()["folder"]
    result = {}
    for code in codes:
        data = measure.read_table(folder / f"{name}_{code}.txt", 3, min_rows=50)
        result[code] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    if operating_point:
        return result, operating_point_figures(log, cells)
    return result


def noise(name, code, at_production=False, freq=1e6):
    """Input-referred noise at freq in nV/rtHz, source resistors silent, and its device breakdown.

    Both densities are taken at freq alone, so their ratio is the gain from the EMF. Returns
    (total, [(device path, nV/rtHz), ...] largest first).
    """
    body = f"""
.param code={code} dc_on=1
.options sparse
.control
noise v(outp,outn) vtone1 lin 1 {freq:g} {freq:g} 1
setplot noise1
print onoise_spectrum inoise_spectrum
print all > {name}_listing.txt
.endc
"""
    log = sim.run(name, sim.deck("* ETALIF noise", body, at_production))
    levels = sim.values(log, ["onoise_spectrum", "inoise_spectrum"])
    gain = levels["onoise_spectrum"] / levels["inoise_spectrum"]
    listing = sim.corner()["folder"] / f"{name}_listing.txt"
    try:
        text = listing.read_text()
    except OSError as error:
        raise measure.MeasureError("cannot read the noise listing: %s" % error) from None
    return measure.input_noise_nv(levels["onoise_spectrum"], gain), measure.noise_contributors(text, gain)


def noise_figures(total, contributors, top=5):
    """The total, the largest contributors, and the power sum of each block and ladder device group."""
    figures = {"noise_nv": total}
    for rank, (device, density) in enumerate(contributors[:top], 1):
        print("noise contributor %d: %s %.3f nV/rtHz" % (rank, device, density))
        figures["noise_top%d_nv" % rank] = density
    groups = {}
    for device, density in contributors:
        parts = device.split(".")
        group = parts[1] if len(parts) > 1 else parts[0]
        if group == "xladder":
            group += "_" + parts[-1].split("_")[0]
        groups[group] = groups.get(group, 0.0) + density ** 2
    for group, power in groups.items():
        figures["noise_%s_nv" % group] = math.sqrt(power)
    return figures


# TWO-TONE
# differential nodes of the ladder, as the channel names them
NODES = {
    "v1": ("xdut.n1p", "xdut.n1n"),
    "v3": ("xdut.xladder.n3p", "xdut.xladder.n3n"),
    "x2": ("xdut.xladder.xl2.xp", "xdut.xladder.xl2.xn"),
    "v5": ("outp", "outn"),
    "x4": ("xdut.xladder.xl4.xp", "xdut.xladder.xl4.xn"),
}


def twotone(name, code, emf, f1=1.9e6, f2=2.1e6, start=6e-6, stop=16e-6, tone_start=1e-6):
    """IM3 at the output, the peak differential swing of each ladder node after start, and each
    cell's tail and peak signal current on its p side.

    The run starts from the settled operating point; the tails are read just before the tones
    start, and the peak is the largest excursion of the summed pair current of all slices from
    its mean after start. Returns
    (dBc, tone amplitudes, product amplitudes, {node: peak V}, {cell: (tail A, peak A)}).
    """
    probed = probed_cells()
    lets = "\n".join(f"let {node} = v({p}) - v({n})" for node, (p, n) in NODES.items())
    quiet = 0.95 * tone_start
    tails = "\n".join(f"let tail{index} = 0.5*(" + " + ".join(f"abs({_tail_current(cell, part)})" for part in SLICES) + ")"
                      + f"\nmeas tran quiescent{index} find tail{index} at={quiet:.4g}" for index, cell in enumerate(probed))
    saves = " ".join(_pair_current(cell, part) + " " + _tail_current(cell, part) for cell in probed for part in SLICES)
    pairs = "\n".join(f"let pair{index} = " + " + ".join(_pair_current(cell, part) for part in SLICES)
                      for index, cell in enumerate(probed))
    pair_names = " ".join(f"pair{index}" for index in range(len(probed)))
    body = f"""
.param code={code} dc_on=1 emf1={emf} emf2={emf} f1={f1} f2={f2} tone_start={tone_start:.4g}
.control
save {' '.join(f'v({p}) v({n})' for p, n in NODES.values())} {saves}
tran 2n {stop:.4g} 0 5n
{tails}
{lets}
{pairs}
linearize {' '.join(NODES)} {pair_names}
wrdata {name}_wave.txt {' '.join(NODES)} {pair_names}
.endc
"""
    log = sim.run(name, sim.deck("* ETALIF two-tone", body))
    tail_levels = sim.values(log, [f"quiescent{index}" for index in range(len(probed))])
    # wrdata repeats the time column before every vector
    vectors = list(NODES) + [f"pair{index}" for index in range(len(probed))]
    wave = measure.read_table(sim.corner()["folder"] / f"{name}_wave.txt", 2 * len(vectors), min_rows=1000)
    t = wave[:, 0]
    columns = {vector: wave[:, 2 * index + 1] for index, vector in enumerate(vectors)}
    keep = t >= start
    peaks = {node: float(np.max(np.abs(columns[node][keep]))) for node in NODES}
    cells = {}
    for index, cell in enumerate(probed):
        pair = columns[f"pair{index}"][keep]
        tail = tail_levels[f"quiescent{index}"]
        if tail <= 0:
            raise measure.MeasureError("cell %s has no tail current at the operating point" % cell)
        cells[cell] = (tail, float(np.max(np.abs(pair - np.mean(pair)))))
    dbc, tones, third = measure.im3_dbc(t, columns["v5"], f1, f2, start=start)
    return dbc, tones, third, peaks, cells


# TRIM SEARCH
def search_code(name="im3_search"):
    """The code whose AC edge lies nearest the target, and the edge at each code it measured.

    The slice law predicts the code from the edge at code 7, and the search then walks to
    whichever neighbour lies nearer until the best code has both neighbours measured. The edge
    rises with the code, so that local best is the best of all sixteen.
    """
    edges = {}

    def measure_codes(codes):
        codes = [code for code in codes if code in trim.CODES and code not in edges]
        if codes:
            response = ac("%s_%d" % (name, len(edges)), codes, at_production=True)
            edges.update({code: measure.edge_hz(freq, h) for code, (freq, h) in response.items()})

    def error(code):
        return abs(edges[code] - prototype.EDGE_HZ)

    measure_codes([7])
    guess = trim.nearest_code(edges[7])
    measure_codes([guess - 1, guess, guess + 1])
    while True:
        best = min(edges, key=error)
        missing = [code for code in (best - 1, best + 1) if code in trim.CODES and code not in edges]
        if not missing:
            return best, edges
        measure_codes(missing)


def edge_figures(freq, h):
    return {
        "edge_mhz": measure.edge_hz(freq, h) / 1e6,
        "atten_8mhz_db": measure.attenuation_db(freq, h),
        "gain_1mhz_db": measure.gain_at(freq, h, 1e6),
    }


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError("%s is not finite" % name)
        print("%s = %.6g" % (name, value))


def run_bench(main, name):
    """Run a bench; a failed simulation, measurement or trim exits non-zero with its reason."""
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, trim.TrimError) as error:
        print("%s bench failed: %s" % (name, error), file=sys.stderr)
        sys.exit(1)
