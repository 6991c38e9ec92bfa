Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (read from the plan and the specification, nothing
simulated at the time). Each case below was checked against the design as it now stands; all
four held for the plan as written. Status is as of the first whole-loop issue.

1. Loading R_R for zero phase error cancels the half-period lock point
-----------------------------------------------------------------------

With an integer FCW, loading R_R so that phiE = 0 makes the loop hold whatever eps the first
conversion happened to read, so the lock point lands anywhere, including on a DCO edge where flop 1
of the input stage is metastable every cycle.

*Fix:* the phase detector loads R_R = R_V - floor(eps): only whole periods are cancelled, phiE
starts between -1/2 and +1/2, and the loop itself moves eps to 1/2 (rtl/pd.sv). The logic's bench
loads at a 2.30-period window and checks the residue; the behavioural loop settles at eps 0.51
after 128 cycles, and the transistor loop at the typical corner holds eps near 0.5 (README).
*Status:* fixed.

2. Ring counters reset while the ring is not
--------------------------------------------

Clearing the two ring counters at an arbitrary ring position leaves the counter on the middle
stage one count ahead of the decoder's expectation for about a quarter of power-up states; every
read through that counter is then off by a whole ring cycle.

*Fix:* the gated ring has a reset (RSTN, with EN low) that forces the canonical state s_r = 23,
half way round the longer arc between the two counting edges, while the same RSTN clears both
counters (spice/gro.sp, cells/gro_cell, cells/gro_cnt). The first read after reset decodes to 23
(TDC design runs, docs/notes/tdc-*.md). *Status:* fixed; the sign-off TDC bench starts every run
from this reset rather than from several power-up ring states.

3. LOCK cannot clear when REF stops
-----------------------------------

When REF stops, RT and so CKR stop, the REF-clocked watchdog stops too, and no flop of the logic
sees another edge: LOCK would stay high while the DCO drifts.

*Fix (in part):* the DCO edge counter brings out its free-running top bit, DIVO = CKV/64
(spice/cnt6.sp), as the clock of a timer that REF edges restart and that clears LOCK on time-out.
The timer belongs to the lock detector and watchdog, which are not built yet. *Status:* not built
yet, listed in signoff/pending.

4. The fine range cannot hold lock over the allowed supply range
----------------------------------------------------------------

After band search the target can sit half a band step from the mid fine code; a 35 mV supply fall
and a few degrees of heating after lock then push FINE to its end, LOL sets and the PHY's clock
sweeps through the bands.

*Fix (in part):* the DCO's bias was changed to a self-cascoded branch (supply sensitivity 0.41 to
0.89 GHz/V statically) and the fine range set to 1.8 to 2.5 band steps; the `dco` bench now moves
VDD by 35 mV and the temperature by 3 C at the band nearest 4 GHz and prints the margin: +11.9 MHz
at tt, +40.7 MHz at ss, -10.6 MHz at ff (docs/notes/dco-fine-range-drift.md). *Status:* still
open at ff, listed in signoff/pending; a ninth fine bit or a bias flatter over temperature is the
next step.
