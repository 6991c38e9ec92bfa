# model: ten small tones gave a scattered closed-loop response; each tone must swing more than a fine code

**Seen.** `model` at tt, FCW 16, the REF phase modulated by 23 tones of 0.01 DCO period (bins 2 to
24 of a 512-cycle record, 0.49 to 11.7 MHz): |H| read 1.18, 1.15, 1.04, 1.13, 0.91, 0.74, 0.86,
0.76 at 1.0 to 4.4 MHz, not a smooth curve; with 19 tones of 0.02 period the scatter was about
+-4 % (the run folders /tmp/iwagro-model/dev/bw_tt16). The discrete loop of the logic's note
(docs/notes/logic-loop-bandwidth-latency.md) gives 0.97, 0.82, 0.70 at 2.9, 3.9 and 4.9 MHz.

**Cause.** The fine code moves the DCO by 0.88 MHz a step at 4 GHz (1.1 MHz at 4.5 GHz). A tone of
a periods at f swings the DCO's frequency by 2 pi f a: 0.3 MHz for 0.01 period at 5 MHz, a third
of a code, so the loop followed each tone through the fine code's rounding, and the rounding error
(spread over every frequency) was as large as the tone. The noise floor between the tones of the
DFT was 0.04 to 0.27 against 2.56 for a tone.

**Fix.** Ten tones (1.95 to 10.7 MHz, bins 4 to 22 in steps of 2), each of amplitude 0.04 period
x (5 MHz / f): every tone swings the frequency by 1.3 MHz, more than a code, and the low tones,
which the loop follows, add little phase error (the phase error of the known loop under the
modulation peaks at 0.21 period, below the 0.25 of loss of lock; tests/model.test refmod-2). The
-3 dB point comes from a quadratic through |H| in dB at the two tones either side of it. The
`model` bench at tt (`signoff sim signoff/iwagro.toml model --corner tt`, run folder
build/signoff/iwagro.sim.model/spec/model/tt, the method as committed since d575c5b) then gives 4.81, 4.71 and
4.76 MHz at FCW 12, 16 and 18, against 4.85, 4.81 and 4.79 MHz for the discrete loop with the
model's own gains (FINE 4.5 DCO periods after REF), and |H| lies on the discrete loop's curve
within a few per cent at every tone below 8 MHz (model_response.png in that folder). With the same
tones the method reads the discrete loop's known bandwidth within 0.5 % (tests/model.test bw-*),
and within 1 % with a TDC quantiser added (bwq-*).
