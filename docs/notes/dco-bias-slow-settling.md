# DCO bias: VBP settled for tens of nanoseconds after every disturbance

**Seen.** In the tuning-curve decks the band steps at the deck boundaries (bands 7 to 8, 15 to
16, 23 to 24) came out 30 to 40 MHz off their neighbours at tt, and the major fine carry (127 to
128, two segments of one deck) read +18 MHz at ss instead of about +1 MHz. A start-up waveform at
ss showed VBP still creeping 0.5 mV/ns 25 ns after the ramp. Runs: `dco` bench at tt and ss
(first version of dco_bias, VBP on the multiplier's own diode).

**Cause.** The header gate (VBP, 2 pF to VDD plus 1.4 pF of header gates) was the beta
multiplier's own diode node. Inside the multiplier's positive loop its resistance is many times
1/gm, so VBP relaxes with a time constant of tens of nanoseconds; the running ring kicks it
through the header's gate-drain capacitance each time its rail moves (start, band or fine change).
The decks started measuring before it settled; in the loop it would be a slow frequency tail after
every code change.

**Fix.** An output branch: M10 (4 x M1) copies the multiplier current into a separate composite
diode (M11, M12) whose gate is VBP, outside the loop: VBP's resistance is 1/gm of a 240 uA diode
and it settles in about a nanosecond. The decks also run a 6 ns prelude at the first code before
measuring. After the fix the band steps are smooth across deck boundaries and the fine carry
reads +0.79 MHz at tt. Cost: three devices, and a higher Kvdd (M10's drain follows VDD), which
dco-kvdd-bias-branch.md fixes.
