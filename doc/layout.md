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

Both columns are from one tree, commit f86262f, before the oscillator and filter were
retuned for the layout (below): `signoff sim signoff/cooqclk.toml vco qdiv --samples 0
--schematic --out build/sch` for the schematic, and the same without `--schematic` for the
extraction (build/ext). The schematic has no wire load on the divider's pins any more,
since `wires_qdiv` left spice/wires.sp with the layout. The delay is `python3
benches/tspc.py tt 3.2`, with `--qdiv build/qdiv_pex.spice` for the extraction. Trim reach
is where codes 0 and 63 put q, ib and qb against their ideal 90, 180 and 270 deg.

| Figure | tt, schematic | tt, extraction | ss_hot, schematic | ss_hot, extraction | ff_cold, schematic | ff_cold, extraction |
|---|---|---|---|---|---|---|
| Lowest band f_low (GHz) | 6.0666 | 6.0518 | 6.0647 | 6.0492 | 6.0396 | 6.0280 |
| Highest band f_high (GHz) | 6.7252 | 6.7045 | 6.7993 | 6.7767 | 6.6130 | 6.5969 |
| Band 0 at vmid (GHz) | 6.6768 | 6.6567 | 6.7540 | 6.7318 | 6.5637 | 6.5481 |
| Lowest band at vmid (GHz) | 6.0978 | 6.0834 | 6.0991 | 6.0828 | 6.0677 | 6.0555 |
| Least overlap (MHz) | 52.96 | 51.61 | 52.02 | 51.50 | 53.28 | 52.21 |
| Drift margin (MHz) | 8.87 | 8.70 | 0.09 | -0.40 | 4.85 | 5.53 |
| Duty, 6.24 to 6.56 GHz (%) | 50.51 to 50.64 | 50.21 to 50.35 | 49.64 to 49.75 | 49.33 to 49.40 | 50.60 to 50.75 | 50.48 to 50.70 |
| Quadrature untrimmed (deg) | 0.10 | 1.29 | 0.11 | 1.17 | 0.10 | 1.53 |
| Trim step (deg a code) | 0.263 | 0.236 | 0.268 | 0.168 | 0.169 | 0.156 |
| Trim reach, late side of the worst phase (deg) | +7.8 | +6.8 | +6.5 | +4.6 | +5.1 | +4.7 |
| Trim reach, early side of the worst phase (deg) | -8.8 | -7.1 | -10.4 | -6.1 | -5.5 | -3.8 |
| Quadrature trimmed (deg) | 0.68 | 0.85 | 3.26 | 4.53 | 0.43 | 0.44 |
| Detector residual read by the bench (deg) | +0.24 | +0.28 | +1.29 | +2.33 | -0.20 | -0.26 |
| Divider power (mW) | 15.19 | 16.14 | 11.80 | 10.69 | 17.93 | 19.06 |
| ck_i to div delay at 3.2 GHz (ns) | 1.091 | 1.091 | | | | |

The area is 14783 um2. On its own configuration, the extracted divider's duty error is
0.35, 0.67 and 0.70 % at tt, ss_hot and ff_cold (qdiv_duty at most 3;
`signoff sim signoff/qdiv.toml qdiv`, f86262f), and 0.350, 0.663 and 0.699 % after the
retune below (the clean-clone CI run of 4eb241a, which signed signoff/qdiv.toml off with
SIGNOFF PASS).

The extraction loads the tank with about 21 fF of wire a side, which moves every band
down by 12 to 23 MHz, and each phase output with about 64 fF more, which costs the trim
a tenth of its step at tt and a third at ss_hot. The divider's power grows by 6 % at tt
and ff_cold and falls by 9 % at ss_hot. The untrimmed quadrature error grows from 0.1 to 1.2 to 1.5 deg, with q
and qb, the slave's phases, about 1 deg late; where that comes from was not traced. The
trim takes it out at tt and ff_cold. At ss_hot the detector reads a larger residual from
the drawn phases and the search ends in trim_fail (signoff/pending).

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
