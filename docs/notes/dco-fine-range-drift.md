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

**Open.** A ninth fine bit (FINE8, one more binary unit of 256 LSB) doubles the range at the same
step and holds the drift with room; it changes the DCO's and the logic's ports, so it is the
lead's decision. A flatter bias (dco-tempco.md) or a lower Kvdd would shrink the drift instead.
