import json, sys
from schgen import wire_loads, write_cell

S = dict(
    m1_w=240, m1_l=1.5, m1_nf=24,
    m3_w=20, m3_l=3, m3_nf=4,
    top_w=37.4, top_nf=8,
    fix_w=70.1, fix_nf=12,
    pu_w=5.5,
    cmd_w=4, cmc_w=8, cmc_nf=2,
    cmt_w=10, cmt_nf=2, cmp_w=8, cmp_l=1, cmp_nf=2,
    cmn_w=1, cmm_w=2, cmm_nf=2,
    r1_l=6.6, r2_l=13.98, rb_l=99.5,
)
if len(sys.argv) > 2:
    S.update(json.loads(sys.argv[2]))

def nf(kind, name, d, g, s, w, l, nfing, note=None):
    b = "vss" if kind == "nfet" else "vdd"
    return (kind, name, {"d": d, "g": g, "s": s, "b": b}, {"W": w, "L": l, "nf": nfing}, note)

ports = [("io", "vdd"), ("io", "vss"), ("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"),
         ("in", "vcmi"), ("in", "vcm"), ("in", "vbn"), ("out", "cmo"), ("in", "cmi"),
         ("out", "fbpo"), ("in", "fbpi"), ("out", "fbno"), ("in", "fbni")]

dev = []
for h, inp, out in (("p", "inp", "outp"), ("n", "inn", "outn")):
    H = h.upper()
    dev.append(nf("nfet", "M1" + H, "fb%so" % h, inp, "x" + h, S["m1_w"], S["m1_l"], S["m1_nf"]))
    dev.append(nf("nfet", "M3" + H, "x" + h, "fb%si" % h, "vss", S["m3_w"], S["m3_l"], S["m3_nf"]))
    dev.append(nf("nfet", "M4" + H, out, "fb%si" % h, "vss", 2 * S["m3_w"], S["m3_l"], 2 * S["m3_nf"]))
    dev.append(nf("pfet", "M2" + H, "fb%so" % h, "pbias", "vdd", S["top_w"], 2, S["top_nf"]))
    dev.append(nf("pfet", "M5" + H, out, "pbias", "vdd", S["fix_w"], 2, S["fix_nf"]))
    dev.append(nf("pfet", "M14" + H, out, "cmi", "vdd", S["cmc_w"], 1, S["cmc_nf"]))
    dev.append(("res", "RB" + H, {"p": inp, "m": "vcmi", "b": "vss"}, {"W": 0.35, "L": S["rb_l"]}))
    dev.append(("res", "R2" + H, {"p": out, "m": "ctap", "b": "vss"}, {"W": 1.41, "L": S["r2_l"]}))
dev.append(("res", "R1", {"p": "xp", "m": "xn", "b": "vss"}, {"W": 1.41, "L": S["r1_l"]}))
dev.append(nf("nfet", "M6", "pbias", "vbn", "vss", 10, 2, 2))
dev.append(nf("pfet", "M7", "pbias", "pbias", "vdd", S["pu_w"], 2, 1))
dev.append(nf("nfet", "M8", "tail", "vbn", "vss", S["cmt_w"], 2, S["cmt_nf"]))
dev.append(nf("nfet", "M9A", "sensea", "ctap", "tail", S["cmp_w"], S["cmp_l"], S["cmp_nf"]))
dev.append(nf("nfet", "M9B", "senseb", "vcm", "tail", S["cmp_w"], S["cmp_l"], S["cmp_nf"]))
dev.append(nf("pfet", "M13A", "sensea", "pbias", "vdd", S["pu_w"], 2, 1))
dev.append(nf("pfet", "M13B", "senseb", "pbias", "vdd", S["pu_w"], 2, 1))
dev.append(nf("nfet", "M12A", "sensea", "sensea", "vss", S["cmn_w"], 1, 1))
dev.append(nf("nfet", "M12B", "senseb", "senseb", "vss", S["cmn_w"], 1, 1))
dev.append(nf("nfet", "M11", "cmo", "sensea", "vss", S["cmm_w"], 1, S["cmm_nf"]))
dev.append(nf("pfet", "M10", "cmo", "cmo", "vdd", S["cmd_w"], 1, 1))
dev += wire_loads((("fbpi", "10f"), ("fbni", "10f"), ("cmi", "20f"), ("outp", "20f"), ("outn", "20f"), ("xp", "10f"), ("xn", "10f"), ("pbias", "20f")))

notes = {
    "M1P": "wide for gm and low 1/f noise",
    "M1N": "wide for gm and low 1/f noise",
    "M3P": "L=3 for low 1/f noise. V_eff is set by the headroom at xp (ss) and at M1 (ff)",
    "M3N": "L=3 for low 1/f noise. V_eff is set by the headroom at xn (ss) and at M1 (ff)",
    "M4P": "x2 of M3, same finger",
    "M4N": "x2 of M3, same finger",
    "M2P": "68 uA, V_eff 0.3 V",
    "M2N": "68 uA, V_eff 0.3 V",
    "M5P": "fixed part of the output bias, about 120 uA",
    "M5N": "fixed part of the output bias, about 120 uA",
    "M14P": "common-mode part, about 20 uA",
    "M14N": "common-mode part, about 20 uA",
    "R1": "1.8 k, not 2.2 k: the followers pass 0.82 of the input (body effect)",
    "R2P": "3.5 k half of the 7 k source termination",
    "R2N": "3.5 k half of the 7 k source termination",
    "RBP": "100 k input bias",
    "RBN": "100 k input bias",
    "M6": "10 uA from vbn",
    "M8": "10 uA tail",
    "M12A": "NMOS diode loads: a PMOS diode leaves the pair no headroom at ss",
    "M11": "x2 of M12A into the cmo diode",
    "M10": "drives M14 x2 per side",
    "CW_fbpi": "wire load estimate, gate line of M3P and M4P",
    "CW_cmi": "wire load estimate, cmi runs to both halves",
    "CW_pbias": "wire load estimate, pbias runs to both halves",
    "CW_fbni": "wire load estimate, gate line of M3N and M4N",
    "CW_outp": "wire load estimate, output to the ladder",
    "CW_outn": "wire load estimate, output to the ladder",
    "CW_xp": "wire load estimate, R1 end",
    "CW_xn": "wire load estimate, R1 end",
}
write_cell(sys.argv[1], ports, dev, notes=notes, generator="xschem/gen/ifa.py")
