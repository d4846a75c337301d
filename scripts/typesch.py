#!/usr/bin/env python3
"""Types out an xschem leaf schematic from a device table (cells/tables/CELL.json)."""

import json
import sys

SYMBOLS = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5", "nat": "nfet_05v0_nvt"}

MOS = """C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
W={W}
L={L}
nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}"""


def main(table_path, out_path):
    table = json.load(open(table_path))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{typed out by scripts/typesch.py from {table_path}}} -400 -1160 0 0 0.3 0.3 {{}}")
    for index, (kind, label) in enumerate(table["ports"]):
        lines.append(f"C {{{kind}.sym}} {-250 if kind == 'opin' else -400} {-1000 + 40 * index} 0 0 {{name=p{index + 1} lab={label}}}")

    labels = 0

    def label(x, y, net, right):
        nonlocal labels
        labels += 1
        return f"C {{lab_pin.sym}} {x} {y} 0 {int(right)} {{name=l{labels} lab={net}}}"

    for group in table["groups"]:
        gx, gy = group["x"], group["y"]
        lines.append(f"T {{{group['text']}}} {gx - 60} {gy - 120} 0 0 0.3 0.3 {{}}")
        for index, device in enumerate(group.get("devs", [])):
            name, kind, drain, gate, source, body, width, length, fingers = device[:9]
            x, y = gx + 300 * (index % 4), gy + 160 * (index // 4)
            lines.append(MOS.format(model=SYMBOLS[kind], x=x, y=y, name=name, W=width, L=length, nf=fingers))
            top, bottom = (source, drain) if kind == "p" else (drain, source)
            lines += [label(x + 20, y - 30, top, True), label(x - 20, y, gate, False),
                      label(x + 20, y + 30, bottom, True), label(x + 20, y, body, True)]
            if len(device) > 9:
                lines.append(f"T {{{device[9]}}} {x - 60} {y + 45} 0 0 0.2 0.2 {{}}")
        for index, (name, plus, minus, value, note) in enumerate(group.get("wires", [])):
            x, y = gx + 150 * index, gy
            lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device="{note}"}}')
            lines += [label(x, y - 30, plus, True), label(x, y + 30, minus, True)]
    open(out_path, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
