"""The channel on the Verilog-A transconductor model, with its parameters fitted from block runs."""

import math
import re

import numpy as np

from etalif import channel, measure, prototype, sim

BOLTZMANN = 1.380649e-23
SIZES_DECK = sim.ROOT / "benches" / "blocks" / "gm_cells.sp"
GM_FREQ = 1e6
CAP_FREQ = 3e6
DC_SPAN = {"gm": 0.20, "ifa": 0.10}         # fit span of the transfer sweep, differential V
DC_STEP = 0.01
NOISE_BAND = (1e6, 3e6)                     # 2 MHz around the tones and their products
TONE_START = 6e-6
TONE_STOP = 16e-6
SFDR_LEVELS = (0.005, 0.01, 0.02, 0.04, 0.08)

# per-side wire-load estimates that the ladder and the L4 gyrator carry outside the cells, F
WIRE_LOADS = {"x4": 140e-15, "n3": 60e-15, "n5": 60e-15 + 80e-15}
OUTPUT_LOAD = prototype.LOAD_PF * 1e-12

# The ladder's nine cells: size group, input pair, output pair
LADDER = [
    ("l2_node1", ("n1p", "n1n"), ("x2p", "x2n")),
    ("l2_node3", ("n3n", "n3p"), ("x2p", "x2n")),
    ("l2_x2_node1", ("x2n", "x2p"), ("n1p", "n1n")),
    ("l2_x2_node3", ("x2p", "x2n"), ("n3p", "n3n")),
    ("l4_node3", ("n3p", "n3n"), ("x4p", "x4n")),
    ("l4_node5", ("n5n", "n5p"), ("x4p", "x4n")),
    ("l4_x4_node3", ("x4n", "x4p"), ("n3p", "n3n")),
    ("l4_x4_node5", ("x4p", "x4n"), ("n5p", "n5n")),
    ("termination", ("n5p", "n5n"), ("n5n", "n5p")),
]
PARAMETERS = ("gm", "g3", "gout", "cin", "cout", "eps")


class ModelError(measure.MeasureError):
    """A fit that cannot give a model parameter."""


# DESIGN SIZES
def design_sizes(path=SIZES_DECK):
    """wtail, lres and lload of each size group, as the cells were sized against the prototype's Gm targets.

    They are read from the sizing deck and not from the product netlists, so a netlist that has
    left the design shows up as a difference between the model and the transistors.
    """
    try:
        text = re.sub(r"\n\+", " ", path.read_text())
    except OSError as error:
        raise ModelError("cannot read the sizing deck: %s" % error) from None
    sizes = {}
    for line in text.splitlines():
        match = re.match(r"^x(\w+)\s.*\bgm_held\b.*\bwtail=([0-9.]+)\s+lres=([0-9.]+)\s+lload=([0-9.]+)\s*$",
                         line, re.I)
        if match:
            sizes[match.group(1).lower()] = tuple(float(match.group(index)) for index in (2, 3, 4))
    groups = {group for group, _, _ in LADDER}
    if set(sizes) != groups:
        raise ModelError("the sizing deck holds groups %s, expected %s" % (sorted(sizes), sorted(groups)))
    return sizes


# FITS
def fit_odd_cubic(v, i, span):
    """gm and g3 of i = gm*v + g3*v^3, by least squares on the odd part of i(v) for 0 < v <= span.

    The sweep must be symmetric about zero, so that the even part (offset, second order) cancels.
    """
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or not np.all(np.isfinite(v)) or not np.all(np.isfinite(i)):
        raise ModelError("the transfer sweep is not two equal finite vectors")
    order = np.argsort(v)
    v, i = v[order], i[order]
    if not np.allclose(v, -v[::-1], atol=1e-9):
        raise ModelError("the transfer sweep is not symmetric about zero")
    odd = (i - i[::-1]) / 2
    keep = (v > 0) & (v <= span + 1e-12)
    if np.count_nonzero(keep) < 4:
        raise ModelError("fewer than four points in the fit span")
    basis = np.stack([v[keep], v[keep] ** 3], axis=1)
    (gm, g3), *_ = np.linalg.lstsq(basis, odd[keep], rcond=None)
    return float(gm), float(g3)


BIAS_LINES = ("vbn", "vcm", "vcmi", "en0", "en1", "en2", "en3", "enb0", "enb1", "enb2", "enb3")


def bias_deck(code):
    """The bias block alone at the code, for the levels of its lines."""
    bits = [(code >> bit) & 1 for bit in range(4)]
    pins = "\n".join("vtrim%d trim%d 0 %s" % (bit, bit, "{vdd}" if level else "0") for bit, level in enumerate(bits))
    prints = "\n".join(f"let level_{line} = v({line})\necho \"level_{line} = $&level_{line}\"" for line in BIAS_LINES)
    return f"""
vdd vdd 0 {{vdd}}
{pins}
vtest test 0 0
xbias vdd 0 trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

.control
op

* REFERENCE CHECK
* The bias block also has a zero-current operating point, so its unit current is checked first.
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5
  echo "Error: reference current far below 5 uA, the bias block sits in its zero-current state"
end
{prints}
.endc
"""


def fit_deck(levels, sizes, name="model_fit"):
    """Block runs at the corner: every size group, the IF amplifier and the test-mode cell's load.

    Each transconductor is run twice, once driven at its input with its outputs held at vcm (Gm,
    input admittance, transfer sweep, output noise into the short), and once driven at its
    outputs with its inputs held (output admittance).
    """
    enables = "en0 en1 en2 en3 enb0 enb1 enb2 enb3"
    groups = sorted(sizes)
    sources = "\n".join(f"v{line} {line} 0 {levels[line]:.10g}" for line in BIAS_LINES)
    lines = [f"""
* BIAS LINES AT THE CODE
* The cells are fed from the bias block's levels rather than from the block itself. With the
* block in the deck every operating point of the sweeps needs gmin stepping, about 3 s each.
vdd vdd 0 {{vdd}}
vtest test 0 0
{sources}

* DIFFERENTIAL DRIVE
vd vd 0 dc 0 ac 1
vhold hold 0 {levels["vcm"]:.10g}
vholdi holdi 0 {levels["vcmi"]:.10g}
einp inp hold vd 0 0.5
einn inn hold vd 0 -0.5
eifap ifap holdi vd 0 0.5
eifan ifan holdi vd 0 -0.5

.subckt gm_fit vdd hold inp inn vcm vbn {enables} wtail=8.034 lres=20.48 lload=192
vsensep inp cinp 0
vsensen inn cinn 0
xdriven vdd 0 cinp cinn outp outn vcm vbn {enables} lg lg etalif_gm wtail={{wtail}} lres={{lres}} lload={{lload}}
voutp outp hold 0
voutn outn hold 0
hout out 0 poly(2) voutp voutn 0 0.5 -0.5
xloaded vdd 0 hold hold loadp loadn vcm vbn {enables} lgo lgo etalif_gm wtail={{wtail}} lres={{lres}} lload={{lload}}
vloadp loadp hold dc 0 ac 0.5
vloadn loadn hold dc 0 ac -0.5
.ends

* IF AMPLIFIER
vsensep_ifa ifap ifa_inp 0
vsensen_ifa ifan ifa_inn 0
xifa vdd 0 ifa_inp ifa_inn ifa_outp ifa_outn vcmi vcm vbn cm cm fbp fbp fbn fbn {enables} etalif_ifa
voutp_ifa ifa_outp hold 0
voutn_ifa ifa_outn hold 0
hout_ifa out_ifa 0 poly(2) voutp_ifa voutn_ifa 0 0.5 -0.5
xifa_loaded vdd 0 holdi holdi ifa_loadp ifa_loadn vcmi vcm vbn cmo cmo fbpo fbpo fbno fbno {enables} etalif_ifa
vloadp_ifa ifa_loadp hold dc 0 ac 0.5
vloadn_ifa ifa_loadn hold dc 0 ac -0.5

* TEST-MODE CELL ON NODE 5, TEST LOW
xtestosc vdd 0 testp testn test vbn osc etalif_testosc
cosc osc 0 20f
vtestp testp hold dc 0 ac 0.5
vtestn testn hold dc 0 ac -0.5
"""]
    for group in groups:
        wtail, lres, lload = sizes[group]
        lines.append(f"x{group} vdd hold inp inn vcm vbn {enables} gm_fit wtail={wtail} lres={lres} lload={lload}")

    cells = [(group, f"v.x{group}.voutp", f"v.x{group}.voutn", f"v.x{group}.vsensep", f"v.x{group}.vloadp",
              f"x{group}.out") for group in groups]
    cells.append(("ifa", "voutp_ifa", "voutn_ifa", "vsensep_ifa", "vloadp_ifa", "out_ifa"))
    # Currents out of outp and outn into the holding sources; the loaded copy's source current
    # flows out of the cell, so its admittance takes the opposite sign.
    ac_gm, ac_cap, dc, noise = [], [], [], []
    for cell, outp, outn, sense, load, out in cells:
        ac_gm.append(f"let gm_{cell} = real(i({outp}) - i({outn}))/2\necho \"gm_{cell} = $&gm_{cell}\"")
        ac_gm.append(f"let gmphase_{cell} = 180/pi*cph(i({outp}) - i({outn}))\necho \"gmphase_{cell} = $&gmphase_{cell}\"")
        for part, expression in (("in", f"i({sense})/0.5"), ("out", f"-i({load})/0.5")):
            ac_cap.append(f"let y = {expression}\nlet g{part}_{cell} = real(y)\nlet c{part}_{cell} = imag(y)/(2*pi*{CAP_FREQ:g})\n"
                          f"echo \"g{part}_{cell} = $&g{part}_{cell}\"\necho \"c{part}_{cell} = $&c{part}_{cell}\"")
        dc.append(f"let dc_{cell} = (i({outp}) - i({outn}))/2")
        noise.append(f"noise v({out}) vd lin 1 {GM_FREQ:g} {GM_FREQ:g} 1\nlet density = onoise_spectrum\n"
                     f"echo \"noise_{cell} = $&density\"")
    ac_cap.append(f"let y = -i(vtestp)/0.5\nlet gin_testosc = real(y)\nlet cin_testosc = imag(y)/(2*pi*{CAP_FREQ:g})\n"
                  "echo \"gin_testosc = $&gin_testosc\"\necho \"cin_testosc = $&cin_testosc\"")
    names = [entry[0] for entry in cells]
    span = max(DC_SPAN.values())
    lines.append(f"""
.control
* KLU gives wrong .noise results, so this deck keeps the default solver
option sparse
op

ac lin 1 {GM_FREQ:g} {GM_FREQ:g}
{chr(10).join(ac_gm)}

ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}
{chr(10).join(ac_cap)}

* Each half of the transfer sweep starts from the operating point.
dc vd 0 {span:g} {DC_STEP:g}
{chr(10).join(dc)}
wrdata {name}_rising.txt {' '.join('dc_' + cell for cell in names)}
dc vd 0 {-span:g} {-DC_STEP:g}
{chr(10).join(dc)}
wrdata {name}_falling.txt {' '.join('dc_' + cell for cell in names)}

{chr(10).join(noise)}
.endc
""")
    return "\n".join(lines)


def _title(title, netlist=False, temp=None):
    """Title and the corner's models, with the corner's temperature replaced when temp is given."""
    here = sim.corner()
    lines = [title, '.include "%s"' % here["header"]]
    if netlist:
        lines.append('.include "%s"' % here["netlist"])
    if temp is not None:
        lines.append(".temp %g" % temp)
    return lines


def fit(code, temp=None, name="model"):
    """Model parameters of each size group and of the IF amplifier, and the test-mode cell's load.

    Returns ({name: {parameter: value}}, {"g": S, "c": F} per side of the test-mode cell).
    """
    sizes = design_sizes()
    here = sim.corner()
    temp = here["temp"] if temp is None else temp
    title = _title("* ETALIF transconductor fits", netlist=True, temp=temp)
    log = sim.run(name + "_bias", "\n".join(title + [bias_deck(code), ".end", ""]))
    levels = sim.values(log, ["level_" + line for line in BIAS_LINES])
    levels = {line: levels["level_" + line] for line in BIAS_LINES}
    log = sim.run(name + "_fit", "\n".join(title + [fit_deck(levels, sizes, name + "_fit"), ".end", ""]))

    names = sorted(sizes) + ["ifa"]
    keys = ["gin_testosc", "cin_testosc"]
    for cell in names:
        keys += [f"{kind}_{cell}" for kind in ("gm", "gmphase", "gin", "cin", "gout", "cout", "noise")]
    printed = sim.values(log, keys)

    halves = [measure.read_table(here["folder"] / f"{name}_fit_{half}.txt", 2 * len(names), min_rows=10)
              for half in ("rising", "falling")]
    table = np.concatenate([halves[1][:0:-1], halves[0]])
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    parameters = {}
    for index, cell in enumerate(names):
        v, i = table[:, 2 * index], table[:, 2 * index + 1]
        dc_gm, g3 = fit_odd_cubic(v, i, DC_SPAN["ifa" if cell == "ifa" else "gm"])
        gm = printed[f"gm_{cell}"]
        if gm <= 0:
            raise ModelError("%s has no transconductance (%.3g S)" % (cell, gm))
        # the loaded copy's real part is 2*gout per side, because its two outputs move in opposition
        parameters[cell] = {
            "gm": gm,
            "g3": g3,
            "gout": printed[f"gout_{cell}"] / 2,
            "cin": printed[f"cin_{cell}"],
            "cout": printed[f"cout_{cell}"],
            "eps": printed[f"noise_{cell}"] ** 2 / (kt4 * gm),
            "dc_gm": dc_gm,
            "gm_phase_deg": printed[f"gmphase_{cell}"],
            "gin": printed[f"gin_{cell}"],
        }
        for key in PARAMETERS:
            if not math.isfinite(parameters[cell][key]):
                raise ModelError("%s: %s is not finite" % (cell, key))
        if min(parameters[cell][key] for key in ("gout", "cin", "cout", "eps")) < 0:
            raise ModelError("%s: negative fitted value %s" % (cell, parameters[cell]))
    load = {"g": printed["gin_testosc"] / 2, "c": printed["cin_testosc"]}
    return parameters, load


# CHANNEL ON THE MODEL
def _mim(name, node_a, node_b, side=None, units=None):
    """Two anti-parallel halves, as the ladder and the L2 core draw them."""
    if units is None:
        size = "w=%.2f l=%.2f" % (side, side)
    else:
        size = "w=%g l=%g m=%d" % (prototype.MIM_UNIT_UM, prototype.MIM_UNIT_UM, units)
    return (f"x{name}a {node_a} {node_b} sky130_fd_pr__cap_mim_m3_1 {size}\n"
            f"x{name}b {node_b} {node_a} sky130_fd_pr__cap_mim_m3_1 {size}")


def channel_netlist(parameters, load):
    """The channel from the source EMF to the loaded output, on model cells and the kit's MIMs.

    The capacitors come from the prototype (make prototype), the same sides and unit counts that
    the product netlists must hold.
    """
    sides, counts = prototype.drawn_sides(), prototype.unit_counts()
    lines = []
    for name, values in sorted(parameters.items()):
        fields = " ".join("%s=%.6g" % (key, values[key]) for key in PARAMETERS)
        lines.append(f".model gm_{name} etalif_gm {fields}")
    lines += [
        "",
        "* SOURCE",
        "vtone1 sp 0 dc 0 ac 1 sin(0 {emf} {f1})",
        "vtone2 0 sn dc 0 sin(0 {emf} {f2})",
        "rsp sp inp 200 noisy=0",
        "rsn sn inn 200 noisy=0",
        "",
        "* IF AMPLIFIER",
        "nifa inp inn n1p n1n 0 gm_ifa",
        "",
        "* LADDER",
    ]
    for index, (group, (in_p, in_n), (out_p, out_n)) in enumerate(LADDER):
        lines.append(f"n{index}_{group} {in_p} {in_n} {out_p} {out_n} 0 gm_{group}")
    lines += [
        _mim("c1", "n1p", "n1n", units=counts["c1"]),
        _mim("c3", "n3p", "n3n", units=counts["c3"]),
        _mim("cx2", "x2p", "x2n", units=counts["cx2"]),
        _mim("cx4", "x4p", "x4n", side=round(sides["cx4side"], 2)),
        _mim("c5", "n5p", "n5n", side=round(sides["c5side"], 2)),
        "",
        "* CORE WIRING, WIRE LOADS, TEST-MODE CELL AND OUTPUT LOAD",
    ]
    # The channel runs on the drawn core's extraction, which adds each unit's plate fringe and the
    # core's wiring to C1, C3 and C_X2, as the prototype counts them.
    unit = prototype.MIM_AREA_F * (prototype.MIM_UNIT_UM + prototype.MIM_DW_UM) ** 2
    for name, node in (("c1", "n1"), ("c3", "n3"), ("cx2", "x2")):
        extra = 2 * counts[name] * (prototype.MIM_UNIT_EXTRACTED_F - unit) + prototype.CORE_WIRING_F[name]
        lines.append(f"cwiring{name} {node}p {node}n {extra:.6g}")
    wire = dict(WIRE_LOADS)
    wire["n5"] += OUTPUT_LOAD + load["c"]
    for node, capacitance in wire.items():
        for side in "pn":
            lines.append(f"cw{node}{side} {node}{side} 0 {capacitance:.6g}")
    if load["g"] > 0:
        lines.append(f"rtest n5p n5n {1 / load['g']:.6g}")
    return "\n".join(lines)


def run_model(name, parameters, load, control, emf=0.0, temp=None):
    text = "\n".join(_title("* ETALIF channel on the transconductor model", temp=temp) + [
        ".param emf=%g f1=%g f2=%g" % (emf, prototype.TONES_HZ[0], prototype.TONES_HZ[1]),
        channel_netlist(parameters, load),
        ".control", control, ".endc", ".end", "",
    ])
    return sim.run(name, text)


def response(parameters, load, name="model_ac", temp=None):
    run_model(name, parameters, load, f"{channel.AC_SWEEP}\nwrdata {name}.txt v(n5p,n5n)", temp=temp)
    data = measure.read_table(sim.corner()["folder"] / f"{name}.txt", 3, min_rows=50)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def noise(parameters, load, name="model_noise"):
    """Output noise power in the band (V^2) and the input-referred density at 1 MHz (nV/rtHz)."""
    low, high = NOISE_BAND
    # KLU breaks .noise
    control = (f"option sparse\nnoise v(n5p,n5n) vtone1 lin 201 {low:g} {high:g}\nsetplot noise1\n"
               f"wrdata {name}.txt onoise_spectrum inoise_spectrum")
    run_model(name, parameters, load, control)
    data = measure.read_table(sim.corner()["folder"] / f"{name}.txt", 4, min_rows=201)
    freq, output, referred = data[:, 0], data[:, 1], data[:, 3]
    power = float(np.sum((output[1:] ** 2 + output[:-1] ** 2) / 2 * np.diff(freq)))
    return power, 1e9 * float(referred[0])


def twotone(parameters, load, emf, name):
    """IM3 at the output for two tones of emf each at the source: (dBc, tones, products)."""
    control = (f"option reltol=1e-7 abstol=1e-16 vntol=1e-10\ntran 2n {TONE_STOP:g} 0 2n\n"
               f"let out = v(n5p) - v(n5n)\nwrdata {name}.txt out")
    run_model(name, parameters, load, control, emf=emf)
    wave = measure.read_table(sim.corner()["folder"] / f"{name}.txt", 2, min_rows=1000)
    return measure.im3_dbc(wave[:, 0], wave[:, 1], *prototype.TONES_HZ, start=TONE_START)


def sfdr(parameters, load, levels=SFDR_LEVELS):
    """Peak SFDR in the noise band from a two-tone level sweep.

    Returns (dB, band noise power in V^2, input-referred noise at 1 MHz in nV/rtHz,
    [(emf, tone, product, dBc), ...]).
    """
    power, referred = noise(parameters, load)
    sweep = []
    for index, emf in enumerate(levels):
        dbc, tones, products = twotone(parameters, load, emf, "model_twotone_%d" % index)
        sweep.append((emf, min(tones), max(products), dbc))
    levels, tones, products = (np.array([row[k] for row in sweep]) for k in range(3))
    return measure.sfdr_db(levels, tones, products, power), power, referred, sweep
