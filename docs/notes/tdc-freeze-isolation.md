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

**With mismatch** (the `tdc` bench at ss): see below.
