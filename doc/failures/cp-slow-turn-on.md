# cp: first pulse after enable carried the wrong charge

**Seen.** The pump took 15 to 20 ns to reach full current after en rose or preset fell. With an up pulse 1 ns wide arriving 1 ns after en rose, the pump delivered -234 fC where a settled pulse gives +377 fC, because the down side came back first. The first down pulse delivered 104 % of its settled charge.

**Cause.** The off state pulled nbias to vss and pbias to vdd. On enable, the large mirror gates had to recharge from the 100 uA reference through 1.4 kOhm, the NMOS side faster than the PMOS side.

**Fix.** The mirrors now stay biased whatever en and preset do. Each switch gate is driven by a NAND2 or NOR2 with the enable, then an inverter. A cross-coupled inverter pair on each switch pair was later removed because it added to the static offset (see loop-static-offset.md). With en low or preset high both switch pairs sit on the dummy side, so up and down currents cancel in the dummy node and vctrl is left to the preset gate. The gating adds about two gate delays between the pfd and the switches.

**Run.** Hand runs of pfd, cp and bias with vctrl held at vdd/2, an up or down pulse 1 ns after en rises (or preset falls), compared with the same pulse 30 ns later (schematic). First pulse against settled charge:

| Corner | up | down |
|---|---|---|
| tt | 99.6 % | 100.2 % |
| ss_hot | 99.7 % | 100.1 % |
| ff_cold | 99.9 % | 100.0 % |

Releasing preset instead of raising en gave the same figures within 0.01 % at tt and ss_hot. The static currents did not move: over vctrl 0.3 V to vdd - 0.3 V they stay within 388 to 404 uA and match within 3.4 % at all three corners (hand DC sweep, cp alone, 100 uA into icp).
