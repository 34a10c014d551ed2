# qdiv layout: the trim capacitors in the kit's MIM generator

**Seen.** The schematic's bits 4 and 5 were single MIM capacitors of 1.14 x 40 um and 1.14 x 80 um. Magic's cap_cmim generator stops at 30 um and drew the 80 um one at 30 um ("Capacitor length must be <= 30.0"). At the trim bank's 1.14 um width it also drew no TopVia1 at all, so the top plate floated and Magic flagged "MiM contact width < 1.14".

**Cause.** The generator shrinks the top-plate contact by its default surround, which leaves 0.74 um at w = 1.14 um, too small for one via. Its length limit is its own, below the kit's rules.

**Fix.** Bits 4 and 5 are now two and four 1.14 x 20 um units in parallel in the schematic (xschem/qdiv.sch), about 0.6 and 0.8 % more capacitance than the single plates through the extra perimeter. The bank's caps are drawn with `cap_surround 0`, which places one column of TopVia1 and keeps the extracted width at 1.14 um.

**Run.** Magic DRC and signoff's drc and lvs on the phase buffer alone, then on the whole qdiv (extraction of the drawn block).
