# qdiv: slow output stage from single-finger devices

**Seen.** With the last buffer inverter drawn as one finger (20 um NMOS, 48 um PMOS) the output into 200 fF rose to only 0.95 V at 3.2 GHz and the duty cycle read 30.5 % on every phase at tt. The stage before it was at 51 %.

**Cause.** The kit's model charges a wide single finger with its gate resistance. In a small test at tt the 48 um PMOS into 200 fF took 60 ps from input to output at vdd/2 in one finger and 24 ps in 24 fingers.

**Fix.** Every buffer device wider than about 2 um is split into fingers of about 2 um (ng on the device). The output duty cycle came back to 51.5 % at tt.

**Run.** Hand-run prototype netlist and an inverter test deck at tt, schematic level.
