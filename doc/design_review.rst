Design review
=============

The plan was reviewed before any design work by reviewers who were given only the
requirements and the plan. The table keeps each fault they could show, what we
changed, and the run that covers it now. A second reading of the plan against the
specification added five cases (R1 to R5), listed after the first eight. The review
of the first loop (L1 to L6), of the revised plan (V1 to V5), of the corners and
their repairs (C1 to C9, D1 to D5), and of the drawn divider (E1, E7) follow in their own
tables.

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
     - logic bench: band_search (target 2.4 to 3 bands either side of code 16,
       eight start phases) and the cold-start cases at 195, 200 and 205 MHz. The
       model's cold start (lock_us) at 195, 200 and 205 MHz. The 0.25 MHz sweep
       of the model's cold start is not built (listed).
   * - 3
     - A lock test of one count in 64 cycles accepts a railed loop 42 MHz off,
       and a dead oscillator hangs the search.
     - Blocks the logic bench
     - Lock needs the wide flag low for 64 cycles and the running count
       difference within +-1; a zero count or a search ending at a bank end
       sets cal_fail.
     - logic bench: dead_oscillator, bank_short_20mhz, bank_short_60mhz (lock
       never asserts, cal_fail set), relock (band override while locked); the
       Icarus reset test with the divider clock stopped (logic_reset).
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
     - model bench: bw_mhz and pm_deg at every corner from the measured Kvco,
       Icp, R, C1, total C2, loop delay and the T/2 lag; pump bench:
       vctrl_cap_pf and ref_to_pump_ns.
   * - 6
     - One pass of q, ib, qb trims against untrimmed neighbours, and a residual
       detector offset settles the spacings at 90 +- 1.5 d.
     - Costs the stretch row
     - 6-bit trims, round-robin tracking until every code has reversed twice,
       chop of paths and capacitors, d within 0.3 deg.
     - logic bench: detector_offset, trim_code_limit, stuck_comparator and
       drift_in_ready; qdiv bench: quad_trimmed_deg after the RTL's search on the
       measured curves at every corner and over 10 samples. The model's 1000-draw
       trim run is not built (listed).
   * - 7
     - RC averagers in the detector carry a 3.2 GHz ripple that the comparator
       samples at a fixed phase.
     - Costs margin
     - Integrate over whole logic-clock periods, compare, reset.
     - qdet bench: qdet_phase_sensitivity_deg (0.032 deg at tt). The bench runs
       outside CI, and the detector does not work at ss_hot (listed).
   * - 8
     - A transistor trim search at 6.4 GHz takes hours and times out in CI.
     - Blocks the quadrature rows
     - Split the qdiv bench: short runs with codes stepped, the search on those
       curves, one last transistor run at the final codes.
     - qdiv bench: curves, the RTL's search through Verilator and the trimmed
       run, with qdiv_cpu_s at every corner and sample. make trim-search is
       written and not run yet (listed).
   * - R1
     - Decisions paired with chop low and high disagree anywhere within the
       detector offset, so the pair carries no information there and the trim
       either never ends or walks all three phases to one side (2.25 deg on
       i to q for a 1.5 deg offset).
     - Costs the quadrature row
     - Run the whole search once with chop low and once with chop high and
       keep the mean of each phase's two codes. Bench and model carry the two
       offsets apart, never their average.
     - qtrim searches and tracks in a chop-low and a chop-high pass and keeps
       each code's mean (logic bench). The qdiv bench carries the six chop
       offsets apart with --detector, outside CI; in CI the offsets are 0
       (listed).
   * - R2
     - Nothing shows the divider dividing at 6.24 or 6.56 GHz, so a divider
       that fails above 6.5 GHz at ss_hot passes every row and the loop sticks
       at the rail.
     - Blocks lock at 205 MHz
     - The qdiv bench runs at 6.24, 6.4 and 6.6 GHz at every corner, fails on a
       wrong divide ratio and prints the worst quadrature and duty.
     - qdiv bench at 6.24, 6.4 and 6.56 GHz at every corner and sample, with the
       divide-ratio check; the model's cold start at 195, 200 and 205 MHz.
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
     - qtrim's tracking in ready (logic bench drift_in_ready); vvar falls with
       temperature (vco bench drift_mhz); the model's drift run
       (drift_vctrl_min_v, drift_vctrl_max_v). vctrl still leaves the window
       (listed).
   * - R5
     - A trim code stuck at 0 or 63 never reverses, so the trim either never
       reaches ready or reports ready with a large error.
     - Blocks ready
     - Bound the tracking rounds; a code at its limit or without two reversals
       freezes the codes and sets a trim-fail status bit. Both cases go into
       the logic bench.
     - logic bench: trim_code_limit and stuck_comparator set trim_fail within
       the 24-round bound.


Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The 40-cycle all-transistor run costs 30 to 40 CPU-minutes a corner, so CI
       would not fit 120 minutes on 2 cores.
     - Blocks landing
     - CI's transistor run is 12 cycles started in lock, run beside the
       settling run in its own folder; the settling deck drops the probe wave.
       The 40-cycle run is make lock.
     - loop bench: fit_cpu_s, transistor_cpu_s, settling_cpu_s and loop_cpu_s
       at every corner; the CI time in the README. The whole CI of 3c94849
       took 159.1 CPU-minutes and 31.8 minutes on 8 cores; that of 25b8d7e
       took 201.0 CPU-minutes and 39.4 minutes, over the 180 (listed).
   * - L2
     - The fit deck is not the top, so the top runs 0.1 % slow at the fitted
       voltage and lock_correction misses at ff_cold (0.837).
     - Costs lock_correction
     - The fit runs on the top's own deck and the preset is checked in the
       quiet cycles against 0.02 %.
     - loop bench: quiet_error_pct and correction_ratio at every corner.
   * - L3
     - osc_fit has no DC current on vctrl and a hand-typed divider delay and
       capacitance.
     - Costs model agreement
     - The fitted oscillator takes the vctrl capacitance, DC current and the
       ck_i-to-div delay measured at the corner in the same script.
     - loop bench: agreement_pct at every corner, met since every top run
       starts its tank around the tank's running level
       (doc/failures/loop-agreement-after-merge.md), and since the sense run
       adds the pump's slow load to the model (loop-agreement-ff-cold.md).
       make long-run on 39e61a1: 150 whole-top cycles at ss_hot against the
       model, agreement 9.58 %, settled at +0.6 ps (doc/loop.md).
   * - L4
     - The vco and qdiv benches use stand-ins for their neighbours.
     - Hides corner failures
     - The vco bench hangs qdiv with its loads on the tank and takes vbp and
       vvar from the bias cell; the qdiv bench drives a replica of the
       oscillator's own tank at the corner.
     - vco and qdiv benches at every corner and at the crossings
       (doc/corners.md).
   * - L5
     - The loop settles at -20 ps at tt and -48.5 ps at ss_hot.
     - Costs lock
     - The div edge reaches the pfd slower than the reference, and the up
       switch delivers more charge than the down switch. The pfd now has
       matched input buffers with a loaded reference side
       (doc/failures/pump-static-offset.md). The vctrl leak is not the cause.
     - pump bench (benches/pump.py): static_offset_ps, cp_mismatch_pct and
       leak_ua at every corner and over five samples; static_offset and
       static_offset_mismatch rows. The settling run drives div through the
       divider's own buffer, so it sees the pfd's skew as the top does
       (doc/failures/loop-held-ss-hot.md).
   * - L6
     - README figures came partly from a superseded pump.
     - Misleads
     - The README table comes from one whole signoff run of the committed
       tree.
     - README, against that run's spec/table.md.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Tracking on chop pairs never moves inside the detector offset, and
       tracking on single decisions freezes early.
     - Costs trim_fail or the 2 deg row
     - Two tracking passes, chop low and chop high, each to two reversals
       within 24 rounds, and each code's mean.
     - logic bench: detector_offset, detector_offset_residual (a listed
       miss), trim_code_limit, stuck_comparator; qdiv bench over 10 samples.
   * - V2
     - A 12-cycle run cannot start in lock with the logic live from reset.
     - Costs lock_correction
     - Warm start from the code_in pins, pump enabled after four quiet
       reference cycles.
     - logic bench warm_start and the reset test with warm high. The CI
       transistor run uses bench sources for the codes and the enable, since
       the logic through d_cosim took it past 20 minutes; pll.py whole runs the
       top with the logic (listed).
   * - V3
     - Half a band step, one count and 20 MHz of drift need more than the
       vctrl window reaches.
     - Costs lock over temperature
     - A smaller bank with even steps (about 18 MHz near 6.4 GHz at tt), a
       wider varactor, and vvar from a replica over an rhigh tap that falls 80
       to 149 mV from -40 to 105 C (doc/failures/vco-drift-margin.md).
     - vco bench: drift_mhz and drift_margin_mhz at every corner; the
       drift_margin row is met, with the least room at ss_hot. The model's
       drift run prints whether vctrl stays in the window.
   * - V4
     - A transient per band or trim code pays the start each time.
     - Costs CI
     - Band and trim codes step in time within one transient after a single
       start.
     - vco_cpu_s and qdiv_cpu_s. The vco bench reads each code over two
       periods after its settling and takes about 200 to 260 CPU-s a run
       (doc/failures/vco-bench-cpu.md).
   * - V5
     - A 5 % pump match fills the held window.
     - Costs lock
     - Static offset within 20 ps from a 2 % match and under 0.4 uA of leak.
     - pump bench: static_offset_ps, cp_mismatch_pct and leak_ua at every
       corner and sample. The leak once read was the varactors' start-up
       current; settled it is under 0.002 uA (doc/failures/pump-leak-settling.md).
       Mirrors at twice the area give the match. The pfd's flip-flops set
       most of the spread over samples; its own flip-flops at four times the
       kit width hold the five samples within 20 ps
       (doc/failures/pump-offset-samples.md).

Review of the corners and of its repairs
----------------------------------------

The tree that ran the logic, the model, the trim and every corner was read again as at a
design review (C1 to C9), and the fixes were read once more by a reviewer who had only the
specification and the revised plan (D1 to D5). C2, C3, C4 and the retiming of C9 concern
rows that three recorded attempts have not met, so they are built once the whole
specification stands, and D2 and D3 with them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In ready the background passes step the live codes once with chop low
       and once with chop high. With the ss_hot offsets the outputs sit at
       1.59 deg through one pass and 3.50 deg through the other, and jump by
       about four codes at each pass change.
     - Costs quad_trimmed in ready
     - See D1.
     - logic bench background_tracking: chop offsets of +-0.4 deg and 3 ms of
       drifting phases in ready, worst spacing error 0.54 deg against its
       1.10 deg bound, no code step larger than one; the committed qtrim
       before the fix failed it at 1.66 deg with a nine-code jump
       (doc/failures/trim-background-single-chop.md). background_lock_loss
       and background_reset cover a loss of lock and a reset inside a pair.
   * - C2
     - The qdiv bench reads the detector's capacitors on B-source copies of the
       phases, without latch_cmp, and the qdet bench feeds it from a hand copy
       of the buffer. The comparator's 2.8 mV sigma is in no sample.
     - Hides quad_trimmed misses
     - The trim curves deck hangs qdet and latch_cmp on the divider's own
       phases and takes each balance point from comparator decisions, in every
       sample. The qdet bench is fed by the committed buffer.
     - Not built. It waits until the whole specification stands, since
       quad_trimmed at ss_hot and quad_trimmed_mismatch have three recorded
       attempts. signoff/pending (qdet_mismatch) says what the bench reads
       today.
   * - C3
     - Each fixed stack sets its own pulse width, so under mismatch the
       detector reads -4.3 to +3.3 deg with either chop. At ss_hot each pulse
       is 36 to 41 ps and the gain falls to 6.8 mV/deg.
     - Blocks quad_trimmed_mismatch
     - One stack with chop exchanging its pickers, or fixed stacks sized to the
       budget, every pulse edge switched from the spine with at most one stage,
       the detector powered down between decisions. See D2.
     - Not built. It waits until the whole specification stands (qdet rows
       and quad_trimmed_mismatch, three recorded attempts each).
   * - C4
     - The trim reaches -8.7 and +7.8 deg at tt, +6.3 late at ss_hot and +3.6
       at ss, -40 C, 1.14 V against a spread of 2.7 deg, and 13 of 1000 draws
       end in trim_fail.
     - Costs trim_fail on 1 to 2 % of parts
     - Reach of at least 4.5 spreads both ways at every corner and crossing,
       by spending power in the first two buffer stages or trimming off the
       output driver.
     - Not built. It waits until the whole specification stands
       (review_fault_6_trim_convergence, three recorded attempts).
   * - C5
     - Trap at 3 ps reads every oscillator 0.12 % (1.25 counts) low. The pump
       bench's lock run at 8 ps ran its tank 40 to 50 MHz low.
     - Costs osc_low at a crossing
     - Frequencies that a row or the model's band decisions use are corrected
       by w^2 sum(h^3)/(12 sum(h)) over the run's own time points. The pump
       bench's lock run uses 3 ps, the step of the band search that presets it. See D5.
     - tests/test_warp.py: an ideal LC tank at 3 and 1.5 ps within 0.02 % of
       its analytic frequency after correction, and 0.121 % low before it.
       A 0.75 ps run of the vco bench at tt agreed with the corrected 3 ps
       run within 0.018 % (doc/failures/vco-trap-warping.md). osc_low,
       osc_high and the own row band_bottom at every corner in CI, and at the
       four crossings (make crossings).
   * - C6
     - With true frequencies the lowest band at tt with bcs passives is above
       6.24 GHz, so the model's cold start at 195 MHz ends in cal_fail.
     - Costs cold_start at a crossing
     - Every bank capacitor 6.9 % larger, the fixed capacitor from 7.617 to
       7.709 um square and the varactor from 13.2 to 13.5 um. The own row
       band_bottom holds the lowest band at vmid at 6.2275 GHz or below.
     - vco bench: band_bottom at every corner in CI, and 6.2225 GHz at tt
       with bcs passives (make crossings). The model's cold start at 195 MHz
       reaches ready there (lock_us 6.76). The wider steps leave drift_margin
       at -0.50 MHz at ss, -40 C, 1.14 V, which is listed
       (doc/failures/vco-bank-bottom.md).
   * - C7
     - The 'tool:' row for the passive crossings was not true: a configuration
       with its own corners runs them through signoff sim.
     - A hand check where signoff serves
     - benches/crossings.toml defines the four crossings as its own corners
       and `make crossings` runs every block bench there. benches/passives.py
       and the 'tool:' row are gone.
     - doc/corners.md, "Crossings of this tree", every figure from one make
       crossings run.
   * - C8
     - A clean-clone run failed when the loop bench at ff_cold passed its
       20-minute limit on a slow host, and CI took 185 to 201 CPU-minutes.
     - Blocks every landing
     - See D4.
     - The clean-clone CI run of e68d513 on a quiet 8-core machine: 119.1
       CPU-minutes and 22.6 minutes of wall time, the longest bench run the
       loop bench at ff_cold in 10.4 minutes, minutes = 30 on every bench that
       sets it. With the drawn divider the run of 4877766 took 176.4
       CPU-minutes and 33.0 minutes, the loop bench at ff_cold 14.95 minutes
       (README, Results; ci_cpu stays pending). Faults aim at short benches:
       the bank-bit swap runs with --release and a pump fault in every run
       (doc/failures/ci-budget.md). The loop bench keeps its fits one run a
       point, since a stepped fit read 200 ppm off
       (doc/failures/loop-stepped-fits.md).
   * - C9
     - The phase margin is 56.2 to 57.2 deg at the corners, 54.84 deg at ss,
       -40 C, 1.14 V, and about 55.6 deg at ss_hot for a 205 MHz reference;
       only 200 MHz was printed.
     - Costs phase_margin at a crossing
     - pm_deg and bw_mhz are the worst over the 195, 200 and 205 MHz lock
       points. The retiming of div on ck_i waits with D3.
     - model bench: pm_deg and bw_mhz over the three lock points at every
       corner in CI and at the crossings. At ss, -40 C, 1.14 V pm_deg is
       54.26 deg at 205 MHz, which is listed.
   * - D1
     - Shadow codes never reach the detector, so every background pass runs
       its 24 rounds and sets trim_fail.
     - Sets trim_fail on every part
     - In ready the decisions are taken at the live codes with chop
       alternating, each phase counts its decisions, and a code moves by one
       at a count of +-4. Only a code at 0 or 63 sets trim_fail in ready.
     - See C1.
   * - D2
     - A 25 ps picker cannot match to 0.26 ps, and a 3-sample check passes a
       0.6 deg detector in 14 to 22 % of seed sets.
     - Makes C3's budget unreachable
     - Each picker's delay times its relative spread within 0.15 ps at
       ss_hot, and a 30-sample qdet run as a make target.
     - Not built, with C3.
   * - D3
     - Retiming div on ck_i samples the ripple at an arbitrary phase, and a
       stop on the gated ck_i can leave div unchanged.
     - Breaks the fine count and the loop delay
     - Retiming in cascade, the last flop on the ungated ck_i, with dummies on
       the other phases, and the setup margin printed.
     - Not built, with C9's retiming.
   * - D4
     - 180 CPU-minutes become 252 on a host 40 % slower, and an 18-minute run
       becomes 29.5 minutes against a 30-minute time-out.
     - Blocks landings on a slow host
     - At most 150 CPU-minutes on a quiet machine and every bench run within
       15 minutes, with minutes = 30.
     - See C8.
   * - D5
     - A transient preset from corrected curves runs 0.121 % slow at 3 ps, six
       times what the quiet cycles allow.
     - Costs lock_correction and agreement
     - Rows and band decisions use true frequencies, and a transient preset
       from the model or compared with it uses the curve warped at its own
       step.
     - The loop bench's fits run at its transistor run's 3 ps step, and the
       quiet cycles hold the divider period within 0.02 % of the reference's
       (0.0034, -0.0051 and 0.0131 % at tt, ss_hot and ff_cold). The vco and
       model benches correct their readings over their own time points.
       lock_correction and model_agreement at every corner in CI.

Review of the drawn divider
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ss, -40 °C, 1.14 V the extracted phase buffers swing 0.2 V and
       tspc_div16 never counts.
     - Blocks lock
     - Class-A front stages, less wire on coupled nodes and outputs.
     - qdiv_cold_swing, qdiv_cold_duty, qdiv_cold_count in CI; make crossings.
   * - E7
     - At ss_hot qdet misreads the divider's own phases, and the trim ends
       2.65° off.
     - Misses a row
     - None kept after three attempts.
     - quad_trimmed_own_phases in CI (bench qdiv_own).

E2 (the core's feedback crossing), E3 (the bank's top and the search's shortfall at its
ends), E4 (the CI budget held in units of a reference deck), E5 (the transistor loop's
gain) and E6 (the pump bench's oscillator gain) are not built yet and stand in
signoff/pending.
