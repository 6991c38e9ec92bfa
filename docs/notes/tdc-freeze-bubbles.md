# GRO: frozen states that are no ring state (design failure, fixed)

**Seen.** After the pull-up was made stronger (tdc-gro-rise-fall.md), nearly every frozen state
read in the tdc bench was no valid ring state: 67 of 86 reads of seed 101 at ss showed a run of
four equal neighbours (for example `0101010101010101010101111010101`).

**Cause.** ENB (headers) reached mid-rail 8.4 ps after EN (footers) when the ring stopped: the
9-fin headers load ENB half as much again as the footers load EN, and ENB's driver was the same
size. In those 8 ps only pull-ups work, and the nodes ahead of the front, already rising through
their skip inputs, cross mid-rail: a bubble of ones.

**Fix.** ENB pre-driver 6 fins and driver 18 fins (EN: pass gate 4, driver 12). At ss, nominal:
ENB reaches mid-rail 0.3 ps before EN at the stop and 1.0 ps after it at the start; tt: -0.5 and
+0.65 ps; no invalid frozen state in 86 reads of seed 101 (run build/tdc/q, ss, mismatch).
A skew of +2.3 ps already gave one invalid state in four (variant with an 8-fin pass gate).
The margin is small: in the full run at ss (build/tdc/full), run 1 of seed 202 still read 2 and
seed 404 read 4 frozen states that are no ring state, of about 280 reads each (seeds 101 and 303:
none). The bench counts each as a wrong code; the row does not pass while they occur. Open:
a freeze that stops pull-ups and pull-downs in the same instant whatever the driver mismatch
(one enable polarity per stage, or a shorter skip that moves fewer nodes at once).

**Since (attempt 2).** Under mismatch the skew reached 3 to 7 ps (tdc-freeze-skew.md); a sharper
enable gate and a cross-coupled EN/ENB pair bring its spread over seeds to about 1 ps. The code is
now read as the logic reads it, by a population count (a bubble costs steps, not a ring cycle);
the bench counts bubbles and the largest frozen-less-running difference separately.
