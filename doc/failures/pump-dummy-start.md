# pump bench: dummy node still recovering from the operating point in the read cycle

**Seen.** In mismatch sample 1 at tt the pump-only run gave a static offset of -45.2 ps and the lock run -9.5 ps, with up/down currents matched within 0.83 %. The dummy node sat 460 mV below vctrl at the start of the run, and still 33 mV below it at the read cycle's reference edge (hand run of the sample's pump deck with the waveforms kept).

**Cause.** The operating point left the up flip-flop of the pfd set, so the up source ran into the held vctrl while the down sink, parked on the dummy side, pulled the dummy node towards ground. The first edge pair cleared the pfd, but the unity-gain buffer brings the 1 pF on the dummy node back with about 100 uA, which took the 5 ns up to the read cycle and more. The charge that the switches share with vctrl at each turn-on follows the dummy node's error, at about 0.6 fC per mV in this sample.

**Fix.** The benches hold en low until the first edge pair has cleared the pfd (2.6 ns), so both sides stay parked on the dummy, whose currents then cancel, and vctrl is released 0.2 ns later. In the same sample the dummy node then stays within 3.5 mV of vctrl from the operating point on, and the pump-only offset moved from -45.2 to about +5 ps. This is a fault of the bench's start, not of the pump, because the sequencer raises en only after reference cycles with the pump off, which clear the pfd in the same way.

**Run.** p1: the bench's pump-only deck for the tt sample decks of build/sim/v5_samples, run by hand with the dummy node and the switch gates saved, before and after the change (build/study/p1, about 8 CPU s each).
