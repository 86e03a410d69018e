import json, sys
from schgen import wire_loads, write_cell

S = dict(
    ng_w=16, ng_l=1, ng_tail_w=6,
    kick_w=2, rk_l=170, ck=20,
    cmp_w=4, cmp_l=1, cmp_tail_w=5, pb_sink_w=2.5, pb_w=2, pb_l=2,
)
if len(sys.argv) > 2:
    S.update(json.loads(sys.argv[2]))


def fet(kind, name, d, g, s, w, l, nfing=1, note=None):
    b = "vss" if kind == "nfet" else "vdd"
    return (kind, name, {"d": d, "g": g, "s": s, "b": b}, {"W": w, "L": l, "nf": nfing}, note)


def inverter(name, a, y, wn=0.42, wp=0.84, l=0.15):
    return [fet("pfet", "MP" + name, y, a, "vdd", wp, l), fet("nfet", "MN" + name, y, a, "vss", wn, l)]


def nor(name, a, b, y, wn=0.42, wp=1.68, l=0.15):
    return [fet("pfet", "MP%sA" % name, "nor%s" % name.lower(), a, "vdd", wp, l),
            fet("pfet", "MP%sB" % name, y, b, "nor%s" % name.lower(), wp, l),
            fet("nfet", "MN%sA" % name, y, a, "vss", wn, l),
            fet("nfet", "MN%sB" % name, y, b, "vss", wn, l)]


ports = [("io", "vdd"), ("io", "vss"), ("io", "n5p"), ("io", "n5n"), ("in", "test"), ("in", "vbn"), ("out", "osc")]

dev = []
dev.append(fet("nfet", "M1", "gtail", "test", "gsink", 1, 0.15))
dev.append(fet("nfet", "M2", "gsink", "vbn", "vss", S["ng_tail_w"], 2))
dev.append(fet("nfet", "M3A", "n5p", "n5n", "gtail", S["ng_w"], S["ng_l"]))
dev.append(fet("nfet", "M3B", "n5n", "n5p", "gtail", S["ng_w"], S["ng_l"]))

dev.append(fet("nfet", "M4", "n5p", "kick", "ksink", 1, 0.15))
dev.append(fet("nfet", "M5", "ksink", "vbn", "vss", S["kick_w"], 2))
dev.append(("res", "R1A", {"p": "test", "m": "rmid", "b": "vss"}, {"W": 0.35, "L": S["rk_l"]}))
dev.append(("res", "R1B", {"p": "rmid", "m": "delayed", "b": "vss"}, {"W": 0.35, "L": S["rk_l"]}))
dev.append(("cap", "C1", {"c0": "delayed", "c1": "vss"}, {"W": S["ck"], "L": S["ck"]}))
dev += inverter("1", "test", "testb")
dev += nor("2", "testb", "delayed", "kick", l=0.5)

dev.append(fet("nfet", "M6A", "compare", "n5p", "ctail", S["cmp_w"], S["cmp_l"]))
dev.append(fet("nfet", "M6B", "vdd", "n5n", "ctail", S["cmp_w"], S["cmp_l"]))
dev.append(fet("nfet", "M7", "ctail", "test", "csink", 1, 0.15))
dev.append(fet("nfet", "M8", "csink", "vbn", "vss", S["cmp_tail_w"], 2))
dev.append(fet("nfet", "M9", "pbias", "test", "psink", 1, 0.15))
dev.append(fet("nfet", "M10", "psink", "vbn", "vss", S["pb_sink_w"], 2))
dev.append(fet("pfet", "M11", "pbias", "pbias", "vdd", S["pb_w"], S["pb_l"]))
dev.append(fet("pfet", "M12", "compare", "pbias", "vdd", S["pb_w"], S["pb_l"]))
dev.append(fet("pfet", "M13", "pbias", "test", "vdd", 0.42, 0.15))
dev.append(fet("pfet", "M14", "compare", "test", "vdd", 0.42, 0.15))
dev += inverter("3", "compare", "compareb")
dev += inverter("4", "compareb", "squared")
dev += nor("5", "testb", "squared", "osc", wn=0.84, wp=3.36)

dev += wire_loads((("n5p", "10f"), ("n5n", "10f"), ("vbn", "10f"), ("osc", "5f")))

notes = {
    "M2": "6 uA tail: -G above the ladder's own loss, amplitude near 0.25 V",
    "M3A": "weak inversion for the largest gm per uA",
    "M3B": "weak inversion for the largest gm per uA",
    "M5": "2 uA kick on n5p alone",
    "R1A": "R1A, R1B and C1 set the kick to about 0.15 us",
    "M6A": "compare swings from near ctail to vdd",
    "M8": "5 uA comparator tail",
    "M12": "2.5 uA, half the tail, so the threshold sits at zero",
    "M13": "hold pbias high in normal mode",
    "M14": "hold compare high in normal mode",
    "CW_n5p": "wire load estimate, node 5 runs from the ladder",
    "CW_n5n": "wire load estimate, node 5 runs from the ladder",
    "CW_osc": "wire load estimate, osc runs to the counter",
}
write_cell(sys.argv[1], ports, dev, notes=notes, generator="xschem/gen/testosc.py")
