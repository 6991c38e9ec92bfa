# TDC: with nominal transistors at ss the read of a frozen state is still a step off at some states (open)

**Seen** (the `tdcn` bench, nominal transistors at ss, first schedule, 2026-12-21 10:42;
rawfiles of the same decks kept in /tmp/tdcw/an and read with fr.tcl there). Sixteen
conversions of a 318.35 ps window, whose ring advanced 79.388 to 79.425 steps each (the
continuous phase, docs/notes/tdc-continuous-line.md), gave the codes
80 79 79 80 80 78 80 80 79 79 80 80 78 80 80 78: three codes of 78, 1.4 steps below the ring's
own advance, each followed by an 80. The read nonlinearity that the bench fits by ring state spans
-0.97 to +0.81 step (66 conversions, 32 states), where the free-running ring's own nonlinearity is
0.07 step. With the final schedule (intervals at 50 to 92 ps, fixed window 322.9 ps, ring advance 80.48
steps a conversion) a run at 11:23 gave 81 80 80 81 81 80 80 81 81 80 80 80 82 80 80 80 (read
nonlinearity -0.87 to +1.06 step, running sum 1.000 against the line), and the final run at 12:05
(the line's slope from the free run) 80 80 80 81 81 80 80 81 81 80 80 81 81 80 80 81 after an edge
test whose code lay 1.16 steps above the line (read nonlinearity -0.87 to +0.73 step, running sum
1.5 steps: the row tdcn_acc_error missed on the clean tree).

**Cause, as read from the waveforms.** Each code of 78 ends on a state the population count puts a
step below the state the ring reached (frozen 46 against 47 running at EN's fall; 44; 34 against
35). The frozen front spans four or five nodes part-way: at the read after conversion 36 (first
run) P13 0.64 V, P14 0.10 V, P15 0.51 V, P16 0.33 V, P17 0.29 V, with VDD/2 = 0.3325 V, P16 moving
from 0.32 to 0.34 V over the 400 ps after EN's fall. Which of those nodes lands on which side of
VDD/2 decides the count, so a frozen front reads up to a step either way from the ring's phase;
the next code carries the step back (the running sum telescopes), but a state read a step low
followed by a quantisation step in the same direction puts the running sum at a step. With
mismatch (docs/notes/tdc-ring-inl.md, tdc-attempt2-ss.md) the same read reaches two steps.

**What would close it.** A read that does not depend on where part-way nodes sit about one
threshold: a frozen front that settles to full levels after EN falls (a latch on each ring node
clocked by EN's fall, or a ring whose stages, when disabled, regenerate to a rail), or a decode
that weighs the nodes of the front by their levels. The TDC's circuits are the next issue's
(attempt 3 of 3); this issue judges the TDC as it stands.
