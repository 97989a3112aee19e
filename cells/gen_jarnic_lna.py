#!/usr/bin/env python3
"""Types out cells/jarnic_lna.sch, the core LNA drawn in signal flow with wires."""
import sys
from contextlib import contextmanager
from pathlib import Path

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)

MOS_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

# pin offsets of the kit symbols at rotation 0
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}

# lab_pin and iopin orientation (rotation, flip) by the side the text goes to
LABEL_SIDE = {"left": (0, 0), "right": (0, 1), "up": (1, 0), "down": (3, 0)}
PIN_SIDE = {"right": (0, 0), "left": (0, 1), "down": (1, 0), "up": (3, 0)}
MIRRORED = {"left": "right", "right": "left", "up": "up", "down": "down"}


class Sheet:
    def __init__(self):
        self.texts, self.pins, self.devices, self.labels, self.wires = [], [], [], [], []
        self.origin, self.mirror = (0, 0), False
        self.label_count = 0

    @contextmanager
    def block(self, x, y, mirror=False):
        """Draw in local coordinates, optionally mirrored left to right."""
        saved = self.origin, self.mirror
        self.origin, self.mirror = (x, y), mirror
        yield
        self.origin, self.mirror = saved

    def at(self, point):
        ox, oy = self.origin
        return (ox - point[0] if self.mirror else ox + point[0]), oy + point[1]

    def side(self, side):
        return MIRRORED[side] if self.mirror else side

    def text(self, body, x, y, size=0.2):
        """Text runs to the right on the sheet, so a mirrored block gives its left end."""
        gx, gy = self.at((x, y))
        self.texts.append(f"T {{{body}}} {gx} {gy} 0 0 {size} {size} {{}}")

    def place(self, symbol, kind, x, y, rot, flip, attributes):
        gx, gy = self.at((x, y))
        grot, gflip = ((4 - rot) % 4, 1 - flip) if self.mirror else (rot, flip)
        self.devices.append(f"C {{{symbol}}} {gx} {gy} {grot} {gflip} {{{attributes}}}")
        pins = {}
        for pin, (px, py) in PINS[kind].items():
            if flip:
                px = -px
            px, py = [(px, py), (-py, px), (-px, -py), (py, -px)][rot]
            pins[pin] = (x + px, y + py)
        return pins

    def mos(self, name, model, x, y, flip=0, L=0.15, W=1, nf=1, mult=1):
        kind = "pmos" if model.startswith("pfet") else "nmos"
        attributes = (f"name={name} L={L} W={W} nf={nf} mult={mult} {MOS_AREAS} "
                      f"model={model} spiceprefix=X")
        return self.place(f"sky130_fd_pr/{model}.sym", kind, x, y, 0, flip, attributes)

    def res(self, name, model, x, y, L, rot=0, flip=0):
        attributes = f"name={name} L={L} model={model} spiceprefix=X mult=1"
        return self.place(f"sky130_fd_pr/{model}.sym", "res", x, y, rot, flip, attributes)

    def cap(self, name, x, y, W, L, MF, rot=0):
        attributes = f"name={name} model=cap_mim_m3_1 W={W} L={L} MF={MF} spiceprefix=X"
        return self.place("sky130_fd_pr/cap_mim_m3_1.sym", "cap", x, y, rot, 0, attributes)

    def label(self, net, point, side):
        self.label_count += 1
        gx, gy = self.at(point)
        rot, flip = LABEL_SIDE[self.side(side)]
        self.labels.append(f"C {{devices/lab_pin.sym}} {gx} {gy} {rot} {flip} "
                           f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def name(self, net, point, vertical=False):
        """A lab_wire naming the wire it sits on."""
        self.label_count += 1
        gx, gy = self.at(point)
        rot, flip = 0, int(self.mirror != vertical)
        self.labels.append(f"C {{devices/lab_wire.sym}} {gx} {gy} {rot} {flip} "
                           f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def pin(self, number, net, point, side):
        gx, gy = self.at(point)
        rot, flip = PIN_SIDE[self.side(side)]
        self.pins.append((number, f"C {{devices/iopin.sym}} {gx} {gy} {rot} {flip} "
                                  f"{{name=p{number} lab={net}}}"))

    def wire(self, net, *points):
        path = [self.at(point) for point in points]
        for (x1, y1), (x2, y2) in zip(path, path[1:]):
            self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        return points[-1]

    def stub(self, net, point, side, length=30):
        """Short wire off a pin, ending in a label."""
        dx, dy = {"left": (-1, 0), "right": (1, 0), "up": (0, -1), "down": (0, 1)}[side]
        end = (point[0] + dx * length, point[1] + dy * length)
        self.wire(net, point, end)
        self.label(net, end, side)
        return end

    def write(self, path):
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        pins = [line for _, line in sorted(self.pins)]
        body = head + self.texts + pins + self.devices + self.labels + self.wires
        path.write_text("\n".join(body) + "\n")


def over(point, y):
    return (point[0], y)


s = Sheet()
s.text("Generated by cells/gen_jarnic_lna.py: edit the script, not this file", -1000, -1420, 0.3)
s.text("Jarnic noise-cancelling LNA: matching stage, auxiliary path, bleed and RFOUT servo", -1000, -1370, 0.4)

# matching stage
VDD_RAIL = -1150
s.text("matching stage", -300, -1110, 0.3)
ml = s.mos("ML", "pfet_01v8", 0, -1000, L=0.35, W=168, nf=84)
m1c = s.mos("M1C", "nfet_01v8", 0, -700, W=96, nf=24)
m1 = s.mos("M1", "nfet_01v8", 0, -450, W=96, nf=24)
s.text("servo-driven load: short, so that the least width carries M1 at ss_hot_rlow with little capacitance at X",
       60, -1080)
s.text("cascode lifts R_X for the gain spread", 60, -750)
s.text("gm1 = 1/Rs + (Rf - Rs)/(Rs R_X), 24 mS at 2.4 mA", 60, -400)
s.wire("VDD", ml["S"], over(ml["S"], VDD_RAIL))
s.label("VDD", ml["B"], "right")
s.wire("X", ml["D"], (20, -900), (20, -860), m1c["D"])
s.label("VC1", m1c["G"], "left")
s.label("VSS", m1c["B"], "right")
s.wire("D1", m1c["S"], (20, -575), m1["D"])
s.label("VSS", m1["B"], "right")
s.stub("VSS", m1["S"], "down")

rf = s.res("RF", "res_high_po_2p85", -240, -800, 2.2)
cf = s.cap("CF", -240, -650, 30, 30, 4)
s.wire("X", (20, -860), (-240, -860), rf["P"])
s.label("VSS", rf["B"], "left")
s.wire("XF", rf["M"], cf["c0"])
s.name("XF", (-240, -725), vertical=True)
s.wire("RFIN", cf["c1"], (-240, -450))
s.text("Rf near 390 ohm, res_high_po as in the bias", -560, -820)
s.text("7.2 pF, 60 ohm at 0.3 GHz", -560, -660)

# input and the coupling cap of the auxiliary path
cc2 = s.cap("CC2", -120, -330, 30, 30, 6)
s.wire("RFIN", (-1000, -450), (-240, -450), (-120, -450), m1["G"])
s.wire("RFIN", (-120, -450), cc2["c0"])
s.wire("G2", cc2["c1"], (-120, -260), (100, -260), (540, -260), (540, -450))
s.text("10.8 pF against about 1 pF at the M2 gate, so M2 sees 90 % of RFIN", -100, -320)

# auxiliary path
s.text("auxiliary path", 460, -1110, 0.3)
m2c = s.mos("M2C", "nfet_01v8_lvt", 600, -700, W=840, nf=210)
m2 = s.mos("M2", "nfet_01v8_lvt", 600, -450, W=840, nf=210)
s.text("cascode keeps the Miller capacitance of M2 small", 660, -750)
s.text("gm2 near 107 mS at 6.6 mA: gamma is 1.7 here, so the auxiliary term needs it", 660, -400)
s.wire("G2", (540, -450), m2["G"])
s.label("VC2", m2c["G"], "left")
s.label("VSS", m2c["B"], "right")
s.wire("D2", m2c["S"], (620, -575), m2["D"])
s.label("VSS", m2["B"], "right")
s.stub("VSS", m2["S"], "down")

# follower, its gate AC-coupled from X and biased from the RFOUT servo
VB3_RISER = 960
SERVO = 100
m3 = s.mos("M3", "nfet_01v8_lvt", 1100, -900, W=36, nf=18)
c3 = s.cap("C3", 500, -900, 30, 30, 2, rot=3)
r3 = s.res("R3", "res_high_po_0p35", VB3_RISER, -850, 16, rot=2, flip=1)
s.wire("X", (20, -900), (200, -900), (300, -900), c3["c0"])
s.wire("G3", c3["c1"], (700, -900), (VB3_RISER, -900), m3["G"])
s.wire("G3", (VB3_RISER, -900), r3["M"])
s.label("VSS", r3["B"], "left")
s.wire("VDD", m3["D"], over(m3["D"], VDD_RAIL))
s.label("VSS", m3["B"], "right")
s.text("3.6 pF against 10 fF at the M3 gate; top plate on X, so the bottom plate loads G3", 400, -990)
s.text("50 kohm: the G3 pole sits near 0.9 MHz, outside the RFOUT servo crossing", 640, -1040)
s.text("gm3 near gm2/(1 + Rf/Rs); lvt like M2, so the two interleave and track", 1140, -770)
s.text("gate AC-coupled from X, so VGS3 no longer sits in the M1 stack", 1140, -750)
s.text("wide for a low VGS3, which keeps VB3 in the servo's range at ss_hot_rlow", 1140, -730)

mcb3 = s.mos("MCB3", "nfet_01v8", VB3_RISER + 40, -300, L=10, W=60)
s.wire("VB3", r3["P"], (VB3_RISER, -300), (VB3_RISER, SERVO + 40))
s.wire("VB3", (VB3_RISER, -300), mcb3["G"])
s.name("VB3", (VB3_RISER, -150), vertical=True)
for pin in ("D", "B", "S"):
    s.label("VSS", mcb3[pin], "right")
s.text("dominant pole of the RFOUT servo, about 5 pF", VB3_RISER + 40, -350)

# bleed
s.text("bleed", 1300, -1110, 0.3)
mb = s.mos("MB", "pfet_01v8_lvt", 1400, -850, L=1, W=880, nf=440)
rdeg1 = s.res("RDEG1", "res_high_po_5p73", 1340, -1010, 1)
rdeg2 = s.res("RDEG2", "res_high_po_5p73", 1500, -1010, 1)
for rdeg in (rdeg1, rdeg2):
    s.wire("VDD", rdeg["P"], over(rdeg["P"], VDD_RAIL))
    s.label("VSS", rdeg["B"], "left")
s.wire("SB", rdeg1["M"], (1340, -940), (1420, -940), (1500, -940), rdeg2["M"])
s.wire("SB", (1420, -940), mb["S"])
s.name("SB", (1460, -940))
s.label("VBP", mb["G"], "left")
s.label("VDD", mb["B"], "right")
s.text("about 81 % of I2, so M3 carries 1.25 mA at tt; degeneration halves its noise current", 1560, -870)

# output and rail
RFOUT_DROP = 1840
s.wire("RFOUT", m2c["D"], (620, -800), (1120, -800), (1420, -800), (RFOUT_DROP, -800), (RFOUT_DROP + 100, -800))
s.wire("RFOUT", m3["S"], (1120, -800))
s.wire("RFOUT", mb["D"], (1420, -800))
s.wire("RFOUT", (RFOUT_DROP, -800), (RFOUT_DROP, SERVO + 170))
s.wire("X", (300, -900), (300, SERVO + 220))
s.wire("VDD", (-1000, VDD_RAIL), (20, VDD_RAIL), (1120, VDD_RAIL), (1340, VDD_RAIL), (1500, VDD_RAIL))

# AC grounds of the bias lines
s.text("AC grounds of the cascode gates and the bleed gate", -900, -1110)
for name, model, gate, rail, y in [("MDC1", "nfet_01v8", "VC1", "VSS", -1050),
                                   ("MDC2", "nfet_01v8", "VC2", "VSS", -930),
                                   ("MDBP", "pfet_01v8", "VBP", "VDD", -810)]:
    decap = s.mos(name, model, -700, y, L=10, W=20)
    s.wire(gate, (-1000, y), decap["G"])
    for pin in ("D", "B", "S"):
        s.label(rail, decap[pin], "right")

s.pin(1, "VDD", (-1000, VDD_RAIL), "left")
s.pin(2, "VSS", (-1000, -530), "left")
s.pin(3, "RFIN", (-1000, -450), "left")
s.pin(4, "RFOUT", (RFOUT_DROP + 100, -800), "right")
s.pin(5, "G2", s.wire("G2", (100, -260), (100, -200)), "down")
s.pin(6, "VC1", (-1000, -1050), "left")
s.pin(7, "VC2", (-1000, -930), "left")
s.pin(8, "VBP", (-1000, -810), "left")
s.pin(9, "VREF", (-1000, -690), "left")
s.pin(10, "ISRV", (-1000, -650), "left")
s.pin(11, "EN", (-1000, -610), "left")
s.pin(13, "LG", s.wire("LG", ml["G"], (-100, -1000)), "left")
s.pin(14, "X", s.wire("X", (200, -900), (200, -960)), "up")
s.pin(15, "G3", s.wire("G3", (700, -900), (700, -960)), "up")
s.pin(16, "D1", s.wire("D1", (20, -575), (120, -575)), "right")
s.pin(17, "D2", s.wire("D2", (620, -575), (720, -575)), "right")

def sense_divider(upper, lower, cap, net, x, y, upper_l, lower_l):
    """A servo's sense divider to VSS with its filter capacitor beside the lower leg."""
    top = s.res(upper, "res_high_po_0p35", x, y, upper_l)
    bottom = s.res(lower, "res_high_po_0p35", x, 500, lower_l)
    filt = s.cap(cap, x + 120, 500, 14, 14, 1)
    s.label("VSS", top["B"], "left")
    s.label("VSS", bottom["B"], "left")
    s.wire(net, top["M"], (x, 400), bottom["P"])
    s.stub("VSS", bottom["M"], "down")
    s.wire(net, (x, 400), (x + 120, 400), filt["c0"])
    s.stub("VSS", filt["c1"], "down")
    return top, bottom, filt


# X servo, drawn with its input on the right, as its loop runs back to the load gate
with s.block(600, SERVO, mirror=True):
    rlp, rlp2, clp = sense_divider("RLP", "RLP2", "CLP", "SLP", 300, 250, 60, 60)

    msd = s.mos("MSD", "pfet_01v8", 600, 160, L=2, W=2)
    msta = s.mos("MSTA", "pfet_01v8", 800, 160, L=2, W=2, mult=2)
    mstb = s.mos("MSTB", "pfet_01v8", 1200, 160, L=2, W=2, mult=2)
    s.wire("ISRV", msd["D"], (620, 220), (560, 220), (560, 160), msd["G"])
    s.label("ISRV", (560, 220), "left")
    for tail in (msd, msta, mstb):
        s.label("VDD", tail["B"], "right")
    s.label("ISRV", msta["G"], "left")
    s.label("ISRV", mstb["G"], "left")
    rdg = s.res("RDG", "res_high_po_0p35", 1000, 280, 320, rot=3)
    s.stub("VSS", rdg["B"], "down")

    mpa = s.mos("MPA", "pfet_01v8", 800, 400, L=1, W=2)
    mpb = s.mos("MPB", "pfet_01v8", 1200, 400, flip=1, L=1, W=2)
    s.wire("SLP", (420, 400), mpa["G"])
    s.name("SLP", (600, 400))
    s.wire("TA", msta["D"], (820, 280), mpa["S"])
    s.wire("TA", (820, 280), rdg["P"])
    s.name("TA", (900, 280))
    s.wire("TB", mstb["D"], (1220, 280), (1180, 280), mpb["S"])
    s.wire("TB", rdg["M"], (1180, 280))
    s.name("TB", (1110, 280))
    s.label("VDD", mpa["B"], "right")
    s.label("VDD", mpb["B"], "left")

    mna = s.mos("MNA", "nfet_01v8", 800, 600, L=2, W=1)
    mnb = s.mos("MNB", "nfet_01v8", 1160, 600, L=2, W=1)
    s.wire("NA", mpa["D"], (820, 500), mna["D"])
    s.wire("NA", (820, 500), (760, 500), (760, 600), mna["G"])
    s.wire("NA", (820, 500), (1100, 500), (1100, 600), mnb["G"])
    s.name("NA", (960, 500))
    s.wire("SOUT", mpb["D"], (1180, 500), mnb["D"])
    for load in (mna, mnb):
        s.label("VSS", load["B"], "right")
        s.stub("VSS", load["S"], "down")

    # divider for XREF
    divider = []
    for index, y in enumerate((130, 235, 340, 460)):
        divider.append(s.res(f"RX{index + 1}", "res_high_po_0p35", 1550, y, 30))
        s.label("VSS", divider[-1]["B"], "left")
    mxsw = s.mos("MXSW", "nfet_01v8", 1530, 580, L=0.5, W=2)
    s.wire("XR1", divider[0]["M"], divider[1]["P"])
    s.wire("XR2", divider[1]["M"], divider[2]["P"])
    s.wire("XREF", divider[2]["M"], (1550, 400), divider[3]["P"])
    s.wire("XREF", mpb["G"], (1550, 400))
    s.name("XREF", (1400, 400))
    s.wire("XRB", divider[3]["M"], mxsw["D"])
    s.name("XR1", (1550, 182), vertical=True)
    s.name("XR2", (1550, 288), vertical=True)
    s.name("XRB", (1550, 520), vertical=True)
    s.label("EN", mxsw["G"], "left")
    s.label("VSS", mxsw["B"], "right")
    s.stub("VSS", mxsw["S"], "down")
    s.wire("VDD", msd["S"], (620, 80), (820, 80), (1220, 80), (1550, 80), divider[0]["P"])
    s.wire("VDD", msta["S"], (820, 80))
    s.wire("VDD", mstb["S"], (1220, 80))
    s.label("VDD", (1550, 80), "right")

    # compensation and power-down pull-up on SOUT
    ccomp = s.cap("CCOMP", 1450, 740, 30, 30, 6)
    mpd = s.mos("MPD", "pfet_01v8", 1600, 740, L=0.15, W=1)
    s.stub("VDD", ccomp["c0"], "up")
    s.stub("VDD", mpd["S"], "up")
    s.label("EN", mpd["G"], "left")
    s.label("VDD", mpd["B"], "right")
    s.wire("SOUT", (1180, 500), (1350, 500), (1350, 800), (1450, 800), (1620, 800), (1750, 800))
    s.wire("SOUT", ccomp["c1"], (1450, 800))
    s.wire("SOUT", mpd["D"], (1620, 800))
    s.pin(12, "SOUT", (1750, 800), "right")

# RFOUT servo, also drawn right to left; its output rises to R3
with s.block(VB3_RISER + 2780, SERVO, mirror=True):
    rlq, rlq2, clq = sense_divider("RLQ", "RLQ2", "CLQ", "SLQ", 1900, 200, 10, 30)

    mstc = s.mos("MSTC", "pfet_01v8", 2300, 160, L=2, W=2, mult=2)
    mstd = s.mos("MSTD", "pfet_01v8", 2600, 160, L=2, W=2, mult=2)
    s.wire("VDD", mstc["S"], (2320, 80), (2620, 80), mstd["S"])
    s.label("VDD", (2320, 80), "left")
    rdg2 = s.res("RDG2", "res_high_po_0p35", 2470, 280, 64, rot=1, flip=1)
    s.stub("VSS", rdg2["B"], "down")
    mpc = s.mos("MPC", "pfet_01v8", 2300, 400, L=1, W=2)
    mpe2 = s.mos("MPE2", "pfet_01v8", 2600, 400, L=1, W=2)
    mnc = s.mos("MNC", "nfet_01v8", 2300, 600, L=2, W=1)
    mnd = s.mos("MND", "nfet_01v8", 2600, 600, L=2, W=1)
    for device in (mstc, mstd, mpc, mpe2):
        s.label("VDD", device["B"], "right")
    for device in (mnc, mnd):
        s.label("VSS", device["B"], "right")
        s.stub("VSS", device["S"], "down")
    s.label("ISRV", mstc["G"], "left")
    s.label("ISRV", mstd["G"], "left")
    s.label("VREF", mpe2["G"], "left")
    s.wire("SLQ", (2020, 400), mpc["G"])
    s.name("SLQ", (2150, 400))
    s.wire("TC", mstc["D"], (2320, 280), mpc["S"])
    s.wire("TC", (2320, 280), rdg2["M"])
    s.name("TC", (2390, 280))
    s.wire("TD", mstd["D"], (2620, 280), mpe2["S"])
    s.wire("TD", (2620, 280), rdg2["P"])
    s.name("TD", (2570, 280))
    s.wire("NC", mpc["D"], (2320, 500), mnc["D"])
    s.wire("NC", (2320, 500), (2260, 500), (2260, 600), mnc["G"])
    s.wire("ND", mpe2["D"], (2620, 500), mnd["D"])
    s.wire("ND", (2620, 500), (2560, 500), (2560, 600), mnd["G"])

    # output stage
    mpo = s.mos("MPO", "pfet_01v8", 3000, 400, flip=1, L=2, W=8)
    mno = s.mos("MNO", "nfet_01v8", 2960, 600, L=2, W=1)
    mpe = s.mos("MPE", "pfet_01v8", 3200, 400, L=2, W=8)
    mnc2 = s.mos("MNC2", "nfet_01v8", 3200, 600, L=2, W=1)
    s.stub("VDD", mpo["S"], "up")
    s.stub("VDD", mpe["S"], "up")
    s.label("VDD", mpo["B"], "left")
    s.label("VDD", mpe["B"], "right")
    for device in (mno, mnc2):
        s.label("VSS", device["B"], "right")
        s.stub("VSS", device["S"], "down")
    s.wire("ND", (2620, 500), (2900, 500), (2900, 600), mno["G"])
    s.name("ND", (2760, 500))
    s.wire("NE", mpe["D"], (3220, 500), mnc2["D"])
    s.wire("NE", (3220, 500), (3160, 500), (3160, 400), mpe["G"])
    s.wire("NE", (3160, 400), mpo["G"])
    s.name("NE", (3090, 400))
    s.wire("NC", (2260, 600), (2260, 790), (3140, 790), (3140, 600), mnc2["G"])
    s.name("NC", (2700, 790))
    s.wire("VB3", mpo["D"], (2980, 470), mno["D"])
    s.wire("VB3", (2980, 470), (2780, 470), (2780, 40))

# servo notes, placed on the sheet
s.text("X servo", -400, 20, 0.3)
s.text("X reference: VDD/4, so X sits at VDD/2 between the M1 stack and the load", -1150, 60, 0.3)
s.text("split tails of 2 x 2 uA with Rdg between them: a low pair gm without a DC drop, and slew for a fast power-up",
       -560, 120)
s.text("300 kohm: sets the pair gm near 6 uS, loop crossing near 1.5 MHz", -640, 830)
s.text("X/2 low-passed; 186 kohm twice and 0.4 pF keep 900 MHz off the servo input", -60, 860)
s.text("no divider current in power-down", -905, 720)
s.text("load off in power-down", -1060, 930)
s.text("dominant pole of the servo loop, 10.8 pF", -900, 930)
s.text("RFOUT servo: a symmetric OTA drives the M3 gate bias so that RFOUT sits at 4/3 VREF", 560, 20, 0.3)
s.text("VREF is I R of the constant-gm bias, so it follows the M2 stack saturation voltage", 560, 60)
s.text("200 kohm between the tails: Gm near 8 uS, loop crossing near 0.2 MHz", 1100, 930)
s.text("wide, so VB3 reaches VDD - 0.15 V at ss_hot", 540, 360)
s.text("31 kohm and 0.4 pF", 1880, 330)
s.text("RFOUT 0.49 V at tt: M2C keeps 0.18 V over Vdsat for the two-tone peaks", 1880, 560)

s.write(OUT / "jarnic_lna.sch")
