# cooqclk

cooqclk is a 3.2 GHz four-phase clock generator for the PHY of a wide stacked-memory
interface, on IHP SG13G2 with sg13_lv devices at 1.2 V ±5 % over −40 to 105 °C. An
integer-N charge-pump PLL multiplies a 195 to 205 MHz reference by 32 into a 6.4 GHz
LC oscillator. A dynamic MCML divide-by-2 hung directly on the tank gives the four
phases (ck_i, ck_q, ck_ib, ck_qb) at 3.2 GHz for 6.4 Gb/s lanes, and a trimmed
quadrature loop keeps them 90° apart. Logic at half the reference rate starts the
loop, picks the oscillator band, watches lock and trims the quadrature.

```
 ref ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ◄── coil (pi model, Q 10)
  │       ▲              ▲ icp, vmid          │ band0..4, vvar
  │       │            bias ─ vbn ────────────┼──► qdiv: ÷2 latches ─► 4 phase buffers ─► ck_i ck_q ck_ib ck_qb
  │       │                                   │          trim loads on q, ib, qb            (200 fF spine each)
  │     div ◄── tspc_div16 ◄── ck_i (cnt_en gate; dummy loads on ck_q, ck_ib, ck_qb)
  │                 └── s0..s3 ──► ctrl           qdet + latch_cmp ◄── four phases ──► cmp
  └── tspc_div2 ──► lclk ──► ctrl (SystemVerilog): sequencer, band search, lock detect, registers, trim
```

The leaf cells (vco, qdiv, tspc_div2, pfd with its flip-flop pfd_ff, cp, lpf, bias, qdet,
latch_cmp) are xschem schematics in `xschem/`, edited by hand with the reasons for the
sizes beside the devices, and netlisted into `build/` by `make`. The coil model, the
feedback divider, the wire loads and the analog top are hand-written SPICE in `spice/`.
The control logic is SystemVerilog in `rtl/`. Benches are ngspice decks and scripts in
`benches/`, with their measurements in `cooqclk/`: `benches/pll.py` is the model and loop bench,
`benches/qdiv.py` the split divider and trim bench, `benches/pump.py` the pump bench,
`benches/qdet.py` the detector bench and `benches/logic.py` the logic bench. The qdiv
script's span mode (bench qdiv_span) runs the divider with its feedback loads across the
tracking range at ss, -40 °C and 1.14 V, and its own mode (bench qdiv_own) runs qdet and
latch_cmp on the divider's own phases (doc/qdiv.md).
qdiv is drawn in Magic (`layout/qdiv.tcl`), and every bench simulates its
capacitance-only extraction.
The model is an ngspice deck with Verilog-A parts (`model/`, compiled by OpenVAF at run
time) and the logic through d_cosim with Verilator (`cooqclk/modelbench.py`).

## Results

Figures below come from the whole `signoff run signoff/cooqclk.toml` of commit
bd8a333, made by `.ci/run` in a fresh clone (build/signoff/cooqclk/spec), one corner a
run. qdiv is its extraction (`make layout`), and every other block its schematic. Every
oscillator frequency that a row or the model's band decisions use is true, with the
trapezoidal warping of the run's own time steps taken out. The loop bench's fits and
transistor run stay at their common 3 ps step, since a transistor run preset from a
curve needs the curve warped alike.

| Row (limit) | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|
| Lowest band frequency (≤ 6.24 GHz) | 6.062 | 6.061 | 6.037 | vco, schematic with qdiv extracted |
| Highest band frequency (≥ 6.56 GHz) | 6.721 | 6.796 | 6.611 | vco |
| Lowest band at vmid (≤ 6.2275 GHz, own row) | 6.094 | 6.096 | 6.065 | vco |
| Least band overlap (≥ 1 MHz) | 54.8 | 53.7 | 53.7 | vco |
| Drift margin (≥ 0 MHz, own row) | 8.70 | 0.90 | 5.03 | vco |
| Quadrature error after trim (≤ 2°) | 0.535 | **3.113** | 0.526 | qdiv with the detector offsets it reads, qtrim RTL |
| The same, 10 samples at tt | **1.90 to 8.12** | | | qdiv, qdet and qtrim |
| The same, qdet and latch_cmp on the divider's own phases (own row) | | **2.650** | | qdiv_own, extracted (clean-clone CI run of b395bf3) |
| Trim finishes (own row) | 1 | 1 | 1 | qdiv and qtrim |
| The same, 10 samples | **9 of 10** | | | qdiv and qtrim |
| Quadrature error untrimmed (printed) | 1.323 | 1.480 | 0.852 | qdiv, extracted |
| The same, 10 samples | 0.53 to 5.69 | | | qdiv |
| Duty cycle untrimmed (47 to 53 %) | 50.24 to 50.29 | 49.67 to 49.82 | 49.65 to 49.94 | qdiv at 6.24, 6.4, 6.56 GHz |
| The same, 10 samples | 49.67 to 50.80 | | | qdiv |
| Least phase swing at ss, -40 °C, 1.14 V (≥ 80 % of vdd, own row) | | 91.28 | | qdiv_span, 6.24 GHz to the fastest band searched |
| Duty error and tspc_div16 count errors there (≤ 3 %, 0, own rows) | | 0.36, 0 | | qdiv_span |
| Reference spur (≤ −40 dBc) | −55.4 | −52.4 | −58.3 | pump |
| The same, 5 samples | −57.9 to −54.8 | | | pump |
| Static phase offset (≤ 20 ps, own row) | 3.9 | 7.6 | 1.0 | pump |
| The same, 5 samples | 1.4 to 16.4 | | | pump |
| Detector residual (within ±0.3°, own row) | 0.279 | **0.825** | 0.192 | qdet, schematic |
| Detector gain (≥ 10 mV/°, own row) | 18.3 | **6.8** | 13.0 | qdet, schematic |
| Detector wrong decisions (0) / phase sensitivity (≤ 0.1°), own rows | 0 / 0.042 | **4 / 0.260** | 0 / 0.033 | qdet, schematic |
| Bandwidth (2 to 5 MHz), nearest a bound of 195, 200, 205 MHz | 3.267 | 3.310 | 3.335 | model from block runs |
| Phase margin (≥ 55°), worst of 195, 200, 205 MHz | 56.95 | 55.89 | 57.52 | model from block runs |
| Cold start to ready (≤ 20 µs), worst of 195, 200, 205 MHz | 6.95 | 7.13 | 7.13 | model with the RTL and the detector offsets |
| Held cycles at the end of the settling run (≥ 10) | 123 | 122 | 121 | loop, transistor pump with fitted oscillator |
| Correction ratio at cycle 10 (≤ 0.8) | 0.437 | 0.432 | 0.439 | loop, transistors |
| Power in lock, 200 fF loads (≤ 36 mW) | 22.5 | | | loop, transistors (core, detector loads as capacitors) |
| Model agreement (≤ 20 %) | 19.65 | **22.10** | 17.90 | loop against the model |
| Logic bench failures (0), cases (≥ 5), reset unknowns (0) | **1**, 25, 0 | | | logic, RTL |
| Jitter, flow rows | not built | | | |

The oscillator rows hold at the corners as listed (ss with wcs, ff with bcs passives);
with passives crossed against slow or fast transistors the bank does not reach both ends
of the range (doc/corners.md).

That run ended SIGNOFF OPEN for signoff/cooqclk.toml, with every failure on the pending
list and its three planted faults caught (the pump's down sink at its cascode's length,
the filter resistor at half its length, and a register out of the logic's reset; the
bank-bit swap is planted only with `signoff run --release`), and SIGNOFF PASS for
signoff/qdiv.toml: zero errors in the kit's KLayout deck, LVS matched, the extraction
accepted, qdiv_duty met at 0.527 % worst (at most 3) and the layout fault caught.
`.ci/run` in a fresh clone (empty HOME, CI=true, nothing else running on the 8-core
machine) took 15.9 minutes of wall time and 83.2 CPU-minutes (82.1 user, 1.2 system),
29.5 times the 169 CPU-seconds of the vco bench at tt in the same run. The spec check
took 639 s of wall time in all. Per run the loop bench took 508 to 554 CPU-seconds, the
vco bench 168 to 171, the model bench 131 to 139, the qdet bench 131 to 146, the qdiv
bench 59 to 94, the qdiv_span bench 78, the pump bench 36 to 47 and the logic bench 43.
The tree before the class-A phase buffers had taken 176.4 CPU-minutes on another host (ci_cpu in
`signoff/pending`, doc/failures/ci-budget.md).

Bold figures miss their limit and stand in `signoff/pending` with the reason, together
with every part not built yet. The quadrature rows are searched on detector offsets
that every qdiv run reads from qdet's integrating capacitors, with qdet fed by copies of
the divider's phases (B sources through 10 ohm, each with its phase's measured duty cycle
and rise time, at exact quadrature). latch_cmp hangs on the capacitors as a load, and its
own offset is in no figure. The qdiv_own bench reads the detector through latch_cmp on
the divider's own phases at ss_hot, where it misses 2 deg after trim
(doc/failures/qdiv-own-phase-trim.md). The detector is the weak
block: at ss_hot its pulses are narrow, and under mismatch each of its quarter stacks
sets its own pulse width, which chop does not cancel. A detector whose chop also swaps
the stacks was tried and read worse under mismatch (doc/failures/qdet-chopped-stacks.md).

## Layout

![qdiv layout](doc/plots/qdiv_layout.png)

qdiv, the divide-by-2 with its four phase buffers and trim loads, is the drawn block:
280.8 x 61.4 um, 17240 um2 (qdiv.area_um2 from `signoff run signoff/qdiv.toml`). The
latches sit in the middle as mirror images, and the four buffers around them are copies
of one cell. Each buffer has three class-A front stages, so its phases keep more than
90 % of vdd of swing at ss, -40 °C and 1.14 V (doc/qdiv.md). It passes the kit's KLayout deck with no error and Magic's own check, LVS
matches build/qdiv.sp, and its duty cycle on the extraction alone meets qdiv_duty at the
three corners. doc/layout.md has the floorplan and the figures before and after
extraction. The coil stays a pi model outside it, and the 200 fF spine loads stay in the
benches.

## Control logic

`ctrl` runs on lclk, the reference divided by 2. After reset it waits for the bias,
presets vctrl to vmid, searches the band on the fine count of the feedback divider,
then enables the pump, qualifies lock and trims the quadrature in a chop-low and a
chop-high pass. In ready it keeps tracking at the live codes with chop alternating,
and a code moves by one only after four more agreeing decisions one way than the
other, so a pair that splits between the chops moves nothing. With warm high at reset
release it takes the stored band and trims from its `*_in` pins and goes straight to
tracking. `doc/logic.md` explains each step.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | logic clock lclk (reference / 2) |
| rst_n | in | 1 | asynchronous reset, active low |
| warm | in | 1 | warm start from the *_in pins, sampled at the first clock after reset |
| div | in | 1 | divider output, clock of the Gray counter |
| stage | in | 4 | {s3, s2, s1, s0} of tspc_div16 |
| wide | in | 1 | pfd wide flag |
| cmp | in | 1 | latch_cmp output |
| band_in | in | 5 | stored band for a warm start |
| trq_in, trib_in, trqb_in | in | 6 each | stored trims for a warm start |
| addr, wdata, we | in | 3, 8, 1 | register address, write data and write strobe |
| rdata | out | 8 | register read data |
| pd, en, preset | out | 1 each | bias power-down, pump enable, vctrl tied to vmid |
| cnt_en | out | 1 | divider count enable |
| band | out | 5 | band code |
| trq, trib, trqb | out | 6 each | trim codes |
| sel, chop | out | 2, 1 | detector select and chop |
| ready, cal_fail, trim_fail | out | 1 each | locked and settled, band search failed, trim failed |

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | control | read, write | 0 band override, 1 trim override, 2 restart (write only) |
| 1 | band | read, write | 4:0 band under the band override (reset 16) |
| 2, 3, 4 | trq, trib, trqb | read, write | 5:0 trims under the trim override (reset 32) |
| 5 | status | read | 0 ready, 1 locked, 2 cal_fail, 3 trim_fail, 4 trim done, 7:5 state |
| 6, 7 | count | read | the last window's fine count, bits 7:0 and 11:8 |

## Building and checking

```
make              # netlists of every leaf cell into build/
make layout       # qdiv's GDS and its extraction into build/
make layout-plot  # doc/plots/qdiv_layout.png from the GDS (KLayout's Python, $PYTHON_EXE)
make check        # pytest, then signoff run on every configuration in signoff/
make lock         # the 40-cycle transistor loop at tt and doc/plots/lock.png (outside CI)
make long-run     # 150 all-transistor cycles at ss_hot against the model (outside CI)
make trim-search  # the whole quadrature trim on transistors at tt (outside CI)
make band-sweep   # model cold starts from 195 to 205 MHz in 0.25 MHz steps (outside CI)
make trim-draws   # the logic's trim on 1000 mismatch draws of the model's curves (outside CI)
make -j4 crossings # every block bench at the four crossings of benches/crossings.toml (outside CI)
make qdet-bench   # the detector bench at the three corners, as CI runs it
make logic        # the logic bench alone; lint-logic for lint and synthesis
```

`make check` is the project's test command, and `.ci/run` installs what it needs and
calls it. It needs the sign-off tool `signoff` on the PATH, together with ngspice,
xschem, Verilator, Icarus Verilog, OpenVAF, Yosys and the IHP SG13G2 PDK under
`$PDK_ROOT`, and Magic and KLayout's Python module (`$PYTHON_EXE`) for the layout. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason and best figure, and CI prints that list.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan and in the reviews of the
  first loop, the revised plan, the corners and their repairs, with the run that
  covers each.
- `doc/loop.md`, `doc/model.md`, `doc/qdiv.md`, `doc/qdet.md` and `doc/logic.md`
  describe the benches, the model and the logic with their figures.
- `doc/corners.md` keeps the runs at the crossings, made by `make -j4 crossings`.
- `doc/layout.md` describes the drawn divider, its checks, and its figures beside the
  schematic's.
- `doc/failures/` has a short note for each design failure met so far, with its cause
  and fix.
- `doc/plots/tuning.png` shows the oscillator bands at the three corners, and
  `doc/plots/lock.png` the loop bench's runs at tt, both from the clean-clone CI run of
  579f789 (`make plots` redraws them from a whole signoff run). `doc/plots/qdiv_layout.png`
  is the drawn divider (`make layout-plot`).
