# qdiv layout

qdiv is the one drawn block of cooqclk: the two dynamic MCML latches of the divide-by-2,
the four phase buffers and their trim loads. `layout/qdiv.tcl` draws it in Magic from the
kit's device generators, and `make layout` turns it into build/qdiv.gds and the
extraction that every bench simulates (build/qdiv_pex.spice). Nothing of the layout is
committed but the script and the plot.

![qdiv layout](plots/qdiv_layout.png)

## Floorplan

The core sits in the middle: master and slave latch side by side, mirror images about
the core's centre line. Each latch has its o half above the tails and its ob half below,
a mirror copy with its wires, so m, mb, s and sb see the same wire and the same
neighbours. The feedback from one latch to the other has to cross the axis once; both
crossings are drawn alike, and dummy stretches of Metal5 keep the four outputs at the
same length. clkp and clkn come up from the bottom edge 3 um apart and reach their
three gates a latch through routes that mirror each other.

The four phase buffers are copies of one cell (`qdiv_buf`): coupling cap, the first
feedback resistor, three inverters, the 16 x 16 um cap, the output resistor, the output
stage, then the trim bank beside the output, each trim cap above its switch. i and ib sit
left of the core, q and qb right of it, as mirror images, with their inputs facing the
core and their outputs (ck_i, ck_ib, ck_q, ck_qb on TopMetal1) at the block's sides. The
upper two are flipped upside down, so the trim buses leave on Metal4 at the top (trq) and
bottom (trib, trqb) edges. i carries the same bank as the others, held at code 32: its
bits 0 to 4 are tied to the top vss rail and bit 5 to a short vdd strap above it.

vss runs along the top and bottom edges and vdd along the middle, each on Metal3, and
Metal4 risers beside the core join them to the core's own rails. Every MOS has its own
guard ring (p-tap or n-tap in NWell), tied to its rail, which also serves the resistors'
substrate.

The block is 240.8 x 61.4 um, 14783 um2 (qdiv.area_um2 from signoff).

## Checks

`signoff run signoff/qdiv.toml` runs the kit's KLayout deck (zero errors), netgen LVS
against build/qdiv.sp, and the capacitance-only extraction, and then the qdiv_duty row on
the extracted block alone. `layout/qdiv.tcl` also runs Magic's own rule check on every
cell and writes no GDS while any error stands. Antenna and density rules are not run,
and wire resistance is not extracted.

Two steps sit between Magic and the benches. Magic leaves EXTBlock out of its rppd
resistors, so `layout/extblock.py` adds it over each resistor's body before any check
reads the GDS. signoff's extraction has one instance a finger, which made the pump bench
take four times its CPU time, so `layout/fingers.py` joins the fingers of each transistor
again (the sum of their widths as w, their count as ng, and each net's junction area
summed) into build/qdiv_pex.spice. signoff checks that netlist against the schematic
(`extracted` in both configurations).

The layout fault (`tests/faults/qdiv_fixed_trim_gate_open.patch`) leaves out the via
that ties i's bit-5 trim switch to vdd, and LVS catches it.

## Schematic and extraction

Runs on one tree, both through `signoff sim signoff/cooqclk.toml vco qdiv --samples 0`:
the schematic with `--schematic` (build/sch), the extraction without it (build/ext). The
schematic has no wire load on the divider's pins any more, since `wires_qdiv` left
spice/wires.sp with the layout. The delay is `python3 benches/tspc.py tt 3.2` with
`--qdiv build/qdiv_pex.spice` for the extraction.

| Figure | Corner | Schematic | Extraction |
|---|---|---|---|
| Lowest band f_low (GHz) | tt | 6.0666 | 6.0518 |
| | ss_hot | 6.0647 | SS_FLOW |
| | ff_cold | 6.0396 | FF_FLOW |
| Highest band f_high (GHz) | tt | 6.7252 | 6.7045 |
| | ss_hot | 6.7993 | SS_FHIGH |
| | ff_cold | 6.6130 | FF_FHIGH |
| Lowest band at vmid (GHz) | tt | 6.0978 | 6.0834 |
| Least overlap (MHz) | tt | 52.96 | 51.61 |
| Drift margin (MHz) | tt / ss_hot / ff_cold | 8.87 / 0.09 / 4.85 | 8.70 / SS_DRIFT / FF_DRIFT |
| Duty, 6.24 to 6.56 GHz (%) | tt | 50.51 to 50.64 | 50.21 to 50.35 |
| | ss_hot | 49.64 to 49.75 | SS_DUTY |
| | ff_cold | 50.60 to 50.75 | FF_DUTY |
| Quadrature untrimmed (deg) | tt / ss_hot / ff_cold | 0.10 / 0.11 / 0.10 | 1.29 / SS_QU / FF_QU |
| Trim step, q, ib and qb (deg a code) | tt | SCH_STEP | 0.236 |
| Trim reach, codes 0 to 63 (deg) | tt | SCH_REACH | -7.9 to +7.0 |
| Quadrature trimmed (deg) | tt / ss_hot / ff_cold | 0.68 / 3.26 / 0.43 | 0.85 / SS_QT / FF_QT |
| Divider power (mW) | tt | 15.19 | 16.14 |
| ck_i to div delay (ns) | tt, 3.2 GHz | 1.091 | 1.091 |
| Area (um2) | | | 14783 |

The extraction loads the tank with about 21 fF of wire a side, which moves every band
down by 15 to 20 MHz at tt and takes 0.2 MHz of the drift margin. The divider's power
grows by 6 % with its wire. The untrimmed quadrature error grows from 0.1 to 1.3 deg,
with q and qb, the slave's phases, about 1 deg late; where that comes from was not traced.
The trim takes it out, and the trimmed error is set by the detector's residual and the
step of a code, as on the schematic.

Each phase output carries about 64 fF of extracted capacitance besides its devices'
own, mostly to vdd and vss. A redraw of the output wiring (TopMetal1 only over the trim
caps, the output stage's drains joined beside it and not under a plate) took the buffer
alone from 63.2 to 57.4 fF in Magic's extraction. The rest is inside the kit's device
cells: the Metal1 between the output stage's fingers (about 16 fF to vdd and 8 fF to vss)
and the trim caps' own TopMetal1 strips. The redraw was not kept, since its 6 fF came with
one long drain bar carrying the whole output current.

## What the first layout cost

The first core had its ob half mirrored in its devices but not in its wires, and the
untrimmed error was 2.5 deg at tt until every wire was mirrored too
(doc/failures/qdiv-layout-core-symmetry.md). The other failures met on the way are in
doc/failures/qdiv-layout-vss-island.md, qdiv-layout-trim-caps.md and
qdiv-extraction-fingers.md.
