# DCO: eight fine bits cannot hold the drift after lock at every corner

**Seen.** `dco` bench, drift check at the band nearest 4 GHz (supply moved 35 mV within
0.665..0.735 V, temperature 3 C, in the direction that adds): drift_margin_mhz -1.2 at tt and
-23.9 at ff with the first output branch of dco_bias (Kvdd 0.93, 1.40 GHz/V); after the
self-cascode branch (dco-kvdd-bias-branch.md) +11.9 at tt, +40.7 at ss and -10.6 at ff.
The fine range is 1.9 to 2.5 band steps at every corner, so R8's 1.6 holds; the fine step at
4 GHz is 0.84 (ff), 0.87 (tt) and 1.02 MHz (ss).

**Cause.** Issue 4, case 4: after band search the target lies up to half a band step from the
mid code, so the fine range must cover a band step plus twice the drift. Even at 0.8 to 0.9 GHz/V
the 35 mV take 30 MHz, the DCO gains 6 to 8 MHz/C (dco-tempco.md) and the band step is 105 to
115 MHz.
That asks for about 240 MHz of fine range, while the fine step must stay at or below 1 MHz at
4 GHz: with 255 steps the range cannot exceed 255 MHz at the corner with the largest step, and
the fine loads (MOS capacitance) give 20 % more Hz a step at ss than at ff.

**Fix taken.** Fine LSB 13 fin-units (6 fins on stage 1's pair, 7 on stage 3's) and band LSB
10 fF (was 11): tt fine step 0.87 MHz, range 1.82 band steps.

**Open then.** A ninth fine bit doubles the range at the same step and holds the drift with room;
it changes the DCO's and the logic's ports, so it was the lead's decision. A flatter bias
(dco-tempco.md) or a lower Kvdd would shrink the drift instead.

**Fix, second attempt (design review R22).** Nine fine bits, the upper four thermometer-coded in
15 units of 32 LSB, the lower five binary, on gate-switched loads of 2 fins a node an LSB
(docs/notes/dco-fine-load-threshold.md). The `dco` bench with the same drift (35 mV, 3 C) gives
drift_margin_mhz +70.6 at tt, +60.9 at ss and +106.5 at ff at the corners' own temperatures, and
+36.4 to +106.5 MHz at all nine points of the range rows; the fine range is 2.2 to 4.0 band steps
and the step 0.57 to 0.84 MHz at 4 GHz (docs/notes/dco-range-temperature.md, which names the
runs).
