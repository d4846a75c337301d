#!/usr/bin/env python3
"""cp_ctrl's layout from the stock flow, with each pin shape of the top cell also drawn on its
metal, so that an extraction that reads drawn metal alone finds the ports under their labels.

    $PYTHON_EXE scripts/ctrlpins.py FLOW_FINAL.gds OUT.gds

The flow writes a port as a shape on the metal's pin purpose (datatype 16) with its label on the
label purpose; the wire that reaches the port ends at that shape. Nothing else changes.
"""
import sys

import klayout.db as db

# sky130 metals: li1 and met1 to met5, drawing datatype 20 and pin datatype 16
METALS = (67, 68, 69, 70, 71, 72)
DRAWING, PIN = 20, 16


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: ctrlpins.py FLOW_FINAL.gds OUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "cp_ctrl":
        sys.exit(f"ctrlpins: {sys.argv[1]} has top cells {[cell.name for cell in tops]}, not cp_ctrl")
    top = tops[0]
    drawn = 0
    for metal in METALS:
        pin = layout.find_layer(metal, PIN)
        if pin is None:
            continue
        shapes = top.shapes(pin)
        top.shapes(layout.layer(metal, DRAWING)).insert(shapes)
        drawn += shapes.size()
    if drawn == 0:
        sys.exit(f"ctrlpins: {sys.argv[1]} has no pin shapes in its top cell")
    layout.write(sys.argv[2])
    print(f"ctrlpins: {drawn} pin shapes drawn on their metal into {sys.argv[2]}")


if __name__ == "__main__":
    main()
