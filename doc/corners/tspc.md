# tspc_div16 at the crossings

Each crossing ran the hand testbench of doc/failures/tspc-slow-cold.md once, outside CI, on the schematics with the kit's corner libraries (res and cap typical). The design is the one with the clock squarer. The tt crossings with wcs or bcs passives were not run, because tspc_div16 has no kit resistor or capacitor and its ck_i comes from a tank sine in this testbench.

| Crossing | Phase clock | Count check | ck_i to div | Power | Run | CPU |
|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 °C | 3.12 GHz | 16 of 16 | 1.69 ns | 814 µW | a_ss_cold_low | 126 s |
| ss, 1.14 V, -40 °C | 3.2 GHz | 16 of 16 | 1.69 ns | not separated | q2_ss_cold | 165 s |
| ss, 1.14 V, -40 °C | 3.3 GHz | gate passes no clock | none | 591 µW | a_ss_cold | 144 s |
| ff, 1.14 V, 105 °C | 3.3 GHz | 16 of 16 | 1.03 ns | 915 µW | a_ff_hot | 127 s |

At ss and -40 °C the divider counts over the crossing's lock range (3.12 to 3.28 GHz), but it fails just above it at 3.3 GHz.
