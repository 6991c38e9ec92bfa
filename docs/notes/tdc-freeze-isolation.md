# TDC: a frozen node shared charge with its own stage (attempt 3 of 3 on the TDC rows)

**Seen** (docs/notes/tdc-nominal-read.md). With nominal transistors at ss the read of a frozen
state was still a step off at some states: the fixed interval's codes came in pairs
(80 80 81 81 ...), the running sum reached 1.5 steps, and a node of the frozen front kept
moving for hundreds of ps after EN fell.

**Waveform read** (the `tdcn` bench's deck L at ss, nominal, its first 8 ns: the reset cycle and
four conversions, with every stage's inner nodes xn and xp saved; decks /tmp/a3exp/base.sp and
new.sp, 2026-12-21 22:17). gro_cell had its enable devices at the rails (a footer between the
pull-down inputs' node xn and VSS, a header between xp and VDD). When EN falls, the footer and
header open, but each front node stays joined to xn and xp through its own input devices, which
are part-way on while the front passes. The three nodes then share charge until they meet:
- conversion 1: P12 0.440 V at EN's fall, 0.456 V at the read, with xn 0.27 -> 0.46 V and xp
  0.64 -> 0.46 V; P11 0.373 -> 0.425 -> 0.409 V; P9 0.555 -> 0.600 V;
- conversion 5: P5 0.311 V (a 0 at VDD/2 = 0.3325 V) 3 ps before EN's fall, 0.375 V 10 ps after
  and 0.359 V at the read (a 1): the read moved a step after the ring had stopped;
- conversion 4: P20 0.333 -> 0.380 -> 0.361 V.
Frozen nodes moved by up to 60 mV after the freeze, towards a level set by the capacitance of
xn and xp, not by the ring's phase: which of the part-way nodes ends on which side of VDD/2 is
then not the order in which they crossed it. That is a read error of a step that the running sum
carries until the next such read.

**Fix.** The enable devices moved next to the output: VSS - inputs - xn - switch (EN) - P -
switch (ENB) - xp - inputs - VDD. When EN falls the switches cut P from xn and xp; only the
switches' own junctions stay on P. Same deck with the devices swapped (sizes unchanged): after
the freeze xn and xp go to their rails and P holds: P0 0.150 -> 0.169 V, P4 0.591 -> 0.602 V,
P2 0.458 -> 0.467 V from 10 ps after EN's fall to the read, no node crossing VDD/2 after 10 ps.

**The step.** The inner nodes now swing with P while the ring runs (the switches are on), so the
stage drives more capacitance: with the old sizes (inputs 4 and 5 fins, switches 6 and 9) the
step grew from 4.33 to 4.88 ps at ss (a free-run deck of the ring and counters alone, nominal,
/tmp/a3ring, which gives the `tdcn` bench's step to 0.001 ps). Sized again on the same deck:

| inputs n/p, switches n/p (fins) | step ps | after a rise / after a fall, ps |
|---|---|---|
| 4/5, 6/9 (at the rails, as built before) | 4.327 | 4.435 / 4.219 |
| 4/5, 6/9 (next to P) | 4.885 | 5.156 / 4.614 |
| 5/6, 8/12 | 4.396 | 4.847 / 3.944 |
| 5/6, 8/14 | 4.376 | 4.437 / 4.316 |
| 5/7, 9/12 (taken) | 4.289 | 4.292 / 4.286 |
| 5/7, 10/12 | 4.246 | 4.503 / 3.987 |

Taken: inputs 5 (n) and 7 (p) fins, switches 9 and 12: step 4.29 ps at ss, rising and falling
steps equal, ring current while running 0.40 mA against 0.31 mA (0.27 mW against 0.21 while the
ring runs, which is a fraction of each REF cycle). EN now drives 31 switches of 9 fins and ENB
31 of 12 (6 and 9 before); the drivers were left as they were: the `tdcn` run below gives skews
of -0.67 ps at the start and -0.93 ps at the stop (+0.44 and +0.33 before).

**Result on the `tdcn` bench** (`signoff sim signoff/iwagro.toml tdcn --corner ss`, nominal,
2026-12-21; build/signoff/iwagro.sim.tdcn/spec/tdcn/ss of the worktrees named):

| ring | step ps | ring INL (free run) | fixed-interval codes | running sum against the line | against its own advance | wrong codes | CPU min |
|---|---|---|---|---|---|---|---|
| as built (main at 01106fe, 22:14) | 4.326 | 0.07 step | 80 80 80 81 81 80 80 81 81 80 80 81 81 80 80 81 | 1.5 | 1.447 | 0 | 11.1 |
| switches next to P, 5/7, 9/12 (22:33) | 4.288 | 0.02 step | 79 80 80 79 79 80 80 79 79 80 79 80 79 80 79 79 | 1.0 | 0.689 | 0 | 9.9 |

The own row tdcn_acc_error (at most 1 step) is met on the clean tree for the first time.

**With mismatch** (the `tdc` bench at ss, 15 mV on every transistor). Seeds 101, 202, 303:
`signoff sim signoff/iwagro.toml tdc --corner ss` on commit 7ac4ea6 (the ring change alone), 22:43
to 23:27 UTC, folder /tmp/a3new/build/signoff/iwagro.sim.tdc/spec/tdc/ss; seeds 404 to 808: the
same command with IWAGRO_TDC_SEEDS="404 505 606 707 808" and three decks at once (a designing
run, no figure printed), /tmp/a3new2, 22:43 to 23:40. Attempt 2's figures in brackets: the
eight-seed run of 2026-12-21 11:41 (docs/notes/tdc-line-precision.md); its wrong codes below from
the eight-seed run of commit f2a39f6 (17:47, run T8 of the README).

| seed | ring INL, free run (step) | wrong codes | running sum against the line | against its own advance (attempt 2) |
|---|---|---|---|---|
| 101 | 0.93 | 18 | 2.5 | 1.87 (1.69) |
| 202 | 0.66 | 0 | 2.0 | 1.58 (1.64) |
| 303 | 0.75 | 9 | 7.0 | 1.40 (1.33) |
| 404 | 0.68 | 5 | 8.5 | 1.45 (1.81) |
| 505 | 0.84 | 4 | 4.0 | 4.18 (2.37) |
| 606 | 0.50 | 4 | 4.5 | 1.53 (1.31) |
| 707 | 0.70 | 3 | 1.5 | 1.40 (1.05) |
| 808 | 0.94 | 8 | 2.0 | 2.38 (2.11) |

Attempt 2's wrong codes were 16, 3, 6, 5, 13, 6, 5, 5: 59 in all against 51 now (seeds 404 to
808 as judged in the designing run of commit 8bcd2eb, 2026-12-22 00:48 to 01:27, /tmp/a3new2,
with the same decks and the judge of docs/notes/tdc-counter-mid-read.md). The line's
error (the offset's standard error 0.03 to 0.13 step a conversion, 2 to 8 steps over 64; seeds
303 and 404 lie 0.10 and 0.12 step a conversion from their own advance) dominates the running sum
against the line on most seeds (docs/notes/tdc-line-precision.md). Against the fixed interval's own
continuous advance, which is what the read and the quantisation leave, the figures stay at 1.4 to
2.4 steps, as at attempt 2; seed 505's 4.18 is not traced: from its 40th code on its codes run 84 82 82 over and over, 0.16
step a conversion above its own advance for some 24 conversions, and seven of its frozen states
are no ring state.
Every seed counts every ring edge. On seed 505 the first run's count showed 8 edges too many (CB
stepped 197 times for 189 rises of P15): a count read mid-ripple, not a counting error
(docs/notes/tdc-counter-mid-read.md); with the judge fixed, none.

**Why the rows stay out of reach (analysis, after three attempts).** A code is the difference of
two reads, so the running sum of n codes is the difference of the first and the last read, less
the ring's advance: it is bounded by the span of the read's error, which is the quantisation
(one step, half a step for a half-step window whose two phases alternate) plus the ring's
nonlinearity (each node's crossing time against the line). With the freeze now clean the read's
nonlinearity is the free-running ring's: 0.02 step with nominal transistors, where the running sum
stays within 0.69 step of the ring's own advance (tdcn), but 0.50 to 0.94 step under 15 mV of
mismatch, where it reaches 1.4 to 2.4. The mismatch moves each node's edge by its share of an
edge that spans several steps; in time that is about 4 ps whatever the skip or the device
flavour (docs/notes/tdc-ring-inl.md), and the step is held at or under 5 ps by design review R12,
so the ring's INL stays near 0.7 to 1 step and the running sum over a step. The same span puts
codes two steps from the rounded line (the wrong codes). Drawing each device as parallel
instances, each with its own draw, would average the offsets, but the specification gives every
transistor its 15 mV; that is not done. So tdc_wrong_codes and tdc_acc_error stay unmet with
their figures (signoff/pending); this is the third of three recorded attempts (attempt 1:
docs/notes/tdc-ring-modes.md; attempt 2: tdc-attempt2-ss.md).

**Cost.** The ring's decks run faster: seed 101's deck L 340.8 CPU-s and deck C 922.5 (24.0
minutes with deck P) in the run above, against 423.6 and 1,007.5 at commit f2a39f6; the three
seeds' decks 69.5 CPU-minutes at load 6 to 7 (71.7 with the bench's own Tcl).
