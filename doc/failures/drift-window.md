# vctrl leaves the pump's window when the part warms with its band held

**Seen.** With the band found at −40 °C held while the part warms to 105 °C, the
reference at the upper edge of the band's capture range (half the step to the next
band plus one count above the band at vmid) needs vctrl beyond vdd − 0.3 V. At tt the
loop ends at 0.998 V against 0.90 V, and at ss_hot it runs to 1.09 V against 0.84 V
and loses lock (`signoff sim ... model`, drift_high runs, model on the schematics'
measured band, gain and drift).

**Cause.** The band falls by 20.7 MHz (tt) and 27.6 MHz (ss_hot) from −40 to 105 °C at
vmid, while the window above vmid reaches only about 41 MHz at tt, less than half a
band step, one count and the drift together. This is the second review's case 4.

**Fix.** None in the model. The drift has to be taken up by vvar in the bias cell, which
is the oscillator's, and the model run repeats the check at every corner
(drift_vctrl_min_v and drift_vctrl_max_v).
