# cp: pump bias recovers slowly after the dummy node is dragged to a rail

**Seen.** With up held high and vctrl forced to 0.3 V, the up current read 338 uA 5 ns after the edge and reached 404 uA only after about 20 ns.

**Cause.** With only one side steered to vctrl, the other side's 400 uA goes into the dummy node, which the 25 uA buffer cannot hold, so the node runs to a rail. The idle output cascode then leaves saturation and its large gate-drain capacitance kicks the shared reference gates, which settle through 1.4 kOhm and about 2 pF.

**Fix.** Not fixed. The buffer now runs at 100 uA for the static offset (see loop-static-offset.md), which is still far below 400 uA. In lock the single-sided part of a pulse is tens of picoseconds and moves the 1 pF dummy node by a few tens of millivolts, so the loop is not affected. Any bench that holds one side on for long must dwell about 30 ns before it reads a current.

**Run.** Hand run of the static-current part of the first pump bench at tt (schematic).
