# cooqclk

cooqclk is a 3.2 GHz four-phase clock generator for the PHY of a wide stacked-memory
interface, on IHP SG13G2 with sg13_lv devices at 1.2 V ±5 % over −40 to 105 °C. An
integer-N charge-pump PLL multiplies a 195 to 205 MHz reference by 32 into a 6.4 GHz
LC oscillator. A dynamic MCML divide-by-2 hung directly on the tank gives the four
phases (ck_i, ck_q, ck_ib, ck_qb) at 3.2 GHz for 6.4 Gb/s lanes, and a trimmed
quadrature loop keeps them 90° apart.

```
 ref ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ◄── coil (pi model, Q 10)
          ▲              ▲ icp, vmid          │ band0..4, vvar
          │            bias ─ vbn ────────────┼──► qdiv: ÷2 latches ─► 4 phase buffers ─► ck_i ck_q ck_ib ck_qb
          │                                   │          trim loads on q, ib, qb            (200 fF spine each)
        div ◄── tspc_div16 ◄── ck_i (cnt_en gate; dummy loads on ck_q, ck_ib, ck_qb)
```

The leaf cells (vco, qdiv, tspc_div2, pfd, cp, lpf, bias) are xschem schematics in
`xschem/`, netlisted into `build/` by `make`. The coil model, the feedback divider,
the wire loads and the analog top are hand-written SPICE in `spice/`. Benches are
ngspice decks in `benches/`, and the closed-loop bench is `cooqclk/loopbench.py`.
The measurement code (`cooqclk/measure.py`) and the phase-domain loop model
(`cooqclk/model.py`) are Python with pytest cases in `tests/`.

## Results

RESULTS_TABLE

## Building and checking

```
make            # netlists of every leaf cell into build/
make check      # pytest, then signoff run on every configuration in signoff/
make lock       # the typical closed loop, and doc/plots/lock.png
```

`make check` is the project's test command, and `.ci/run` installs what it needs and
calls it. It needs the sign-off tool `signoff` on the PATH, together with ngspice,
xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending` with its reason and best
figure, and CI prints that list.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan and the run that covers each.
- `doc/failures/` has a short note for each design failure met so far, with its cause and fix.
- `doc/plots/lock.png` shows the typical lock transient and the four phases.
