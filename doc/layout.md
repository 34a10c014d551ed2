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

The four phase buffers are copies of one cell (`qdiv_buf`, 124.3 x 30 um). Its three
class-A front stages alternate between the two rails. Each stage has its cap at a rail
with the directly driven transistor just inside it, then the 22 um self-bias resistor and
the stage's output riser on Metal4, then the coupled transistor at the same rail, and the
next stage's cap tucks in under that transistor. Every cap has its bottom plate (Metal5)
on the node that drives it, except the first, whose bottom plate is on the coupled gate
so that the latch stays light. The 24 x 24 um output coupling, the in4 riser and the
output resistor follow, then the output stage with its gates at the rails and its drains
facing each other under a Metal4 plate, then the trim bank, each trim cap above its
switch on a 3.3 um pitch. The trim caps' TopMetal1 strips stand alone, and one TopMetal1
bus across their lower ends joins them and carries the phase to the block's side. Every
transistor has its gate contacts on one side only, which keeps its gate bar short; the
generator then needs diff_gate_space 0.4 to keep its guard ring clear of the gate (pSD.j).
i and ib sit left of the core, q and qb right of it, as mirror images, with their inputs
facing the core and their outputs (ck_i, ck_ib, ck_q, ck_qb on TopMetal1) at the block's
sides. The upper two are flipped upside down, so the trim buses leave on Metal4 at the
top (trq) and bottom (trib, trqb) edges. i carries the same bank as the others, held at
code 32: its bits 0 to 4 are tied to the top vss rail and bit 5 to a short vdd strap
above it.

vss runs along the top and bottom edges and vdd along the middle, each on Metal3, and
Metal4 risers beside the core join them to the core's own rails. Every MOS has its own
guard ring (p-tap or n-tap in NWell), tied to its rail, which also serves the resistors'
substrate.

The block is 280.8 x 61.4 um, 17240 um2 (qdiv.area_um2 from `signoff run signoff/qdiv.toml`
on commit ea37312).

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

Both columns are from commit ea37312: `signoff sim signoff/cooqclk.toml vco qdiv --corner
CORNER --samples 0 --schematic --out build/sch_CORNER` for the schematic, and `signoff sim
signoff/cooqclk.toml vco --corner CORNER` and `... qdiv --corner CORNER` without
`--schematic` for the extraction (build/chk). The schematic has no wire load on the
divider's pins. The delay is `python3 benches/tspc.py tt 3.2`, with `--qdiv
build/qdiv_pex.spice` for the extraction. Trim reach is where codes 0 and 63 put q, ib
and qb against their ideal 90, 180 and 270 deg, for the phase that reaches least.

| Figure | tt, schematic | tt, extraction | ss_hot, schematic | ss_hot, extraction | ff_cold, schematic | ff_cold, extraction |
|---|---|---|---|---|---|---|
| Lowest band f_low (GHz) | 6.0761 | 6.0621 | 6.0762 | 6.0608 | 6.0485 | 6.0371 |
| Highest band f_high (GHz) | 6.7410 | 6.7210 | 6.8184 | 6.7962 | 6.6269 | 6.6107 |
| Band 0 at vmid (GHz) | 6.6906 | 6.6711 | 6.7713 | 6.7497 | 6.5756 | 6.5601 |
| Lowest band at vmid (GHz) | 6.1086 | 6.0943 | 6.1111 | 6.0960 | 6.0771 | 6.0649 |
| Least overlap (MHz) | 54.62 | 54.81 | 54.49 | 53.66 | 54.76 | 53.66 |
| Drift margin (MHz) | 10.02 | 8.70 | 0.39 | 0.90 | 4.76 | 5.03 |
| Divider input a side, band 16 | 0.110 mS, 47.9 fF | 0.083 mS, 55.7 fF | 0.143 mS, 45.1 fF | 0.108 mS, 53.7 fF | 0.124 mS, 50.8 fF | 0.081 mS, 57.5 fF |
| Duty, 6.24 to 6.56 GHz (%) | 50.33 to 50.38 | 50.24 to 50.29 | 49.76 to 49.93 | 49.67 to 49.82 | 49.97 to 50.16 | 49.65 to 49.94 |
| Quadrature untrimmed (deg) | 0.11 | 1.32 | 0.13 | 1.48 | 0.10 | 0.85 |
| Trim step (deg a code) | 0.305 | 0.277 | 0.332 | 0.285 | 0.191 | 0.169 |
| Trim reach, late side (deg) | +8.9 | +8.0 | +7.4 | +6.4 | +5.8 | +5.1 |
| Trim reach, early side (deg) | -10.3 | -8.2 | -13.5 | -10.2 | -6.2 | -4.8 |
| Quadrature trimmed (deg) | 0.76 | 0.53 | 3.26 | 3.11 | 0.49 | 0.53 |
| Detector residual read by the bench (deg) | +0.25 | +0.30 | +1.17 | +1.19 | -0.22 | -0.26 |
| Divider power (mW) | 15.58 | 15.88 | 12.39 | 12.64 | 18.56 | 18.82 |
| ck_i to div delay at 3.2 GHz (ns) | 1.092 | 1.092 | | | | |

On its own configuration the extracted divider's duty error is 0.527, 0.273 and 0.30 %
at tt, ss_hot and ff_cold (qdiv_duty at most 3; `signoff run signoff/qdiv.toml` on
ea37312, SIGNOFF PASS with DRC, LVS and the layout fault).

The extraction loads the tank with about 21 fF of wire a side, which moves every band
down by 12 to 22 MHz. The untrimmed quadrature error grows from 0.1 to 0.9 to 1.5 deg,
with q and qb, the slave's phases, about 1 deg late; that comes from the core's
feedback crossing, which the buffers do not change. The trim takes it out at tt and
ff_cold. At ss_hot the detector reads a residual of about 1.2 deg from the phases, and
the search finishes but leaves 3.1 deg (signoff/pending).

The wire capacitance of buffer i, summed from build/qdiv_pex.spice, against the former
buffers (the inner nodes were then in, y1, y2, y3 and in4 of four inverters):

| Net | Former (fF) | Now (fF) |
|---|---|---|
| latch output m | 23.0 | 23.6 |
| first coupled gate (former in) | 7.9 | 3.6 |
| y1, g2, y2, g3 | 13.2, -, 18.4, - | 9.2, 3.3, 13.0, 7.4 |
| y3 | 19.1 | 24.9 |
| in4 | 34.5 | 16.9 |
| ck_i | 64.3 | 35.0 |

Most of what is left on ck_i lies inside the device cells, the trim caps and the bus.
The bottom plate of the output coupling now sits on y3, which stage 3 drives.

## Retuned for the layout

Three rows fell on the extraction: band 0 at vmid dropped below 6.56 GHz at ff_cold, so
the cold start at 205 MHz ended in cal_fail; the drift margin at ss_hot went negative;
and the phase margin at ss_hot fell to 54.87 deg. The fixed tank capacitors, the
varactors and the filter's C2 were resized for them
(doc/failures/qdiv-extraction-loop-rows.md). In the clean-clone CI run of 579f789, on the
extraction, the phase margin reads 57.02, 55.73 and 57.51 deg at tt, ss_hot and ff_cold,
the drift margin 8.52, 0.90 and 5.07 MHz, band 0 at vmid at ff_cold is back at 6.5601 GHz (0.1 MHz above 6.56 GHz), and every
cold start is ready by 8.24 us. The smaller C2 costs model agreement: the transistor run,
which already corrected more slowly than the model, falls further behind it, and
agreement_pct reads 19.99, 21.86 and 20.99 % (signoff/pending).

## What the first layout cost

The first core had its ob half mirrored in its devices but not in its wires, and the
untrimmed error was 2.5 deg at tt until every wire was mirrored too
(doc/failures/qdiv-layout-core-symmetry.md). The other failures met on the way are in
doc/failures/qdiv-layout-vss-island.md, qdiv-layout-trim-caps.md and
qdiv-extraction-fingers.md.
