# Trim cannot reach the worst mismatch draws

**Seen.** In the model's trim over 1000 mismatch draws at tt, 23 draws with an ideal
detector and 28 with detector offsets within ±0.3° end with trim_fail, one code at 0 or
63, and a quadrature error of up to 3.49° (`make trim-draws`, model run on the divider's
trim curves from the schematics).

**Cause.** The draws take an edge spread of 1.94°, fitted to the codes on which the qdiv
bench's ten mismatch samples settled, so each phase's offset against i has a spread of
2.7°. The trim reaches −8.2 to +6.9° from code 32 at tt, which is 2.5 to 3 of those
spreads, and the failing draws carry 6.1 to 10.8° on one phase.

**Fix.** None in the model or the logic, which report these parts as they should. The
trim loads of qdiv need more range on the late side (or less mismatch in the divider)
for the failures to become rare. The draws that pass all end within 0.92°.

**Run.** `make trim-draws` (build/trim_draws.log), 1000 draws with seed 1.
