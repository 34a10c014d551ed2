# cp: pump bias recovers slowly after the dummy node is dragged to a rail

**Seen.** With up held high and vctrl forced to 0.3 V, the up current read 338 uA 5 ns after the edge and reached 404 uA only after about 20 ns. Enabling the pump (en high or preset low) also takes about 15 ns before the PMOS side carries its full current.

**Cause.** With only one side steered to vctrl, the other side's 400 uA goes into the dummy node, which the 25 uA buffer cannot hold, so the node runs to a rail. The idle output cascode then leaves saturation and its large gate-drain capacitance kicks the shared reference gates, which settle through 1.4 kOhm and about 2 pF. The off state pulls the PMOS gates to vdd, so turning on has to recharge the same capacitance from 100 uA.

**Fix.** Not fixed. In lock the single-sided part of a pulse is tens of picoseconds and moves the 1 pF dummy node by a few tens of millivolts, so the loop is not affected. The static-current runs of the pump bench dwell 30 ns before reading. Steering both currents into the dummy node during preset, instead of cutting the bias, would remove the turn-on delay.

**Run.** Hand run of the static-current part of benches/pump.sp at tt (schematic).
