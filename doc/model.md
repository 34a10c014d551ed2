# Loop model

The model bench (`cooqclk/modelbench.py`, bench `model`) measures at each corner the few
block figures that the loop model needs, with short transistor runs through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It then gives the loop bandwidth and phase
margin from the phase-domain equations of `cooqclk/model.py`, runs the behavioural loop
from −40 to 105 °C with the band held, and runs a cold start with the logic through
d_cosim at 195, 200 and 205 MHz. `python3 benches/pll.py model` calls the same code
through `model_figures`. Every figure below comes from the schematics, and those named
"model run" from the behavioural deck built on them.

## Oscillator

The oscillator is `model/osc.va`, compiled by OpenVAF into the run folder. Its frequency is

    f = fband + g · (k1·dv + k2·dv² + k3·dv³),   dv = vctrl − vmid

where fband is the band's frequency at vmid and g = (fband / f16)^p scales the gain
from the gain band (code 16) to the others. The count phase ψ of the gated ck_i, in
ck_i cycles, follows

    dψ/dt = f/2 · m,   m = e + (1 − e) · s(cos²(πψ))

where e is cnt_en as a smooth level and s a smooth step that is 1 away from the middle
of a ck_i period and 0 within about 0.1 cycle of it. Gated edge k passes as ψ crosses k,
so with cnt_en low the count runs on into the middle of the next period and stays
there, as the retimed gate lets the edge in flight through. The ripple delay of
tspc_div16 and the tank-to-ck_i delay together are a first-order lag tdiv on ψ, which
at a steady rate is the same phase as a pure delay and never runs backwards when the
count starts or stops. div rises as the lagged phase crosses 1 (mod 16), that is at
the step of the stage word from 0000 to 1111. The stage outputs give
{s3, s2, s1, s0} = (−⌊ψ⌋) mod 16 while the divider is stopped, and read 0000 while it
counts, which spares the solver the 1.6 GHz edges of s0. The logic reads them only when
stopped.

Only continuous-time operators are used (no cross, timer, transition, idtmod or
absdelay).

## Quadrature plant, detector, pump and filter

`model/quad.va` places the rising edges of q, ib and qb after i at p0 + p1·n + p2·n²
degrees, n being the trim code less 32, and compares the B lateness of the selected
triple, ((B − A) − (C − B)) / 2, with the chop-low or chop-high offset. cmp is that
decision, inverted when chop is high. The pfd is two XSPICE flip-flops with the measured
reference-to-pump delay and reset pulse. The pump is a current against vctrl taken from
the measured up and down currents, falling to zero at the rails, with the measured DC
current into vctrl beside it. The filter is the lpf cell itself (rppd and cap_cmim at
the corner), and the rest of the vctrl capacitance (pump output, varactors, wire) is a
capacitor of the measured value.

## Loop equations

Bandwidth and phase margin are the unity-gain frequency and its margin of

    G(s) = Icp/(2π) · Z(s) · 2π·Kvco/s / N · exp(−s·(T/2 + td))
    Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·R·C1·C2/(C1 + C2)))

with N = 32, T = 5 ns, Icp the mean of the up and down currents, C2 the whole
capacitance on vctrl and td = tdiv + tpump. The T/2 term is the sampling lag of a
pump that acts once a reference cycle.

## What is measured at the corner

| Figure | Run | How |
|---|---|---|
| band map at vmid | `bands`: vco, coil, bias, qdiv with its 200 fF loads and wire loads, vctrl held through 10 Ω, one transient | codes 31, 30, 28, 24, 16 and 0, one bit cleared at a time, and the other 26 codes from the sum of the branch capacitances in 1/f² |
| gain polynomial k1, k2, k3 | `bands` | cubic through five points of code 16 from 0.3 V to vdd − 0.3 V, reached by equal upward steps |
| gain exponent p | `bands` | slopes over vmid ± 0.15 V on codes 31 and 0 against code 16 |
| varactor and wire capacitance on vctrl | `bands` | charge through the holding source after the 0.15 V step onto vmid, over whole tank periods |
| up and down currents, DC current into vctrl | `pump_dc`: bias, cp and vco at the lock band, DC | at 0.3 V, vmid ± 0.15 V, the lock voltage and vdd − 0.3 V |
| reference-to-pump delay, reset pulse | `pump_timing`: pfd, cp, bias, wire loads, 30 ps edges | reference edge to half the up current, and the up pulse on aligned edges |
| R, C1, C2 of lpf, pump output capacitance | `filter`: lpf alone, and cp with bias, AC at the lock voltage | R, C1 and C2 fitted to the lpf admittance from 100 kHz to 1 GHz |
| ck_i-to-div and tank-to-ck_i delays | `divider`: as `bands` with tspc_div16 and its dummies, at the lock band and voltage | each div rising edge traced back through s3, s2, s1, s0 to its ck_i edge |
| spacings against trim code | `divider` | codes 32, 0, 63, 16 and 48 on all three trims at once, stepped in time |
| drift | `drift_cold`, `drift_hot`: as `bands` on the lock band at −40 and 105 °C | vmid and vmid ± 0.15 V |
| detector offsets | none yet | taken as zero until qdet is in the tree, and printed so |

The bank switches off within one or two nanoseconds but takes several to switch on,
because the switch nodes then discharge through the rppd pulls. Stepping all 32 codes
through one transient therefore either waits about ten nanoseconds a code or reads codes
that are still moving, so we clear one bit at a time from code 31 and take the rest from
the capacitance sum. The varactor gates relax with a few nanoseconds' time constant after
a vctrl step, so the gain points are reached by equal steps in one direction. Each point
then lags by about the same amount, which leaves the slope alone, and only the shape of
the cubic is kept.

## Results
