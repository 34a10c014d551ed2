# cp: interlocked switch drive was too slow

**Seen.** We tried to make each steering pair make before it breaks by cross-coupling the gate drive, so that a dummy switch turns off only after its main switch is on. With NAND2 latches ahead of the inv_4 and buf_2 drivers, the up switch turned on about 100 ps after the down switch, and the static offset went to +80 ps at vctrl = 0.6 V and +153 ps at 0.8 V (tt, vctrl held). NOR2 and NAND2 latches driving the switch gates directly were no better (+65 ps and +136 ps), and neither were inv_8 and buf_4 drivers (+93 ps at 0.6 V).

**Cause.** Every interlock adds a gate, and a kit NAND2 or NOR2 is slow into the 56 um PMOS switch and the inv_4 that drives it. A dummy gate that moves late leaves both switches of a pair conducting for 100 to 250 ps. During that time half of the current goes to dum, and the split depends on how far the gate is from pout or nout, which follows vctrl.

**Fix.** The interlock was dropped. The switch gates keep their plain NAND2 or NOR2 and inverter drive, without the cross-coupled inverters (see loop-static-offset.md).

**Run.** Hand decks from the schematic at tt with pfd, cp, bias and the pump wire loads, vctrl held by a source, ref and div as 30 ps pulses through 100 Ohm.
