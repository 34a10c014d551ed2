# vco: frequency drifting for tens of nanoseconds

**Seen.** After start-up the frequency kept drifting by about 1 MHz per nanosecond for more than 20 ns, so a 20-cycle measurement depended on when it was taken (hand-run 25 ns transient, tt, schematic).

**Cause.** The varactor gates are AC-coupled, and their 21 kΩ rppd bias with the 665 fF coupling capacitor gave a 16 ns time constant. The start-up kick, made with an .ic on the tank, also shifted the gate DC level through the coupling capacitor.

**Fix.** The gate bias rppd was cut to about 6 kΩ (under 5 % of the tank loss), and the bench now starts the tank with a short differential current pulse that leaves the DC levels alone. The drift after 3 ns fell to about 0.5 MHz per nanosecond (same deck, tt), and the bench takes both points of each gain reading over the same window.
