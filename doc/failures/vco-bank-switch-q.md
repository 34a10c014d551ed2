# vco: bank branch Q below 30

**Seen.** With 6 µm of switch per unit (two 3 µm fingers), the switched-on LSB branch had a Q of 17.9 at tt and 14.5 at ss_hot at 6.4 GHz, and the MSB branch 27.2 and 19.0. This came from an AC run of one branch (cap_cmim, switch, cap_cmim, with the rppd pulls) on its own, schematic level.

**Cause.** The switch's on-resistance, about 105 Ω for the LSB, dominates the branch loss. The cap_cmim series resistance is negligible.

**Fix.** Every unit now has 15 µm of switch (four 3.75 µm fingers), which gives an LSB branch Q of 43 at tt and 36 at ss_hot (same AC run). The larger switch adds about 2 fF of off-state capacitance per unit, so the step per code shrank by about 6 % and the fixed tank capacitor was cut from 6.9 µm to 5.9 µm square to keep the bank centred.
