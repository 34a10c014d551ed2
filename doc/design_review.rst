Design review
=============

The plan was reviewed before any design work by reviewers who were given only the
requirements and the plan. The table keeps each fault they could show, what we
changed, and the run that covers it now. A second reading of the plan against the
specification added five cases (R1 to R5), listed after the first eight.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With its gate on the tank (about 0.7 V) and source and drain on vctrl, the
       varactor is depleted all cycle for vctrl above about 0.45 V, so Kvco is
       near zero at vmid.
     - Blocks lock
     - Varactor gates AC-coupled to the tank through cap_cmim and biased from
       vvar through rppd, so the C-V midpoint sits at vmid.
     - vco bench: kvco_mhz_per_v at vmid and vmid +- 0.15 V on three bands,
       every corner.
   * - 2
     - A 64-cycle count resolves 100 MHz, so the band search picks the wrong
       MSB in about a quarter of start phases.
     - Blocks cold start
     - Fine count: the divider is stopped through the retimed cnt_en gate and
       its stage outputs are read with the Gray counter (6.25 MHz a count).
     - Not built yet. The cnt_en gate and stage taps are in tspc_div16 (held
       open). The search and its logic-bench case come with the logic. Listed
       in signoff/pending.
   * - 3
     - A lock test of one count in 64 cycles accepts a railed loop 42 MHz off,
       and a dead oscillator hangs the search.
     - Blocks the logic bench
     - Lock needs the wide flag low for 64 cycles and the running count
       difference within +-1; a zero count or a search ending at a bank end
       sets cal_fail.
     - The pfd's wide flag is built. The lock detector and its cases come with
       the logic. Listed in signoff/pending.
   * - 4
     - Forty cycles from vmid do not settle; preset at vmid adds up to half a
       band of frequency error.
     - Blocks the lock rows
     - vctrl is preset to the corner's fitted lock voltage; the settling run
       lasts 160 cycles; a separate 40-cycle transistor run gives count,
       correction, phase order and power.
     - loop bench: phase error of every cycle and the CPU time of both runs in
       its log; held_cycles from the settling run.
   * - 5
     - Pump, varactor and wire capacitance, the T/2 sampling lag and the divider
       delay cost the phase margin at the fast corner.
     - Costs phase margin
     - C2 is 0.92 pF in total at vctrl, the model carries the lag and the loop
       delay, Kvco and Icp*R are held to +-20 % and +-10 %.
     - pump bench: vctrl_cap_pf and ref_to_pump_ns. model.py carries the lag
       and delay. The model bench (bw_mhz, pm_deg) is not built yet.
   * - 6
     - One pass of q, ib, qb trims against untrimmed neighbours, and a residual
       detector offset settles the spacings at 90 +- 1.5 d.
     - Costs the stretch row
     - 6-bit trims, round-robin tracking until every code has reversed twice,
       chop of paths and capacitors, d within 0.3 deg.
     - Not built yet (trim loop, qdet). Trim loads are in qdiv at mid code.
       Listed in signoff/pending.
   * - 7
     - RC averagers in the detector carry a 3.2 GHz ripple that the comparator
       samples at a fixed phase.
     - Costs margin
     - Integrate over whole logic-clock periods, compare, reset.
     - Not built yet (qdet). Listed in signoff/pending.
   * - 8
     - A transistor trim search at 6.4 GHz takes hours and times out in CI.
     - Blocks the quadrature rows
     - Split the qdiv bench: short runs with codes stepped, the search on those
       curves, one last transistor run at the final codes.
     - qdiv bench prints its CPU time. The trim curves and the last run come
       with qdet and the logic. Listed in signoff/pending.
   * - R1
     - Decisions paired with chop low and high disagree anywhere within the
       detector offset, so the pair carries no information there and the trim
       either never ends or walks all three phases to one side (2.25 deg on
       i to q for a 1.5 deg offset).
     - Costs the quadrature row
     - Run the whole search once with chop low and once with chop high and
       keep the mean of each phase's two codes. Bench and model carry the two
       offsets apart, never their average.
     - Not built yet (qdet, trim logic). Listed in signoff/pending.
   * - R2
     - Nothing shows the divider dividing at 6.24 or 6.56 GHz, so a divider
       that fails above 6.5 GHz at ss_hot passes every row and the loop sticks
       at the rail.
     - Blocks lock at 205 MHz
     - The qdiv bench runs at 6.24, 6.4 and 6.6 GHz at every corner, fails on a
       wrong divide ratio and prints the worst quadrature and duty.
     - qdiv bench.
   * - R3
     - Duty cycle read during the first cycles of the self-biased buffers
       averages an unsettled 48 % where the settled value is 46.7 %.
     - Hides a duty miss
     - Measure only once two successive windows, a buffer time constant apart,
       agree within 0.1 % duty and 0.1 deg spacing; fail if they never do.
     - qdiv bench, through measure.settled_start and its tests.
   * - R4
     - Band and trims are frozen at lock, so warming from -40 to 105 C after
       lock can move vctrl past its window and the trim past 2 deg.
     - Loss of lock in use
     - Slow trim tracking stays on in ready; vvar compensates drift; a bench
       holds the band found at one temperature extreme and checks vctrl at the
       other.
     - Not built yet (logic, temperature-drift run). Listed in signoff/pending.
   * - R5
     - A trim code stuck at 0 or 63 never reverses, so the trim either never
       reaches ready or reports ready with a large error.
     - Blocks ready
     - Bound the tracking rounds; a code at its limit or without two reversals
       freezes the codes and sets a trim-fail status bit. Both cases go into
       the logic bench.
     - Not built yet (logic). Listed in signoff/pending.
