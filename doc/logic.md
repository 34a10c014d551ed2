# Control logic

The control logic (`rtl/`, top module `ctrl`) starts the loop, picks the oscillator
band, watches lock and trims the quadrature error. It runs on the logic clock lclk,
the reference divided by 2 (97.5 to 102.5 MHz), and every flop resets
asynchronously. The only clock crossing is the divider's edge count, kept in Gray
code in the div domain and read through a two-flop synchroniser.

| File | Contents |
|---|---|
| `rtl/ctrl.sv` | top: sequencer, register block, output overrides |
| `rtl/div_count.sv` | Gray counter on div and the synchronisers for it and the stage outputs |
| `rtl/band_search.sv` | windowed fine count and the 5-bit band search |
| `rtl/lock_detect.sv` | lock qualification and loss of lock |
| `rtl/qtrim.sv` | quadrature trim engine |
| `rtl/ctrl_cosim.v` | ctrl with one input and one output vector for ngspice d_cosim |

## Sequencer

After reset the sequencer goes through the states below. The outputs are registered,
so they change one clock after the state does.

| State | Cycles | pd | preset | en | cnt_en | Leaves when |
|---|---|---|---|---|---|---|
| START | 1 | 1 | 1 | 0 | 0 | always, to QUIET if warm is high, else to BIAS |
| BIAS | 48 | 0 | 1 | 0 | 0 | the bias has had 0.48 µs |
| PRESET | 32 | 0 | 1 | 0 | 0 | vctrl has sat at vmid for 0.32 µs (to QUIET under a band override) |
| SEARCH | 184 or 220 | 0 | 1 | 0 | search | the search ends, to HALT if it failed |
| QUIET | 2 | 0 | 0 | 0 | 1 | two logic cycles (four reference cycles) with the pump off |
| TRACK | | 0 | 0 | 1 | 1 | lock qualified and trim settled (READY), or lock lost (PRESET) |
| READY | | 0 | 0 | 1 | 1 | lock lost (PRESET), or the trim fails (TRACK) |
| HALT | | 0 | 1 | 0 | 0 | reset or a restart through the control register |

A restart written to the control register sends any state but START back to PRESET.
HALT is where a failed band search ends. It sets cal_fail and keeps the pump off, so a
dead oscillator or a bank that cannot reach the target never hangs the logic.

### Warm start

While reset is held with warm high, the band and trim pins already show band_in and
the three stored trim codes, with the bias on, vctrl not preset, the pump off and the
divider running. At the first clock after release the sequencer takes the codes in
and goes straight to QUIET. The divider runs from
the first cycle, the pump is enabled after the two quiet logic cycles, and the trim
starts its two tracking passes from the loaded codes without a search. This is how
the loop bench starts its 12-cycle transistor run in lock, and how a PHY that kept its
codes through a power-down relocks.

## Band search

One measurement window opens cnt_en for 32 logic cycles (64 reference cycles), closes
it, and waits four cycles for the synchronised count to be still. The fine count of
the window is

    count = 16 * (div edges) + (stage before) - (stage after)

where the stage word {s3, s2, s1, s0} counts down once for every ck_i edge. One count
is one ck_i period, 6.25 MHz at the oscillator, and the target is 1024. The stage
difference must be taken with its sign. Taking it mod 16 counts one divider edge
twice whenever the stage word ends higher than it started (for example from 1 down
through 0 to 14 in three edges).

The band bits are set from the top. A higher code lowers the frequency, so a window
whose count is above 1024 keeps its trial bit. After five windows the search has the
highest code that still runs fast (c) and, in most cases, has already measured c + 1.
Otherwise a sixth window measures the missing one, and the search keeps whichever of
c and c + 1 is nearer 1024. A search takes 184 or 220 logic cycles (1.8 or 2.2 µs),
including the first settling wait.

cal_fail is set by a window count of zero (dead oscillator or divider), by band 31
still counting above 1024, or by band 0 still counting below it. The count of the last
window is readable in the register block.

## Lock detection

The lock detector keeps a reference count (two a logic cycle) and subtracts the
synchronised divider count. While tracking, that difference must stay within one of
where it started. A move of two (a cycle slip during pull-in) restarts the
qualification from the new value. Lock is declared once the difference has held for
384 logic cycles and wide has been low for the last 32 cycles (64 reference cycles).
The long hold is needed because a loop railed 20 MHz from its target slips one count
every 1.6 µs, and a shorter hold could qualify it between two slips.

Once locked, a move of two in the difference or wide high on four samples in a row
(eight reference cycles) is a loss of lock, and the sequencer returns to PRESET and
searches again.

## Quadrature trim

The trim engine (`qtrim`) steers the trim codes of q, ib and qb (code 32 matches the
fixed load on i, a higher code makes the phase later). It uses the detector with sel
selecting B = q, ib or qb in turn and takes late = cmp XOR chop. Every change of sel,
chop or a code spoils the integration window it falls in, and cmp shows a window two
edges after the window closes, so the engine takes a decision four cycles after each
change.

1. Search. Each code in turn goes through a 6-bit successive approximation from 32,
   once with chop low and once with chop high (the other codes are back at 32 for
   each), and the codes start tracking from the mean of the two results.
2. Tracking. A chop-low pass steps q, ib and qb round-robin by single decisions, one
   code step each, until every code has reversed twice. The pass keeps the sum of each
   code's last two values. A chop-high pass repeats this from the same start, and the
   codes become the mean of the two passes.
3. Background. In READY the engine keeps following temperature drift at the live
   codes, as described below.

A pass that runs 24 rounds without every code reversing twice, or ends with a code at
0 or 63, freezes the codes and sets trim_fail. The sequencer then stays in TRACK with
ready low until a restart. A detector offset that chopping swaps (late flips at +d
with chop low and at -d with chop high) cancels in the mean. A residual that is common
to both chops (late flips at +r in both) does not cancel. It moves the spacings by up
to 3r, with r in degrees of B lateness.

Note that each pass balances the codes at its own offset, so a chop offset d puts
the ib phase of a pass up to 4d, and the q and qb phases up to 3d, from where the mean
will end. With d = 0.5° the ib code of one pass sits up to 2° (8 codes) from its mean, and
a part whose mismatch already uses most of the ±7.7° range can reach code 0 or 63 in
one pass and report trim_fail.

### Background tracking

Once the sequencer is in READY, the codes on the trim pins are never moved to a
single chop's balance point. The engine takes one decision every 1024 logic cycles
(10.24 µs with a 200 MHz reference) at the live codes, in the order q with chop low,
q with chop high, ib low, ib high, qb low, qb high, so the two decisions of a pair
are taken back to back. Each decision adds a vote to its phase, +1 for early and -1
for late. When the votes of a phase reach +4 or -4 its code moves up or down by one
and the votes restart from zero. A pair that splits (early with one chop, late with
the other) adds nothing. A move can only come at the end of a pair and needs at least
two agreeing pairs, that is two rounds or 123 µs.

With detector offsets of +d and -d for the two chops, a phase is held still while its
lateness lies between -d and +d, and drift pushes it to the edge of that band before a
code moves. For example, with d = 0.4° and drift that makes q and qb late and ib
early, tracking holds the three latenesses at +0.4°, -0.4° and +0.4°, which puts every
spacing 0.4° off 90°. Earlier versions repeated both tracking passes in the
background instead. Each pass balanced all three phases at +d or at -d, which puts the
outer spacings 3d off, and the codes jumped by several steps at every pass change (see
the failure note on the background passes and single-chop balance points).

The dead band costs most when i drifts against the other three phases. The three
latenesses then all rest at the same edge, +d or -d, and since each lateness is the
difference of two neighbouring spacings, the spacings i→q and qb→i end 1.5d off 90°
(before a code step and the tracking lag). With the ss_hot chop offsets of about
±0.44° that is 0.66°, and a trim step and lag take it near 1°. This is above the 0.6°
that the plan budgets for the trimmed error but inside the 2° limit. The
background_tracking case drifts q and qb against ib, where the band costs about d, so
it does not show this direction.

In READY the only failure is a code reaching 0 or 63, which freezes the codes and sets
trim_fail. A phase whose pairs keep splitting is a good result, so there is no round
bound. The votes are cleared whenever the engine leaves the background (loss of lock,
restart, trim override) and when it enters it, so votes from before a relock never
move a code.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | logic clock lclk (reference / 2) |
| rst_n | in | 1 | asynchronous reset, active low |
| warm | in | 1 | warm start from the *_in pins, sampled at the first clock after reset |
| div | in | 1 | divider output, clock of the Gray counter |
| stage | in | 4 | {s3, s2, s1, s0} of tspc_div16 |
| wide | in | 1 | pfd wide flag |
| cmp | in | 1 | latch_cmp output |
| band_in | in | 5 | stored band for a warm start |
| trq_in, trib_in, trqb_in | in | 6 each | stored trims for a warm start |
| addr | in | 3 | register address |
| wdata | in | 8 | register write data |
| we | in | 1 | register write strobe, sampled on clk |
| rdata | out | 8 | register read data (combinational from addr) |
| pd | out | 1 | bias power-down |
| en | out | 1 | pump enable |
| preset | out | 1 | tie vctrl to vmid |
| cnt_en | out | 1 | divider count enable |
| band | out | 5 | band code |
| trq, trib, trqb | out | 6 each | trim codes |
| sel | out | 2 | detector select {sel1, sel0}, 0 when idle |
| chop | out | 1 | detector chop |
| ready | out | 1 | locked with band and trim settled |
| cal_fail | out | 1 | band search failed |
| trim_fail | out | 1 | trim failed |

In reset with warm low, pd and preset are high, en and cnt_en are low, the band is
16, every trim code is 32 and the flags are low. With warm high the stored codes are
on the pins instead, and pd and preset are low with cnt_en high.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | control | read, write | 0 band override, 1 trim override, 2 restart (write only, reads 0) |
| 1 | band | read, write | 4:0 band used under the band override (reset 16) |
| 2 | trq | read, write | 5:0 q trim under the trim override (reset 32) |
| 3 | trib | read, write | 5:0 ib trim under the trim override (reset 32) |
| 4 | trqb | read, write | 5:0 qb trim under the trim override (reset 32) |
| 5 | status | read | 0 ready, 1 locked, 2 cal_fail, 3 trim_fail, 4 trim done, 7:5 state |
| 6 | count low | read | 7:0 of the last window's fine count |
| 7 | count high | read | 3:0 are bits 11:8 of the last window's fine count |

A band override puts the band register on the band pins at once, and the sequencer
skips the search while it is set. A trim override puts the three trim registers on the
trim pins and holds the trim engine. When the override is cleared the engine starts
again with a search. The state field uses the encoding START 0, BIAS 1, PRESET 2,
SEARCH 3, QUIET 4, TRACK 5, READY 6, HALT 7.

## Logic bench

`python3 benches/logic.py` (bench `logic`, no corners) compiles `benches/logic_tb.sv`
with the RTL in Icarus (`iverilog -g2012`) and runs it, then runs the reset test. The
testbench closes the logic's loops around a behavioural model of the analog part,
evaluated once for every reference edge.

| Part | Model |
|---|---|
| oscillator | 32 bands from 6.99 GHz (band 0) down to 5.89 GHz (band 31) at vmid, 39 MHz a band at the top and 32 MHz at the bottom, Kvco 150 MHz/V, vctrl limited to 0.3 V to 0.9 V |
| pump and filter | 400 µA into 18.3 pF with the kick of the 11.4 kΩ resistor, no pump current past the ends of the vctrl window, vctrl held at vmid by preset |
| pfd | phase error in reference cycles, a cycle dropped past ±1, wide when the pulse exceeds 1 ns |
| divider | ck_i edges counted only while cnt_en (sampled on the reference edge) is high, div edges placed at their own times inside the reference period, stage outputs counting down as in tspc_div16 |
| quadrature | errors of 2.5°, -1.8° and 3.6° on q, ib and qb at code 32, 0.24° a code |
| detector | late flips at offset_low with chop low and at offset_high with chop high (0.15° and -0.05° by default), and a window that saw a change of sel, chop or a code gives a random cmp |

Each case checks itself and prints PASS or MISS. A settled loop must have its band
within half a band step and one count of the target, every spacing within 0.6° of
90°, vctrl off both rails and no fail flag.

| Case | What it does | Result |
|---|---|---|
| lock_195, lock_200, lock_205 | cold start, then 5 µs in lock | ready at 6.72, 6.92, 6.75 µs, bands 20, 16, 11, 0.26° |
| band_search | targets 3 and 2.4 bands either side of band 16, eight start phases each | 32 of 32 on a good band |
| warm_start | stored band and trims, vctrl at the lock voltage | pump on after two quiet cycles, no search, ready at 3.90 µs |
| dead_oscillator | no oscillation, then the oscillator back and a restart | cal_fail at 1.23 µs, halted, never ready, cleared by the restart, ready 6.43 µs later |
| bank_short_20mhz | band 0 at the top of vctrl 20 MHz short of the target, then the bank back and a restart | cal_fail at 3.03 µs on band 0, cleared by the restart, ready 6.43 µs later |
| bank_short_60mhz | band 31 at the bottom of vctrl 60 MHz above the target, then the bank back and a restart | cal_fail at 2.67 µs on band 31, cleared by the restart, ready 6.43 µs later |
| trim_code_at_limit | q error of -9.5°, beyond the trim range | trim_fail at 7.38 µs with q at 63, codes frozen, never ready |
| stuck_comparator | cmp stuck low | trim_fail at 7.38 µs, codes frozen, never ready |
| detector_offset | offsets of +0.5° and -0.5° (two steps) | ready at 7.88 µs, 0.14°, codes 21, 39, 17 |
| detector_offset_residual | offsets of +0.6° and -0.4° (two steps and a common 0.1°) | **miss**: ready at 7.75 µs, 0.72° against 0.6°, codes 24, 43, 20 |
| relock | band override three bands up while locked, then a restart | loss after 0.23 µs, no lock on the overridden band, relock 6.43 µs after the restart |
| registers | read back in READY, trim override, release | last count 1023, status and overrides as written, trim back after release |
| drift_in_ready | q +0.6° and qb -0.5° while ready | 0.70° right after the drift, 0.22° 700 µs later (last code step after 532 µs), ready held |
| background_tracking | offsets of +0.4° and -0.4°, then 3 ms of ready with q, ib and qb drifting by +1.5°, -1.0° and +0.5°, spacings checked on every logic cycle | worst 0.54° at 963 µs against 1.10°, 10 code steps of one code, codes 22, 40, 17 to 17, 44, 16, ready held |
| background_lock_loss | q stepped 1° early so that its votes reach +3, then the oscillator 100 MHz low between q's chop-low and chop-high decisions | loss 0.25 µs into the pair, relock on band 13 6.92 µs later, no code step in the next 260 µs (9, 8, 8 decisions) |
| background_reset | the same pair, then a reset between its two decisions | reset values at once, ready 7.51 µs after release, no code step in the next 260 µs (9, 8, 8 decisions) |
| reset_in_STATE | a reset in the middle of BIAS, PRESET, SEARCH, QUIET, TRACK, READY and HALT | reset values at once, ready 6.92 µs after the next release, in all seven |

The reset test (`benches/reset_tb.sv`) holds div and the stage outputs low, so the
divider clock is stopped. It counts every output bit of ctrl that is X or Z, and
rdata at all eight addresses, once in reset and once 20 cycles after release, with
warm low and with warm high. reset_unknown is the sum of the four counts.

The three background cases watch every logic cycle of READY. A decision shows on
the pins as a change of sel or chop, and the testbench counts them for each phase.
background_tracking checks that every spacing stays within 1.10° of 90° and that no
code moves by more than one at a time. The bound is 1.25d for the path of this drift
(q and ib reach their edges first, with qb's lateness at d/2, which puts the q to ib
spacing 1.25d off) plus, for each of the two codes a spacing spans, one trim step
(0.24°) and the 0.06° the phases drift during the two rounds a step takes. The two
other cases step q 1° early right after one of its pairs, so that the next pair votes
early twice and the following chop-low decision leaves q at +3. They check that no
code moves before its phase's fourth decision after the relock or the release, which
a vote kept from before would do at the first chop-low decision. A copy of qtrim that
keeps its votes over a loss of lock fails background_lock_loss in this way, with one
early code step (Icarus run in `build/logic_mutant` on a copy of qtrim without the two
clears, not kept in the tree).

The three cal_fail cases go on once the logic has halted. The testbench removes the fault, writes a restart to the control register, and checks that cal_fail is low and the sequencer in PRESET two cycles later, then waits for ready with the usual settled checks.

detector_offset_residual is a known miss and stays in the bench. The mean of the two tracking passes cancels only the part of the detector offset that changes sign with chop, so a common residual r moves the spacings by up to 3r. The rest of the miss comes from where the tracking passes stop. Each pass ends in a dither in which all three codes step together, a direction that the detector hardly sees, and in this case both passes stop more than a code above their balance points (see `doc/failures/trim-common-residual.md`, which also records two attempts on the reversal rule and the code mean). Its failed check counts into failures, so logic_bench fails on this tree.

Results of `signoff sim signoff/cooqclk.toml logic --corner tt --samples 0 --out
build/sim/logic_tt` (RTL simulation in Icarus, no corner). The fault row is
`python3 benches/logic.py` on a copy of `rtl/` and `benches/` with the patch applied
(`build/fault_copy`).

| Tree | failures | cases | reset_unknown | logic_cpu_s |
|---|---|---|---|---|
| this tree | 1 (detector_offset_residual) | 25 | 0 | 53.3 |
| with `tests/faults/logic_cal_fail_reset.patch` | 2 | 25 | 8 | 47.7 |

The 3 ms of background_tracking take about 30 of these CPU-seconds (34 CPU-s for the case
alone in Icarus, `build/logic_mutant/c1.vvp`), and CI pays them twice, once more for the planted fault.

The deliberate fault leaves cal_fail out of the sequencer's asynchronous reset, a slip
that the reset test catches. cal_fail and status bit 2 are unknown in reset and after
release, two bits in each of the four counts. In the testbench the same fault adds a
miss in reset_in_halt, where cal_fail stays high through the reset. `make logic-verilator` runs the same testbench in
Verilator, the simulator behind d_cosim, and prints the same 25 case lines.

## Lint, synthesis and d_cosim

`make lint-logic` runs `verilator --lint-only -Wall` on ctrl and on ctrl_cosim, both
clean, and a generic Yosys synthesis (`read_slang`, `synth -top ctrl`), which gives
2440 cells, 298 of them flip-flops.

`cooqclk.cosim.build_logic(folder)` builds ctrl_cosim.so with ngspice's vlnggen in the
given folder. The shim that vlnggen compiles masks bits with a plain int (`1 << bit`),
which loses bits 31 and 32 of our 33-bit vectors, so the clock never reaches ctrl. We
compile a copy with 64-bit masks, put on ngspice's sourcepath by a `.spiceinit` in the
build folder. `make cosim-order` builds the library and runs a known pattern through
it in ngspice (reset values, then a warm start from distinct band and trim codes),
which confirms that d_cosim takes the first node of each vector as its highest bit.
