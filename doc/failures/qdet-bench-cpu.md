# qdet bench: over CI's time for one run

**Seen.** The qdet bench took 1410 to 1450 CPU-s a run (three transients, 208 ns in all), against 240 CPU-s for a bench in CI.

**Cause.** Three things add up. Every ngspice step evaluates every PSP device, about 12 ms a step for the old detector with its selectors, decode buffers and 32 line capacitors. The pulse sources put a breakpoint at each of their 16 corners a period, and ngspice restarts with a small step after each one, about 290 steps a simulated ns. And the phases kept running through the half of each logic-clock period in which nothing is integrated.

**Fix.** Attempt 1: the detector now has about 300 devices instead of about 500 (doc/qdet.md), the sources are smooth square waves from B sources on a phase clock (no corners, about 120 steps a ns), the phases stand still between windows, and one transient with the skew stepped between windows replaces the three. A three-window hand deck went from 3.4 to 1.9 CPU-s a simulated ns at tt. A full run now takes 245 to 322 CPU-s (figures in doc/qdet.md), still over 240. Reading the balance from -0.5 and +0.5 deg without a run at 0 deg saves nine windows. The next step is fewer devices on the static decode and a shorter pause margin.

**Run.** Hand decks build/dbg/s_tt (three windows, pulse and smooth sources, 10 and 40 ps largest step) and the qdet bench runs named in doc/qdet.md; not kept in the project.
