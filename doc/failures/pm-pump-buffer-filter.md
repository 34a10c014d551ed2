# Phase margin: the pump's buffer filter added to C2

**Seen.** With the pump's new buffer filter (5 kOhm and 0.2 pF on the dummy buffer's
input) and the re-sized oscillator merged, the model bench read pm_deg 54.17 at tt
against its 55 (`signoff sim signoff/cooqclk.toml model --corner tt --samples 0 --out
build/chk2/model_tt`, schematic). The total second capacitor on vctrl had grown from
1.25 to 1.46 pF.

**Cause.** At the loop's bandwidth the 5 kOhm is a short, so the filter's 0.2 pF sits on
vctrl in parallel with C2. A larger C2 against the same C1 pulls the pole above the
crossover down towards it.

**Fix.** C2 in the lpf falls from 0.75 to 0.45 pF (17.3 um square). A first step to
0.55 pF gave back the old 1.26 pF at tt (pm_deg 56.15) but left ss_hot at 54.99, where
the divider's delay has grown to 1.45 ns with the new oscillator and tspc_div16. With
0.45 pF the model bench reads pm_deg 57.19 and bw_mhz 3.31 at tt, and 56.18 and 3.32 at
ss_hot (`... model --corner tt|ss_hot --samples 0 --out build/chk2/model_CORNER_c2b`,
schematic).
