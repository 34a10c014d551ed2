# model: an extra divider edge at every window start

**Seen.** The first cold start of the model chose band 20 at tt and 200 MHz, where band 15
is nearest 6.4 GHz. The window on band 16 (6.3764 GHz, about 1020 counts) was read as
fast, and the vctrl then ran to the rail (hand run of the cold-start deck, tt, model).

**Cause.** The divider delay was written as the count phase less rate · tdiv. When cnt_en
rose, that phase jumped back by about three ck_i cycles, so div could fall and rise again
before the first real edge. The logic's Gray counter counted the extra edge, 16 counts at
a time.

**Fix.** The delay is a first-order lag on the count phase, which moves only forwards, and
a stopped count rests in the middle of a ck_i period instead of on an edge. The same deck
then chose band 15 and reached ready at 6.95 µs (hand run, tt, 200 MHz, model).
