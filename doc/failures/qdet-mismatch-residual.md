# qdet: residual under mismatch does not shrink with the switch and chain area

**Seen.** In the qdiv bench's mismatch samples the detector reads offsets of up to 4.4 deg that hardly change with chop (sample 1: +2.458, -3.719, -0.807 deg for sel 1 to 3 with chop low and +2.548, -3.550, -0.590 with chop high; sample 3: +2.965, -4.263, +3.321 and +2.828, -4.429, +3.198). Without mismatch the same deck reads +0.22 deg. The search then ends at 5.28 deg in sample 1 and 4.50 deg in sample 3, over the 2 deg row.

**Cause.** A stack keeps its own phase chain and its own lead and trail switches whatever chop does, so any difference in its pulse width survives the mean of the two searches. We expected the 1/2 um chain stages (d2, d3, lead and trail drivers) and the 2 um lead and trail switches to set it through their threshold mismatch, which falls as one over the root of the area. Doubling their width did not bring the residual down as that would predict, and in sample 3 it went up. Part of the kit's mismatch does not scale with area (a length spread of 2 nm on every device, 1.5 % of 0.13 um), which may be why a wider device of the same length matches little better, but the decisive devices are not yet known.

**Fix.** None kept. Each attempt was checked on the detector deck of the qdiv bench's tt samples with the edited netlist, where the same random draws fall on the same devices because only widths change. The table gives the offsets in degrees of B lateness for sel 1, 2 and 3.

| Attempt | Change | Sample | chop low | chop high | gain (mV/deg) | CPU-s |
|---|---|---|---|---|---|---|
| none | committed netlist | 1 | +2.458 -3.719 -0.807 | +2.548 -3.550 -0.590 | 19.2 | 70 |
| 1 | lead and trail switches 4 um | 1 | +2.838 -3.947 -0.450 | +2.949 -3.725 -0.160 | 17.7 | 78 |
| 2 | d2, d3, lead and trail drivers 2/4 um | 1 | +2.113 -2.541 -2.112 | +2.235 -2.288 -1.769 | 17.0 | 62 |
| 3 | attempts 1 and 2 together | 1 | +2.548 -2.320 -1.802 | +2.711 -1.965 -1.328 | 16.8 | 53 |
| 3 | attempts 1 and 2 together | 3 | +4.776 -4.379 +4.709 | +4.383 -4.779 +4.452 | 14.3 | 57 |

Attempt 3 lowers the worst offset of sample 1 from 3.72 to 2.71 deg but raises that of sample 3 from 4.43 to 4.78 deg, and it costs gain (14.3 mV/deg in sample 3, where ff_cold has only 10.4 against the 10 mV/deg row). The netlist was therefore left as it is. A probe with 0.26 um length on the chains and switches (same widths) lost the pulses altogether (gain 5.0 mV/deg, offsets of -60 deg), so longer devices need a chain re-tapered for the same stage delay. The next step is a topology in which chop also exchanges the stacks and chains that measure A to B and B to C, so that their width difference changes sign with chop like the offsets behind the stacks.

**Run.** The detector deck (detector.sp) that `signoff sim signoff/cooqclk.toml qdiv --corner tt --samples 3 --out build/sim/qdiv_samples` saved for samples 1 and 3, rerun by hand in ngspice with the qdet netlist edited as in the table and read with the qdiv bench's own window functions (schematic, tt, CPU as in the table). Runs that switched mismatch off for groups of devices (mm_ok=0) were also made, but the offsets of the groups did not add up to those of the whole sample, and switching it off on the first device of the netlist alone (the 3 um PMOS of i's input stage, which sets no measured edge) moved sel 2 and sel 3 by 1.5 and 1.8 deg. The kit's random draws then most likely move to other devices, so those runs are left out.

**In CI.** The clean-clone CI run of 3c94849 ran all 10 qdiv samples with the measured
offsets: the trimmed error reads 1.50 to 7.38 deg (9 of 10 over 2 deg), and samples 4 and
7 end with trim_fail, so qdiv_trim_done_mismatch misses as well.
