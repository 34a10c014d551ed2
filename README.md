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

All figures come from ngspice on the schematics (no layout is drawn yet), through
`signoff sim` or `signoff run` on this tree, one corner a run. Corners: tt (1.2 V,
25 °C), ss_hot (ss, 1.14 V, 105 °C, passives wcs) and ff_cold (ff, 1.26 V, −40 °C,
passives bcs). The loop figures come from the whole `signoff run` of the day's last
design state, except ss_hot, which comes from `signoff sim ... loop --corner ss_hot`
after the operating-point fix in `doc/failures/loop-operating-point.md`.

| Row (limit) | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|
| Lowest band frequency (≤ 6.24 GHz) | 5.961 | 5.915 | 5.998 | vco, schematic |
| Highest band frequency (≥ 6.56 GHz) | 6.893 | 6.962 | 6.816 | vco, schematic |
| Least band overlap (≥ 1 MHz) | 44.1 | 36.1 | 51.5 | vco, schematic |
| Kvco at vmid (150 MHz/V ± 20 %) | 151.0 | 157.6 | 152.6 | vco, schematic |
| Duty cycle, untrimmed (47 to 53 %) | 50.81 to 51.09 | 50.24 to 50.40 | 51.05 to 51.24 | qdiv at 6.24, 6.4, 6.6 GHz, schematic |
| Duty cycle, 10 mismatch samples at tt | 49.89 to 51.84 | | | qdiv, schematic |
| Quadrature error, untrimmed (printed) | 0.02° | 0.02° | 0.03° | qdiv, schematic |
| Quadrature error, untrimmed, 10 samples | 1.13 to 6.03° | | | qdiv, schematic |
| Quadrature error after trim (≤ 2°) | not built | | | needs qdet and the trim search |
| Reference spur (≤ −40 dBc) | −57.4 | −62.2 | −59.5 | pump, schematic |
| Reference spur, 5 samples at tt | −61.7 to −59.2 | | | pump, schematic |
| Held cycles at the end of the settling run (≥ 10) | 98 | 81 | 106 | loop settling run, transistor pump with fitted oscillator |
| Count errors (0) | 0 | 0 | 0 | loop transistor run |
| Correction ratio at cycle 10 (≤ 0.8) | 0.626 | 0.421 | **0.837** | loop transistor run |
| Phase order errors (0) | 0 | 0 | 0 | loop transistor run |
| Power in lock, 200 fF loads (≤ 36 mW) | 21.1 | 16.3 | 25.3 | loop transistor run |
| Bandwidth, phase margin, cold start, jitter, model agreement | not built | | | model and noise benches |

The vco figures are from the vco bench at each corner. The spur figures and the loop
figures at tt and ff_cold were made while the cp's switch drive was last changed, so
some of them ran on the cp before that change (see `doc/loop.md`); the CI run repeats
every row on the committed netlists. Rows that are not met or not built yet stand in `signoff/pending`, which CI
prints, each with its reason and best figure.

Plots: `doc/plots/lock.png` (typical lock transient and the four phases) and
`doc/plots/tuning.png` (oscillator bands at tt).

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
