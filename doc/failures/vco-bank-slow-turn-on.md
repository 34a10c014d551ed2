# vco: bank bits take tens of nanoseconds to turn on

**Seen.** With the band code stepped in time after one start, a bank bit that turned on
kept pulling the frequency down long after its step. In a hand-run transient of the new
vco bench's circuit at tt (schematic, Gray-order pass at vctrl = 0.3 V, 1.5 ns a code),
bit 4 turning on moved the tank from 6.57 to 6.08 GHz over about 10 ns, while its bank
node fell from 1.4 V to 0.6 V. In the first stepped bench run
(`signoff sim signoff/cooqclk.toml vco --corner tt`, schematic), every turn-on step was
still moving by 15 to 29 MHz over the last 0.3 ns of its dwell, even with 5 ns for bit 3.

**Cause.** When a bit turns on, its switch sees both bank nodes still at vdd, so its Vgs
is zero. The nodes can only discharge through the 21 kOhm pulls to the bit's inverter,
which gives time constants from about 0.5 ns (bit 0) to about 15 ns (bit 4), and the
switch only conducts once the nodes are well below vdd - Vth. The band search in the
product pays the same delay at every decision.

**Fix.** Each bank node has an NMOS pull-down driven by its own band bit, sized with the
bit (0.3 um for bit 0 up to 4.8 um for bit 4). Off, it adds a few fF of junction to a
node that is already reverse biased. In the same hand-run pass with 1.2 ns a code, the
bit 4 node falls below 0.05 V within 0.8 ns, and what remains is the varactor gates
settling from the tank's common-mode kick (about 2 ns). The bench's map steps now wait
1.4 to 8 ns by the bit they flip. Turning a large bit off is still slower, because its
node climbs back through the 21 kOhm pull, and a strong pull-up there would load the
switched-off branch.

**Run.** Hand-run transients of the bench circuit at tt before and after, and
`signoff sim signoff/cooqclk.toml vco --corner tt` (figures in doc/corners.md).
