# Draw the lna_bias schematic

# The 35 trim units and their labels are placed by this script, which writes xschem/lna_bias.sch.
# Edit the sizes here and run it again rather than editing the schematic.

import sys
from pathlib import Path

P = dict(
    ref_w="14u", ref_ng=7,            # IREF diode, 7 fingers of 2u/1u
    feed_w="10u", feed_ng=5,          # 5/7 of IREF into the main PMOS diode
    feedtrim_w="14.1u", feedtrim_ng=7,  # trim PMOS diode feed, sets I_nom
    unit_w="8u", unit_l="1u", unit_ng=2,
    pdiode_w="32u", pdiode_ng=8,      # 4 units
    ptrim_w="32u", ptrim_ng=8,        # 4 units
    srcb1_w="94u", srcb1_ng=24,
    srcbuf_w="42.5u", srcbuf_ng=11,
    repb1_w="2.5u", repbuf_w="4u",
    g2r_w="6.92u", g2r_l="0.26u", g2r_ng=2,
    sw_w="2u",                        # per unit of the group
)
# Take size overrides as NAME=VALUE
for argument in sys.argv[1:]:
    key, value = argument.split("=")
    P[key] = type(P[key])(value)

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = [0]


def lab(x, y, net, right):
    label_count[0] += 1
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count[0]} lab={net}}}")


def note(x, y, text):
    lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")


def mos(kind, name, x, y, d, g, s, b, w, l, ng, text):
    sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                 f"model={sym} spiceprefix=X}}")
    if kind == "n":
        lab(x + 20, y - 30, d, True)
        lab(x + 20, y + 30, s, True)
    else:
        lab(x + 20, y - 30, s, True)
        lab(x + 20, y + 30, d, True)
    lab(x - 20, y, g, False)
    lab(x + 20, y, b, True)
    note(x - 20, y + 45, text)


def two_pin(symbol, properties, x, y, top, bottom, text):
    lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{properties}}}")
    lab(x, y - 30, top, True)
    lab(x, y + 30, bottom, True)
    note(x - 20, y + 45, text)


def res(name, x, y, p, m, w, l, text):
    two_pin("rppd", f"name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1", x, y, p, m, text)


def cap(name, x, y, top, bottom, w, l, text):
    two_pin("cap_cmim", f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X", x, y, top, bottom, text)


note(-400, -560, "LNA bias mirror and trim array")
note(-400, -520, "Drawn by scripts/draw_lna_bias.py, which is the source of this sheet")
note(-20, -200, "reference and feeds")
note(980, -440, "VB1 and VBUF replicas")
note(1480, -440, "VG2 replica, VB3 filter, clamps")
note(2480, -440, "enable and trim inverters")
note(-20, 880, "group switches")
note(-20, 1280, "trim units, 21 base, then 2, 4 and 8")

# ports, in subcircuit order
ports = [("iopin", "IREF"), ("ipin", "EN"), ("ipin", "T2"), ("ipin", "T1"), ("ipin", "T0"),
         ("opin", "VB1"), ("opin", "VG2"), ("opin", "VB3"), ("opin", "VBUF"),
         ("iopin", "VDD"), ("iopin", "VSS")]
for index, (sym, net) in enumerate(ports):
    lines.append(f"C {{{sym}.sym}} -400 {-400 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

# reference and feeds
mos("n", "MREF", 0, 0, "IREF", "IREF", "VSS", "VSS", P["ref_w"], "1u", P["ref_ng"], "IREF diode, long l")
mos("n", "MFEED", 250, 0, "PBIAS", "IREF", "VSS", "VSS", P["feed_w"], "1u", P["feed_ng"],
    "feeds PBIAS, 40 uA")
mos("n", "MFEEDTRIM", 500, 0, "PTRIM", "IREF", "ENABLESOURCE", "VSS", P["feedtrim_w"], "1u",
    P["feedtrim_ng"], "feeds PTRIM, 50 uA")
mos("n", "MENABLE", 500, 200, "ENABLESOURCE", "EN", "VSS", "VSS", "4u", "0.13u", 2, "wide, 6 mV drop")

# PMOS diodes
mos("p", "MPDIODE", 250, -300, "PBIAS", "PBIAS", "VDD", "VDD", P["pdiode_w"], P["unit_l"],
    P["pdiode_ng"], "unit fingers, 40 uA")
mos("p", "MPTRIMDIODE", 500, -300, "PTRIM", "PTRIM", "VDD", "VDD", P["ptrim_w"], P["unit_l"],
    P["ptrim_ng"], "unit fingers, 50 uA")
mos("p", "MTRIMOFF", 750, -300, "PTRIM", "EN", "VDD", "VDD", "1u", "0.13u", 1, "minimum, static")
cap("CPBIAS", 250, -500, "VDD", "PBIAS", "20u", "20u", "0.6 pF to VDD")
cap("CPTRIM", 500, -500, "VDD", "PTRIM", "20u", "20u", "0.6 pF to VDD")

# VB1 and VBUF replicas
mos("p", "MSOURCEB1", 1000, -300, "VB1", "PBIAS", "VDD", "VDD", P["srcb1_w"], P["unit_l"], P["srcb1_ng"],
    "trimmed for 5.5 mA in M1")
mos("n", "MREPLICAB1", 1000, 0, "VB1", "VB1", "VSS", "VSS", P["repb1_w"], "0.13u", 1,
    "half an M1 finger, about 1:50")
cap("CB1", 1000, 200, "VB1", "VSS", "26u", "26u", "1 pF")
mos("p", "MSOURCEBUF", 1250, -300, "VBUF", "PBIAS", "VDD", "VDD", P["srcbuf_w"], P["unit_l"],
    P["srcbuf_ng"], "trimmed for 7 mA in M5")
mos("n", "MREPLICABUF", 1250, 0, "VBUF", "VBUF", "VSS", "VSS", P["repbuf_w"], "0.13u", 1,
    "one M5 finger, 1:128")
cap("CBUF", 1250, 200, "VBUF", "VSS", "26u", "26u", "1 pF")

# VG2 replica, VB3 filter and clamps
mos("n", "MG2R", 1500, 0, "VG2", "VG2", "VSS", "VSS", P["g2r_w"], P["g2r_l"], P["g2r_ng"],
    "M2 replica 1:2, 1.8 um2")
cap("CG2", 1500, 200, "VG2", "VSS", "20u", "20u", "0.6 pF")
mos("n", "MCLAMPG2", 1750, 0, "VG2", "ENB", "VSS", "VSS", "1u", "0.13u", 1, "minimum, static")
res("RB3", 2000, -300, "VG2", "VB3", "0.5u", "40u", "21 kohm")
cap("CB3", 2000, 0, "VB3", "VSS", "26u", "26u", "1 pF, 8 MHz pole")
mos("n", "MCLAMPB3", 2250, 0, "VB3", "ENB", "VSS", "VSS", "1u", "0.13u", 1, "minimum, static")

# enable and trim inverters
for index, (inp, out) in enumerate([("EN", "ENB"), ("T0", "T0B"), ("T1", "T1B"), ("T2", "T2B")]):
    x = 2500 + 250 * index
    mos("p", f"MINV{inp}P", x, -300, out, inp, "VDD", "VDD", "1u", "0.13u", 1, "static inverter")
    mos("n", f"MINV{inp}N", x, 0, out, inp, "VSS", "VSS", "0.5u", "0.13u", 1, "static inverter")

# group switches, width per unit
sw = float(P["sw_w"].rstrip("u"))
groups = [("BASE", "ENB", 21, "MSWITCHBASE"), ("GROUP0", "T0B", 2, "MSWITCH0"),
          ("GROUP1", "T1B", 4, "MSWITCH1"), ("GROUP2", "T2B", 8, "MSWITCH2")]
for index, (net, gate, units, name) in enumerate(groups):
    mos("p", name, 250 * index, 1000, "VG2", gate, net, "VDD", f"{sw * units:g}u", "0.13u", units,
        "2u per unit, equal drop")

# trim units
members = ["BASE"] * 21 + ["GROUP0"] * 2 + ["GROUP1"] * 4 + ["GROUP2"] * 8
for index, net in enumerate(members):
    x = 250 * (index % 12)
    y = 1400 + 300 * (index // 12)
    mos("p", f"MTRIM{index + 1:02d}", x, y, net, "PTRIM", "VDD", "VDD", P["unit_w"], P["unit_l"],
        P["unit_ng"], "unit, 12.5 uA")

# Write the sheet beside the others
path = Path(__file__).resolve().parent.parent / "xschem" / "lna_bias.sch"
path.write_text("\n".join(lines) + "\n")
print(f"wrote {path}")
