# model: the bandwidth figure carries a numerical scatter of a few per cent (open)

**Seen.** To bring the `model` bench toward its 12 CPU-minutes, a trial took the R8 drift run and
the DCO's supply-gain deck (which only that run needs) out of the sign-off run, so that the
behavioural loop decks ran with the model DCO's supply gain at 0 instead of 7.03e-2 GHz/V
(`signoff sim signoff/iwagro.toml model --corner tt` and `--corner ss` in a worktree of that
trial, 2026-12-21 14:35 to 15:11 UTC, load 1.0 to 2.6). The supply in those decks is held at its
nominal value either way (within 1.1e-16 V), so the loop is the same loop. Yet the bandwidths
moved: at tt 4.9906 / 5.3427 / 4.4310 MHz against 4.9960 / 5.2553 / 4.4267 (FCW 12 / 16 / 18;
-0.11, +1.66, +0.10 %), at ss 5.2922 / 4.3416 / 4.4312 against 5.5215 / 4.3089 / 4.3409 (-4.2,
+0.76, +2.1 %). The lock times were the same to their digits.

**Cause, as read from the runs.** A nonzero supply gain adds a term to the Verilog-A DCO's
equations and an entry to the solver's matrix, and the solver places its time steps a little
differently: 162 points against 158 in the first 2 ns of the FCW 16 deck, a DCO phase difference of
2.3e-4 period. By the first conversions (62 ns) that difference has put one TDC code a step apart,
and from there each run follows its own, equally valid quantisation path; the logic's own
calibration moved with it at FCW 12 and 18 (KNORM 661.50 against 665.75). The bandwidth is read
from the loop's response to ten reference phase tones over about 3 us, and the TDC's quantisation
on that path is part of what it reads.

**What it means.** The row bandwidth (3.5 to 6.5 MHz) is met by at least 0.8 MHz either way, but
its figure is good to a few per cent, not to its four printed digits: any change to a deck that
moves the solver's steps can move it by that much. A longer tone record, or the response averaged
over several quantisation paths (reference phase offsets), would narrow it, at a cost in CPU time
that the bench, already over its budget (signoff/pending), does not have now.

**Taken.** The trial was not kept: the `model` bench stays as it was (drift run included), and is
not in the sign-off while it is over its budget (18.1 CPU-minutes at tt nearly alone; the trial
15.8 at tt and 17.5 at ss; docs/notes/model-cost.md).
