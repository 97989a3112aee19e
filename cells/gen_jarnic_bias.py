#!/usr/bin/env python3
"""Types out cells/jarnic_bias.sch and cells/jarnic_bias.sym from the device table below."""
import sys
from pathlib import Path

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)

PINS = [
    ("VDD", "iopin", "inout"), ("VSS", "iopin", "inout"),
    ("EN", "ipin", "in"), ("ENB", "ipin", "in"),
    ("VB1", "opin", "out"), ("VB2", "opin", "out"),
    ("VC1", "opin", "out"), ("VC2", "opin", "out"),
    ("VBP", "opin", "out"), ("VREF", "opin", "out"), ("VREP", "opin", "out"),
    ("ISRV", "iopin", "inout"), ("IDET", "iopin", "inout"),
    # inner nets brought out so that benches find them under the same name in the extracted core
    ("pbias", "opin", "out"), ("core_gate", "opin", "out"), ("core_b_source", "opin", "out"),
]

# (name, model, pins, W, L, nf, reason); MOS pins D G S B, W is the total width, resistor pins P M B
# Ratioed devices are built from equal fingers (nf) so that mismatch sees the whole area.
MIRROR = ("pfet_01v8_lvt", 2, 4)
GROUPS = []


def group(title, note=None):
    GROUPS.append({"title": title, "note": note, "devices": []})


def mos(name, model, d, g, s, b, w, l, nf=1, reason=""):
    GROUPS[-1]["devices"].append(dict(kind="mos", name=name, model=model,
                                      pins=dict(D=d, G=g, S=s, B=b), W=w, L=l, nf=nf, reason=reason))


def res(name, model, p, m, l, reason=""):
    GROUPS[-1]["devices"].append(dict(kind="res", name=name, model=model,
                                      pins=dict(P=p, M=m, B="VSS"), L=l, reason=reason))


def mirror(name, drain, units, reason, scale=1):
    model, w, l = MIRROR
    mos(name, model, drain, "pbias", "VDD", "VDD", round(w * scale * units, 4), l, units, reason)


# Matching: the replicas keep the M1 and M2 finger (4/0.15) and gain area by finger count,
# and the beta multiplier pair is long because its offset adds straight to I R.
CORE = dict(w=28, l=1, nf=4)
BETA_UNITS = 7.5
VB1_FINGERS = 4
VB2_FINGERS = 16
BLEED_FINGERS = 3
BLEED_SEGMENTS = 6

group("PMOS mirror", "pfet_01v8_lvt 2/4 unit of about 3.2 uA, long for matching. pfet_01v8 needs 1.26 V VSG at ss_cold, which leaves no room at 1.62 V.")
mirror("MP1", "core_gate", 30, "30 units: core leg A")
mirror("MP2", "pbias", 8, "8 units: core leg B, 25 uA")
mirror("MP3", "VREP", 60, "60 units: two M1 fingers, VREP drops 0.6 mV per uA")
mirror("MP4", "vb2_replica", 10 * VB2_FINGERS, f"10 units 0.8 % wide per M2 finger, {VB2_FINGERS} fingers at 31.8 uA", 1.008)
mirror("MP5", "VC1", 3, "3 units into MN9")
mirror("MP6", "VC2", 2, "2 units into MN10")
mirror("MP7", "VREF", 2, "2 units into R14")
mirror("MP8", "IDET", 3, "3 units 5 % wide: 10 uA", 1.05)
mirror("MP9", "sink_gate", 2, "2 units: NMOS sink line")

group("Beta multiplier", "MN1 and MN3 are long, equal and without cascodes, so both sit near VGS and their offset is small against the 75 mV across R. R is built from Rf units.")
mos("MN1", "nfet_01v8", "core_gate", "core_gate", "VSS", "VSS", CORE["w"], CORE["l"], CORE["nf"], "diode, leg A at 3.8 times the density of MN3")
mos("MN3", "nfet_01v8", "pbias", "core_gate", "core_b_source", "VSS", CORE["w"], CORE["l"], CORE["nf"], "leg B at 25 uA")
whole = int(BETA_UNITS)
chain = ["core_b_source"] + [f"beta_{index}" for index in range(1, whole + 1)]
if BETA_UNITS == whole:
    chain[-1] = "VSS"
for index in range(whole):
    res(f"RB{index + 1}", "res_high_po_2p85", chain[index], chain[index + 1], 2.2,
        "" if index else f"Rf units 2p85/2.2, {BETA_UNITS:g} in all")
if BETA_UNITS != whole:
    res(f"RB{whole + 1}", "res_high_po_2p85", chain[-1], "VSS", 2.2, "last two in parallel: half unit")
    res(f"RB{whole + 2}", "res_high_po_2p85", chain[-1], "VSS", 2.2, "")

group("VB1", "Its own replica branch, so the charge of the 100 pF block at RFIN is never drawn from the core and cannot stop the loop.")
mirror("MP15", "vb1_replica", 30 * VB1_FINGERS, f"30 units per M1 finger, {VB1_FINGERS} fingers at M1 density")
mos("MN23", "nfet_01v8", "vb1_drain", "vb1_replica", "VSS", "VSS", 4 * VB1_FINGERS, 0.15, VB1_FINGERS, f"{VB1_FINGERS} M1 fingers")
mos("MN24", "nfet_01v8", "vb1_replica", "VC1", "vb1_drain", "VSS", 4 * VB1_FINGERS, 0.15, VB1_FINGERS, f"{VB1_FINGERS} M1 cascode fingers")
res("R10", "res_high_po_0p69", "vb1_replica", "VB1", 13.5, "6.9 kohm: RFIN impedance, 0.7 us with 100 pF")
mos("C1", "nfet_01v8", "VSS", "vb1_replica", "VSS", "VSS", 30, 20, 1, "5 pF MOS decap, filters the replica before R10")

group("VREP", "Separate branch so the test bus never loads core_gate.")
mos("MN5", "nfet_01v8", "vrep_drain", "VREP", "VSS", "VSS", 8, 0.15, 2, "two M1 fingers")
mos("MN6", "nfet_01v8", "VREP", "VC1", "vrep_drain", "VSS", 8, 0.15, 2, "two M1 cascode fingers")

group("VB2")
mos("MN7", "nfet_01v8_lvt", "vb2_drain", "vb2_replica", "VSS", "VSS", 4 * VB2_FINGERS, 0.15, VB2_FINGERS, f"{VB2_FINGERS} M2 fingers, lvt like M2")
mos("MN8", "nfet_01v8_lvt", "vb2_replica", "VC2", "vb2_drain", "VSS", 4 * VB2_FINGERS, 0.15, VB2_FINGERS, f"{VB2_FINGERS} M2 cascode fingers")
res("R11", "res_high_po_0p69", "vb2_replica", "VB2", 13.5, "6.9 kohm")
mos("C2", "nfet_01v8", "VSS", "vb2_replica", "VSS", "VSS", 30, 20, 1, "5 pF MOS decap")

group("Cascode gates", "VC = VGS + I R. I R scales with the overdrive under constant gm.")
mos("MN9", "nfet_01v8", "VC1", "VC1", "vc1_source", "VSS", 4, 0.15, 1, "cascode finger at 9.5 uA")
res("R12", "res_high_po_0p35", "vc1_source", "VSS", 59.3, "60 kohm: VC1 1.30 V, M1 VDS 0.41 V")
mos("MN10", "nfet_01v8_lvt", "VC2", "VC2", "vc2_source", "VSS", 4, 0.15, 1, "lvt cascode finger at 6 uA")
res("R13", "res_high_po_0p35", "vc2_source", "VSS", 48, "48 kohm: M2 and M2C each 0.07 V or more above Vdsat")

group("Servo reference")
res("R14", "res_high_po_0p69", "VREF", "VSS", 122, "58 kohm: VREF 0.37 V, tracks M2 Vdsat")

group("NMOS sink line")
mos("MN11", "nfet_01v8", "sink_gate", "sink_gate", "VSS", "VSS", 10, 2, 10, "10 units of 1/2")
mos("MN12", "nfet_01v8", "ISRV", "sink_gate", "VSS", "VSS", 3, 2, 3, "3 units: ISRV 2 uA")
mos("MN13", "nfet_01v8", "VBP", "sink_gate", "VSS", "VSS", 19 * BLEED_FINGERS, 2, 19 * BLEED_FINGERS,
    f"19 units per bleed finger, {BLEED_FINGERS} fingers at 12.2 uA, 0.81 of M2")

group("Bleed replica", f"{BLEED_FINGERS} of the 440 bleed fingers with 440/{BLEED_FINGERS} times their degeneration.")
mos("MP10", "pfet_01v8_lvt", "VBP", "VBP", "bleed_source", "VDD", 2 * BLEED_FINGERS, 1, BLEED_FINGERS, "bleed fingers, lvt 2/1")
ladder = ["VDD"] + [f"bleed_{index}" for index in range(1, BLEED_SEGMENTS)] + ["bleed_source"]
for index in range(BLEED_SEGMENTS):
    res(f"RL{index + 1}", "res_high_po_0p35", ladder[index], ladder[index + 1], 0.62,
        "" if index else f"{BLEED_SEGMENTS} x 0p35/0.62, 28.4 kohm / {BLEED_FINGERS}")

group("Power-down")
mos("MP11", "pfet_01v8_lvt", "pbias", "EN", "VDD", "VDD", 1, 0.35, 1, "lvt, so it turns on with the mirror in a ramp")
mos("MP12", "pfet_01v8_lvt", "VBP", "EN", "VDD", "VDD", 1, 0.35, 1, "")
for index, node in enumerate(["core_gate", "vb2_replica", "VREP", "VC1", "VC2", "sink_gate"]):
    mos(f"MN{14 + index}", "nfet_01v8", node, "ENB", "VSS", "VSS", 1, 0.15, 1, "")
mos("MN25", "nfet_01v8", "vb1_replica", "ENB", "VSS", "VSS", 1, 0.15, 1, "")

group("Start-up", "startup_gate is high while core_gate is low. MP14 is off once VC1 is up, so the branch draws only leakage.")
mos("MP13", "pfet_01v8", "startup_mid", "ENB", "VDD", "VDD", 0.42, 2, 1, "")
mos("MP14", "pfet_01v8", "startup_gate", "VC1", "startup_mid", "VDD", 0.42, 2, 1, "")
mos("MN20", "nfet_01v8", "startup_gate", "core_gate", "VSS", "VSS", 0.42, 0.5, 1, "")
mos("MN21", "nfet_01v8", "startup_gate", "ENB", "VSS", "VSS", 0.42, 0.5, 1, "")
mos("MN22", "nfet_01v8", "pbias", "startup_gate", "VSS", "VSS", 1, 0.5, 1, "start-up device")

# pin offsets in each symbol
MOS_PINS = {"nfet": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
            "pfet": dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0))}
RES_PINS = dict(P=(0, -30), M=(0, 30), B=(-20, 0))
MOS_TEMPLATE = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


def fmt(value):
    return f"{value:g}"


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Generated by cells/gen_jarnic_bias.py from its device table: edit the table, not this file} -400 -300 0 0 0.3 0.3 {}"]
    label_index = 0

    def label(x, y, net, flip):
        nonlocal label_index
        label_index += 1
        return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_index} sig_type=std_logic lab={net}}}"

    for index, (name, symbol, _) in enumerate(PINS):
        lines.append(f"C {{devices/{symbol}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")

    column_width, row_height = 420, 180
    x0 = 0
    for group_index, entry in enumerate(GROUPS):
        x = x0 + group_index * column_width * 2
        lines.append(f"T {{{entry['title']}}} {x - 80} -200 0 0 0.5 0.5 {{}}")
        if entry["note"]:
            words, text, row = entry["note"].split(), "", []
            for word in words:
                if len(text) + len(word) > 60:
                    row.append(text.strip())
                    text = ""
                text += word + " "
            row.append(text.strip())
            note = "\n".join(row)
            lines.append(f"T {{{note}}} {x - 80} -160 0 0 0.25 0.25 {{}}")
        for device_index, device in enumerate(entry["devices"]):
            dx = x + (device_index % 2) * column_width
            dy = (device_index // 2) * row_height + 40 + (20 * (note.count(chr(10)) if entry["note"] else 0))
            if device["kind"] == "mos":
                kind = "pfet" if device["model"].startswith("pfet") else "nfet"
                attributes = (f"name={device['name']}\nL={fmt(device['L'])}\nW={fmt(device['W'])}\nnf={device['nf']}\n"
                              f"mult=1\n{MOS_TEMPLATE}\nmodel={device['model']}\nspiceprefix=X")
                lines.append(f"C {{sky130_fd_pr/{device['model']}.sym}} {dx} {dy} 0 0 {{{attributes}\n}}")
                for pin, (px, py) in MOS_PINS[kind].items():
                    net = device["pins"][pin]
                    if pin == "G":
                        ex, ey, flip = px - 40, py, 0
                    elif pin == "B":
                        ex, ey, flip = px + 40, py, 1
                    else:
                        ex, ey, flip = px, py + (-20 if py < 0 else 20), 1
                    lines.append(f"N {dx + px} {dy + py} {dx + ex} {dy + ey} {{lab={net}}}")
                    lines.append(label(dx + ex, dy + ey, net, flip))
            else:
                attributes = (f"name={device['name']}\nL={fmt(device['L'])}\nmodel={device['model']}\n"
                              "spiceprefix=X\nmult=1")
                lines.append(f"C {{sky130_fd_pr/{device['model']}.sym}} {dx} {dy} 0 0 {{{attributes}}}")
                for pin, (px, py) in RES_PINS.items():
                    net = device["pins"][pin]
                    if pin == "B":
                        ex, ey, flip = px - 40, py, 0
                    else:
                        ex, ey, flip = px, py + (-20 if py < 0 else 20), 1
                    lines.append(f"N {dx + px} {dy + py} {dx + ex} {dy + ey} {{lab={net}}}")
                    lines.append(label(dx + ex, dy + ey, net, flip))
            if device["reason"]:
                lines.append(f"T {{{device['reason']}}} {dx + 70} {dy - 60} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol():
    height = 20 * (len(PINS) + 1)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"P 4 5 -100 -20 100 -20 100 {height} -100 {height} -100 -20 {{}}"]
    left = [pin for pin in PINS if pin[2] in ("in", "inout") and pin[0] not in ("ISRV", "IDET")]
    right = [pin for pin in PINS if pin not in left]
    place = {}
    for index, pin in enumerate(left):
        place[pin[0]] = (-120, index * 20 + 10, 0)
    for index, pin in enumerate(right):
        place[pin[0]] = (120, index * 20 + 10, 1)
    for name, _, direction in PINS:
        x, y, right_side = place[name]
        inner = x + 20 if not right_side else x - 20
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if right_side:
            lines.append(f"T {{{name}}} {inner - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{name}}} {inner + 5} {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append("T {@symname} -60 -45 0 0 0.3 0.3 {}")
    lines.append("T {@name} 60 -45 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


OUT.mkdir(parents=True, exist_ok=True)
(OUT / "jarnic_bias.sch").write_text(schematic())
(OUT / "jarnic_bias.sym").write_text(symbol())
