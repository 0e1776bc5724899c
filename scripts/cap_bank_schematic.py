#!/usr/bin/env python3
"""Writes xschem/cap_bank.sch and xschem/cap_bank.sym, every switched pair wired as drawn in
its own block: the two capacitors, the switch between their plates, and the pull-down and
pull-up on each plate."""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# capacitor of each switched pair (w, l in um), as in layout/cap_bank.tcl
FIXED = (2.07, 2.07)
COARSE = (("CB1", "C1", (21.66, 21.66), 80), ("CB0", "C0", (18.08, 18.08), 60))
UNIT = {1: (9.88, 4.6), 2: (7.72, 4.6), 3: (6.26, 4.6)}
LOW = {1: ((2.29, 2.29), (2.94, 2.94), (3.81, 3.81), (5.48, 4.6)),
       2: ((2.05, 2.05), (2.65, 2.65), (3.42, 3.42), (4.34, 4.6)),
       3: ((1.87, 1.87), (2.42, 2.42), (3.11, 3.11), (4.44, 3.7))}
CHANNELS = {1: "3494.4 MHz", 2: "3993.6 MHz", 3: "4492.8 MHz"}
BITS = 7
UNIT_FINGERS = 4
SWITCH_FINGER = 2.0
PULL_DOWN = 2.0
PULL_UP = (0.5, 1.0)

BLOCK_WIDTH = 1000
BLOCK_PITCH = 520


def number(value):
    return f"{value:g}"


class Sheet:
    def __init__(self):
        self.texts, self.wires, self.parts = [], [], []
        self.labels = 0

    def text(self, body, x, y, size=0.3):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, points, net):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, rotation=2):
        self.labels += 1
        self.parts.append(f"C {{devices/lab_pin.sym}} {x} {y} {rotation} 0 "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def name(self, x, y, net):
        self.labels += 1
        self.parts.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def cap(self, name, x, y, size, copies):
        w, l = size
        self.parts.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\n"
                          f"w={number(w)}u\nl={number(l)}u\nm={copies}\nspiceprefix=X\n}}")

    def mos(self, kind, name, x, y, w, l, fingers):
        self.parts.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\nl={number(l)}u\n"
                          f"w={number(w)}u\nng={fingers}\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X\n}}")

    def pair(self, x, y, tag, control, size, copies, fingers):
        """One switched pair with its top-left capacitor at (x, y). Plate P runs along y + 90 and
        plate N along y + 270, each wire broken at every device it reaches."""
        plate_p, plate_n = f"{tag}P", f"{tag}N"
        switch_w = SWITCH_FINGER * fingers * copies

        # capacitors from the tank to the plates
        self.cap(f"C{tag}P", x, y, size, copies)
        self.wire([(x, y - 50), (x, y - 30)], "TP")
        self.label(x, y - 50, "TP")
        self.cap(f"C{tag}N", x + 640, y + 210, size, copies)
        self.wire([(x + 640, y + 160), (x + 640, y + 180)], "TN")
        self.label(x + 640, y + 160, "TN")

        # plates, each named by a tag on its wire
        self.wire([(x, y + 30), (x, y + 90), (x + 90, y + 90), (x + 180, y + 90), (x + 320, y + 90),
                   (x + 460, y + 90)], plate_p)
        self.wire([(x + 180, y + 270), (x + 320, y + 270), (x + 460, y + 270), (x + 550, y + 270),
                   (x + 640, y + 270), (x + 640, y + 240)], plate_n)
        self.name(x + 90, y + 90, plate_p)
        self.name(x + 550, y + 270, plate_n)

        # switch between the plates
        self.mos("nmos", f"MS{tag}", x + 160, y + 150, switch_w, 0.13, fingers * copies)
        self.wire([(x + 180, y + 90), (x + 180, y + 120)], plate_p)
        self.wire([(x + 180, y + 180), (x + 180, y + 270)], plate_n)

        # pull-downs below each plate, pull-ups above
        for plate, row, name in ((plate_p, 0, "P"), (plate_n, 180, "N")):
            rail = y + 90 + row
            self.mos("nmos", f"MD{tag}{name}", x + 300, rail + 60, PULL_DOWN * copies, 0.13, copies)
            self.wire([(x + 320, rail), (x + 320, rail + 30)], plate)
            self.wire([(x + 320, rail + 90), (x + 320, rail + 110)], "VSS")
            self.label(x + 320, rail + 110, "VSS")
            self.wire([(x + 320, rail + 60), (x + 360, rail + 60)], "VSS")
            self.label(x + 360, rail + 60, "VSS")
            self.mos("pmos", f"MU{tag}{name}", x + 440, rail - 60, PULL_UP[0] * copies, PULL_UP[1], copies)
            self.wire([(x + 460, rail - 30), (x + 460, rail)], plate)
            self.wire([(x + 460, rail - 90), (x + 460, rail - 110)], "VDD")
            self.label(x + 460, rail - 110, "VDD")
            self.wire([(x + 460, rail - 60), (x + 500, rail - 60)], "VDD")
            self.label(x + 500, rail - 60, "VDD")

        # gates from the control pin
        for gx, gy in ((x + 140, y + 150), (x + 280, y + 150), (x + 280, y + 330),
                       (x + 420, y + 30), (x + 420, y + 210)):
            self.wire([(gx - 20, gy), (gx, gy)], control)
            self.label(gx - 20, gy, control, 0)
        self.wire([(x + 180, y + 150), (x + 220, y + 150)], "VSS")
        self.label(x + 220, y + 150, "VSS")

    def write(self, path):
        lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        with open(path, "w") as handle:
            handle.write("\n".join(lines + self.texts + self.wires + self.parts) + "\n")


def ports():
    fine = [f"FE{bit}" for bit in reversed(range(BITS * len(CHANNELS)))]
    return ["TP", "TN", "CB1", "CB0", *fine, "VDD", "VSS"]


def draw_schematic(path):
    sheet = Sheet()
    sheet.text("generated by scripts/cap_bank_schematic.py", -600, -300)

    # pins
    for index, name in enumerate(ports()):
        kind = "ipin" if name.startswith(("CB", "FE")) else "iopin"
        sheet.parts.append(f"C {{devices/{kind}.sym}} -600 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")

    # fixed and coarse
    sheet.text("fixed", -90, -100, 0.5)
    sheet.text("the open plates of the 7-bit banks add about 104 fF,\nso the fixed capacitor shrinks to "
               "leave each channel's\n3-bit code n with FINE[3:0] = 1000 within 4 MHz of\nthe small-signal "
               "resonance that code n had", -90, -60)
    sheet.cap("CF", 0, 150, FIXED, 1)
    sheet.wire([(0, 100), (0, 120)], "TP")
    sheet.label(0, 100, "TP")
    sheet.wire([(0, 180), (0, 200)], "TN")
    sheet.label(0, 200, "TN", 0)
    sheet.text("coarse", -90, 380, 0.5)
    sheet.text("each switched pair is two cap_cmim in series\nthrough an nmos, pulled to vss when on and to\n"
               "vdd when off\ncoarse switches sized for a switch q near 40", -90, 420)
    for row, (control, tag, size, fingers) in enumerate(COARSE):
        sheet.pair(0, 700 + row * BLOCK_PITCH, tag, control, size, 1, fingers)

    # fine banks, bits 6, 5 and 4 as 4, 2 and 1 copies of the unit cell
    for channel, band in CHANNELS.items():
        x = channel * BLOCK_WIDTH
        sheet.text(f"fine bank {channel}, {band}", x - 90, -100, 0.5)
        sheet.text("bits 6, 5 and 4 are 4, 2 and 1 copies of one unit\ncell, each copy with its own pull "
                   "devices and\nwiring, so that the plate parasitics scale with\nthe bit\n"
                   "each plate carries 9 to 13 fF of switch, pull\ndevices and wiring, so a pair weighs "
                   "about\nC^2 / (C + P); bits 3 to 0 sized on the extracted\ncore to 1/2 to 1/16 of the "
                   "unit's weight", x - 90, -60)
        for bit in range(BITS):
            tag = f"F{BITS * (channel - 1) + bit}"
            control = f"FE{BITS * (channel - 1) + bit}"
            if bit >= 4:
                size, copies = UNIT[channel], 2 ** (bit - 4)
                note = f"bit {bit}, {copies} unit {'copy' if copies == 1 else 'copies'}"
            else:
                size, copies = LOW[channel][bit], 1
                note = f"bit {bit}, 1/{2 ** (4 - bit)} of the unit"
            y = 400 + (BITS - 1 - bit) * BLOCK_PITCH
            sheet.text(note, x + 560, y - 40)
            sheet.pair(x, y, tag, control, size, copies, UNIT_FINGERS)
    sheet.text("switches q near 20, pull-ups weak so that an open\nplate rests at vdd", BLOCK_WIDTH - 90,
               400 + BITS * BLOCK_PITCH)
    sheet.write(path)


def draw_symbol(path):
    names = ports()
    inputs = [name for name in names if name.startswith(("CB", "FE"))]
    top = -20 * (len(inputs) + 1)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -80 {top} 80 {top} {{}}", f"L 4 -80 {-top} 80 {-top} {{}}",
             f"L 4 -80 {top} -80 {-top} {{}}", f"L 4 80 {top} 80 {-top} {{}}",
             "L 4 80 -20 100 -20 {}", "L 4 80 20 100 20 {}",
             f"L 4 0 {top - 20} 0 {top} {{}}", f"L 4 0 {-top} 0 {-top + 20} {{}}"]
    boxes = {"TP": (100, -20, "inout"), "TN": (100, 20, "inout"), "VDD": (0, top - 20, "inout"),
             "VSS": (0, -top + 20, "inout")}
    for index, name in enumerate(inputs):
        boxes[name] = (-100, top + 20 * (index + 1), "in")
    texts = []
    for name in names:
        x, y, direction = boxes[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if direction == "in":
            lines.append(f"L 4 -100 {y} -80 {y} {{}}")
            texts.append(f"T {{{name}}} -75 {y - 7} 0 0 0.2 0.2 {{}}")
    texts += ["T {TP} 75 -27 0 1 0.2 0.2 {}", "T {TN} 75 13 0 1 0.2 0.2 {}",
              f"T {{VDD}} 0 {top + 5} 0 0 0.2 0.2 {{hcenter=true}}",
              f"T {{VSS}} 0 {-top - 19} 0 0 0.2 0.2 {{hcenter=true}}",
              f"T {{@symname}} 80 {top - 20} 0 1 0.2 0.2 {{}}", f"T {{@name}} -80 {top - 20} 0 0 0.2 0.2 {{}}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines + texts) + "\n")


def main():
    draw_schematic(os.path.join(ROOT, "xschem", "cap_bank.sch"))
    draw_symbol(os.path.join(ROOT, "xschem", "cap_bank.sym"))


if __name__ == "__main__":
    main()
