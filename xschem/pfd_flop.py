#!/usr/bin/env python3
"""Writes xschem/pfd_ff.sch and pfd_ff.sym, the pfd's two flip-flops."""

from detector_cells import HERE, Sheet, symbol

PORTS = [("clk", "in"), ("rst_n", "in"), ("vdd", "inout"), ("vss", "inout"), ("q", "out"), ("qb", "out")]

# The kit's sg13g2_dfrbp_1 with D tied high: name, kind, kit width in um, drain, gate, source
KIT_DEVICES = [
    ("MN2", "n", 0.74, "clkneg", "clk", "vss"),
    ("MP2", "p", 1.12, "clkneg", "clk", "vdd"),
    ("MN3", "n", 0.74, "clkpos", "clkneg", "vss"),
    ("MP3", "p", 1.12, "clkpos", "clkneg", "vdd"),
    ("MN0", "n", 0.42, "db", "vdd", "net10"),
    ("MN1", "n", 0.42, "net10", "rst_n", "vss"),
    ("MP0", "p", 0.42, "db", "rst_n", "vdd"),
    ("MP1", "p", 0.42, "db", "vdd", "vdd"),
    ("MN4", "n", 0.42, "db", "clkneg", "net6"),
    ("MP4", "p", 0.42, "db", "clkpos", "net6"),
    ("MN5", "n", 0.42, "net6", "clkpos", "net9"),
    ("MN6", "n", 0.42, "net9", "net4", "net8"),
    ("MN7", "n", 0.42, "net8", "rst_n", "vss"),
    ("MP5", "p", 0.42, "net7", "net4", "vdd"),
    ("MP6", "p", 0.42, "net6", "clkneg", "net7"),
    ("MP7", "p", 0.42, "net6", "rst_n", "vdd"),
    ("MN8", "n", 0.74, "net4", "net6", "vss"),
    ("MP8", "p", 1.00, "net4", "net6", "vdd"),
    ("MN9", "n", 0.74, "net4", "clkpos", "net5"),
    ("MP9", "p", 1.00, "net4", "clkneg", "net5"),
    ("MN10", "n", 0.42, "net5", "clkneg", "net12"),
    ("MN11", "n", 0.42, "net12", "net2", "vss"),
    ("MP11", "p", 0.42, "net5", "clkpos", "net3"),
    ("MP10", "p", 0.42, "net3", "net2", "vdd"),
    ("MN12", "n", 0.42, "net2", "net5", "net11"),
    ("MN13", "n", 0.42, "net11", "rst_n", "vss"),
    ("MP12", "p", 0.42, "net2", "net5", "vdd"),
    ("MP13", "p", 0.42, "net2", "rst_n", "vdd"),
    ("MN14", "n", 0.74, "qb", "net5", "vss"),
    ("MP14", "p", 1.12, "qb", "net5", "vdd"),
    ("MN15", "n", 0.74, "net1", "net5", "vss"),
    ("MP15", "p", 1.12, "net1", "net5", "vdd"),
    ("MN16", "n", 0.74, "q", "net1", "vss"),
    ("MP16", "p", 1.12, "q", "net1", "vdd"),
]

NOTES = {
    "MN2": "clock inverters",
    "MN0": "master, D tied high",
    "MN8": "master keeper",
    "MN9": "slave pass gate",
    "MN10": "slave keeper with reset",
    "MN14": "output stages",
}

# Four times the kit widths at the kit length halves the threshold mismatch of every
# device, which sets the static offset through the clock-to-q and reset-to-q delays.
SCALE = 4


def pfd_ff():
    sheet = Sheet("PFD flip-flop, kit dfrbp_1 at four times the width")
    sheet.ports(PORTS)
    sheet.lines = [line.replace("detector_cells.py", "pfd_flop.py") for line in sheet.lines]
    sheet.text("A delay mismatch between the two flip-flops is a static phase offset of the loop. With the "
               "kit cell's 0.42 um devices it set most of the offset's spread over mismatch samples.", -400, -220)
    for name, kind, width, drain, gate, source in KIT_DEVICES:
        sheet.mos(name, kind, round(width * SCALE, 2), 0.13, 1, drain, gate, source, NOTES.get(name, ""))
    sheet.write(HERE / "pfd_ff.sch")
    symbol(HERE / "pfd_ff.sym", PORTS)


if __name__ == "__main__":
    pfd_ff()
