# TDC: the ring's nonlinearity under mismatch is about 1.2 steps peak to peak (open)

**Seen.** `tdc` designing runs at ss (seeds 101, 404 and 505, 8 conversions a sweep point, run 1,
build/signoff/iwagro.sim.tdc/spec/tdc/ss/tdc/line_*.raw of 2026-12-20): with every other finding
repaired (counters, reset, skew, decode fold, flop 1) one or two codes in forty still lay two
steps from the ideal code, and errors against the line had an rms of 0.67 to 0.82 step where a
perfect first-order quantiser gives 0.41. An earlier run of the same kind (seed 303, before
flop 1 and the decode changed) read for the ring's analog position instead (the nodes' part-way
progress summed about the front): the ring ran as the line says, within about 0.5 step a
conversion, while its digital codes lay up to 2.3 steps off: the error is in the read of the
frozen state, not in the ring's phase.

**Cause, measured.** The free-running ring (the `tdc` deck's free-run cycle, 2 ns, all VDD/2
crossings of P0..P30; decks /tmp/iwagro-tdc/dnl/r*.sp, l*.sp, s*.sp, nominal nr.sp):

| ring | seeds | step | largest DNL | INL peak to peak |
|---|---|---|---|---|
| rvt, nominal transistors | - | 3.79 ps | 0.10 step | 0.12 step |
| rvt (as built), 15 mV mismatch | 101, 404, 505 | 3.80 to 3.82 ps | 0.78 to 0.84 | 1.23 to 1.33 steps |
| lvt input devices | 101, 404, 505 | 3.27 to 3.29 ps | 0.56 to 0.85 | 1.03 to 1.15 steps |
| slvt input devices | 101, 404 | 3.00 to 3.01 ps | 0.56 to 0.74 | 1.07 to 1.09 steps |

Nominal, the steps are even to 0.1 step, stages 0 and 15 included (the loads of R16 are alike).
With mismatch each step moves by some 0.3 step rms: in the multi-path ring a node's edge lasts
about six steps (the skip input starts it early), and a 15 mV offset on any of the three devices
that drive it moves its VDD/2 crossing by some 5 % of that edge. The offsets are drawn at 15 mV on
every instance whatever its width, so wider devices do not help; lower threshold flavours help
little. The read's nonlinearity is the ring's INL; a code is the difference of two reads, so it
can lie up to the INL's span plus a quantisation step from the line. The running sum of codes
telescopes to the difference of two reads: it is bounded by the same span, not by the 1 step of
an ideal first-order quantiser.

**Reduced.** The INL in steps is roughly the mismatch's share of an edge times the number of
steps an edge spans, so a shorter skip helps, at the price of a larger step. Same free-run decks,
the skip input taken from stage i-5 instead of i-7 (decks k5*.sp, k3*.sp; nominal and seeds 101,
404):

| ring | step | INL peak to peak (101, 404) |
|---|---|---|
| skip 5, rvt | 5.05 ps (over R12's 5 ps) | 0.90, 0.67 |
| skip 3, rvt | 7.54 ps | 0.58, 0.60 |
| skip 5, lvt inputs (as built now) | 4.33 ps | 0.81, 0.55 |

The ring is now skip 5 with lvt input devices (headers, footers and reset devices stay rvt, so the
frozen node's leak is unchanged): step 4.33 ps at ss, INL 0.55 to 0.81 step on two seeds.

**What would close it.** An INL span below about 0.5 step on every seed. In ps the INL stays near
4 ps whatever the skip (1.25 x 3.8, 0.8 x 5.05, 0.6 x 7.5): with the step capped at 5 ps by R12,
the timing spread of the ring's edges under mismatch must itself shrink. Not tried: each ring
device drawn as several parallel instances (each its own offset: the 15 mV model then averages as
a wide device does), at a cost in simulation time the bench cannot afford today; a lighter ring
node (its 1 fF wire is the largest load). How the specification's "threshold offset of 15 mV
sigma" applies to a multi-fin device (per instance, as now, or scaled with the device's area) is a
question for the lead: it sets this finding's size.
