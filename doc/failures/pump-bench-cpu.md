# pump bench: 194 to 306 CPU seconds a run

**Seen.** The pump bench took 194 to 306 CPU seconds a run in CI (8 runs), against a target of 90. A hand run of the deck at tt with the CPU printed after each analysis (build/prof, 199 s) spent it as follows.

| Analysis | Points | CPU s |
|---|---|---|
| band and gain, two tank runs of 3.6 ns at 3 ps | 1228 each | 21.5, 19.8 |
| operating points and window sweeps of the static currents, parsing | | about 41 |
| pump-only run, 16.6 ns at 10 ps | 1773 | 21.7 |
| lock run, 24.3 ns at 8 ps | 3846 | 74.8 |
| reference-to-pump delay, 7.5 ns at 5 ps | 1565 | 20.0 |

**Cause.** Every analysis carried the whole deck (pfd, two pumps, bias, lpf, oscillator and divider), about 350 transistors and 17 ms a time point, although each one needs only some of the blocks. The three other corners pay up to five tank runs. The operating points of the whole deck failed gmin stepping and fell back on source stepping. The lock run waited 15 ns for the varactor gates to settle before its read cycle, only for the leak figure.

**Fix.** The bench is now a script (benches/pump.py) that runs four small decks, each with the blocks it needs.

| Deck | Blocks | Figures |
|---|---|---|
| tank | bias, oscillator, divider | band, gain and lock voltage from tank runs of 3.0 ns at 3 ps (6 periods read), then the oscillator's DC current on vctrl in an operating point |
| currents | bias, cp | up and down currents at the lock voltage and over the window, the off current |
| pump | bias, cp, lpf, pfd, div buffer | pump-only offset, then the reference-to-pump delay in a third cycle with vctrl held, 40 ps steps |
| lock | all of them | two read cycles with the tank running at 8 ps steps, the spur over the first |

The same tank run on the tank deck alone took 6.5 s against 21.5 s in the whole deck (build/prof/tank.sp). The leak no longer needs a long lock run (doc/failures/pump-leak-settling.md), so the lock run reads the first two free cycles and stops 2.3 ns after the second one starts. The capacitance step on vctrl and its figure vctrl_cap_pf are gone, because no row uses them. The decks with the pfd set 1 Gohm from every node to ground (option rshunt), which let their operating point converge without source stepping and cut the pump-only deck from 14.4 to 8.3 CPU s at ff_cold with the same charge within 0.01 fC. It is left out of the decks that read a DC current on vctrl. A lock run at 10 ps steps stopped on a time step too small at ff_cold, so it stays at 8 ps.

| pump_cpu_s after the fix | tt | ss_hot | ff_cold | samples 1 to 5 at tt |
|---|---|---|---|---|
| total | 58.8 | 44.9 | 69.1 | 45.9 to 66.9 |
| tank deck (2, 3 and 4 tank runs) | 12.0 | 13.5 | 23.1 | |
| lock deck | 38.0 | 23.3 | 38.3 | |

The ngspice time of one deck moved by up to 30 % between runs while other simulations shared the machine.

**Run.** build/prof/prof.sp (the deck with the CPU time after each analysis, tt). After the fix, the final runs listed in doc/failures/pump-offset-samples.md (build/sim/final_tt, final_ss_hot and final_ff_cold).
