# qdiv: trim range at ff_cold

**Seen.** At ff_cold the trim covers only -5.5 to +4.9 deg on q, ib and qb (code 0 and code 63 against code 32), 0.166 deg a code. At tt the same bank covers -8.1 to +7.0 deg at 0.24 deg a code and at ss_hot -9.7 to +6.5 deg at 0.256 deg a code. The plan budgets a range of +-8 deg for an untrimmed error of up to 6 deg at 3 sigma.

**Cause.** The bank is a set of cap_cmim loads on the output of the last buffer stage, so each code adds a delay of about the added charge over the stage's current. At ff_cold the stage is strongest and the caps are at their bcs value (0.9 times typical), and the same code moves the phase by two thirds of what it does at tt.

**Fix.** Not fixed. No row is missed: the mismatch rows run at tt, where the range holds, and the untrimmed error at ff_cold without mismatch is 0.09 deg. A part at ff_cold with more than about 5 deg of untrimmed skew on one phase would end at a code limit and set trim_fail. A larger bank would widen the range at every corner and add output load and power, so it wants the drawn divider's parasitics first.

With the output stage at P/N 1.65 (doc/failures/qdiv-duty-ss-cold.md) the range at ff_cold is -5.8 to +5.3 deg at 0.176 deg a code, and at tt -8.7 to +7.6 deg at 0.260 deg a code.

With the bank unit at 2.74 x 2.5 um and the self-biased output stage (doc/failures/trim-reach-mismatch.md, second attempt), ff_cold reads -9.7 to +8.8 deg at 0.294 deg a code, which is past the plan's +-8 deg.

**Run.** qdiv bench through `signoff sim signoff/cooqclk.toml qdiv --corner ff_cold` and the same at tt and ss_hot, curve lines of the run log (schematic).
