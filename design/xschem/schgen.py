#!/usr/bin/env python3
"""Types out an xschem schematic from a cell description (design/xschem/CELL.cell).

A description is a short SPICE-like list, written by hand, with the reason for each size on its line:

    * first comment lines: the cell's title note
    .ports vip:in vin:in s1:io ... vdd:io vss:io
    .group one note for the devices that follow (a new column of the drawing)
    M1 d g s b pfet_01v8_lvt W=4 L=0.5 nf=2    ; reason for the size (netlisted as XM1)
    C5[31:0] s bot5 cap_mim_m3_1 W=1 L=1      ; an instance array: one instance a unit, never m=
    CW1 s1 vss 5f                             ; estimated wire load (a plain capacitor, marked as one)

Kit devices take the kit's xschem symbols, with junction areas computed from W and nf as the kit's symbols do.
Every pin is joined to its net by a label, so the drawing is a placed netlist: one column a group, with the
group's note above it and each device's reason beside it. The .sch files are this script's output; edit the
descriptions and run `make schematics` (the schematics are committed beside their descriptions).
"""

import sys
from pathlib import Path

PDK_SYMBOLS = Path("/opt/pdk/sky130A/libs.tech/xschem")
MOS = {"nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"}
MOS_PINS = ("D", "G", "S", "B")
MOS_GEOMETRY = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""
# pin positions of the symbols used, relative to the instance origin (read from the kit's .sym files)
PINS = {
    "mos": {"D": None, "G": (-20, 0), "S": None, "B": (20, 0)},
    "nfet": {"D": (20, -30), "S": (20, 30)},
    "pfet": {"D": (20, 30), "S": (20, -30)},
    "cap_mim_m3_1": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
PORT_SYMBOL = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "io": "devices/iopin.sym"}
DX, DY = 520, 150


def text(s):
    """xschem text: braces and backslashes are escaped."""
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def note(self, words, x, y, size=0.25):
        self.lines.append(f"T {{{text(words)}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, right):
        self.labels += 1
        end = x + 40 if right else x - 40
        self.lines.append(f"N {x} {y} {end} {y} {{lab={net}}}")
        self.lines.append(f"C {{devices/lab_pin.sym}} {end} {y} 0 {1 if right else 0} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def device(self, name, model, nets, params, x, y):
        if model in MOS:
            pins = dict(PINS["mos"], **PINS[model[:4]])
            props = (f"name={name}\nL={params['L']}\nW={params['W']}\nnf={params.get('nf', 1)}\nmult=1\n"
                     f"{MOS_GEOMETRY}\nmodel={model}\nspiceprefix=X")
            symbol, order = f"sky130_fd_pr/{model}.sym", MOS_PINS
        elif model == "cap_mim_m3_1":
            pins, order = PINS[model], ("c0", "c1")
            props = f"name={name} model=cap_mim_m3_1 W={params['W']} L={params['L']} MF=1 spiceprefix=X"
            symbol = "sky130_fd_pr/cap_mim_m3_1.sym"
        elif model == "wire":
            pins, order = PINS["capa"], ("p", "m")
            props = f"name={name} m=1 value={params['value']} footprint=1206 device=\"estimated wire load\""
            symbol = "devices/capa.sym"
        else:
            raise SystemExit(f"{name}: no symbol for model {model}")
        if len(nets) != len(order):
            raise SystemExit(f"{name}: {len(nets)} nets for {len(order)} pins")
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{props}}}")
        for pin, net in zip(order, nets):
            px, py = pins[pin]
            self.label(net, x + px, y + py, px >= 0)


def parse(path):
    title, ports, groups = [], [], []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line, _, reason = raw.partition(";")
        line, reason = line.strip(), reason.strip()
        if not line:
            continue
        if line.startswith("*"):
            if not groups:
                title.append(line.lstrip("* ").rstrip())
            continue
        words = line.split()
        if words[0] == ".ports":
            ports = [tuple(word.rsplit(":", 1)) for word in words[1:]]
        elif words[0] == ".group":
            groups.append((line[len(".group"):].strip(), []))
        elif words[0][0] in "MC" and not groups:
            raise SystemExit(f"{path}:{number}: a device before the first .group")
        elif words[0][0] == "C" and len(words) == 4 and "=" not in line:
            name, a, b, value = words
            groups[-1][1].append((name, "wire", [a, b], {"value": value}, reason or "estimated wire load"))
        elif words[0][0] in "MC":
            name, *rest = words
            params = dict(word.split("=", 1) for word in rest if "=" in word)
            nets = [word for word in rest if "=" not in word]
            model = nets.pop()
            groups[-1][1].append((name, model, nets, params, reason))
        else:
            raise SystemExit(f"{path}:{number}: can't read '{raw}'")
    return title, ports, groups


def draw(path):
    title, ports, groups = parse(path)
    sheet = Sheet()
    sheet.note("\n".join(title), -400, -260 - 18 * len(title), 0.3)
    sheet.note(f"Typed out by design/xschem/schgen.py from {Path(path).name}: edit that description, not this sheet.",
               -400, -300 - 18 * len(title), 0.3)
    for i, (net, kind) in enumerate(ports):
        sheet.lines.append(f"C {{{PORT_SYMBOL[kind]}}} -400 {-200 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}")
    for column, (words, devices) in enumerate(groups):
        x = 200 + DX * column
        sheet.note(words, x - 60, -220)
        for row, (name, model, nets, params, reason) in enumerate(devices):
            y = DY * row
            sheet.device(name, model, nets, params, x, y)
            if reason:
                sheet.note(reason, x + 70, y - 50, 0.2)
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    for source in sys.argv[1:]:
        target = Path(source).with_suffix(".sch")
        target.write_text(draw(source))
        print(f"schgen: {source} -> {target}")
