Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (read from the plan and the specification, nothing
simulated at the time). Each case below was checked against the design as it now stands; all
four held for the plan as written. Status is as of the issue that completed the logic (the
first cut's repairs), with the runs named in each case.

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

*Fix:* the gated ring has a reset, TRST, that holds EN low and forces the canonical state s_r = 23,
half way round the longer arc between the two counting edges, while it clears both counters
(spice/gro.sp, cells/gro_cell, cells/gro_cnt). Since design review R15 the 0-nodes are pulled down
by an nfet and the 1-nodes up by a pfet, and TRST comes from a REF-clocked synchroniser in the
logic and is released in REF's low phase (docs/interfaces.md, section TDC reset). *Status:* fixed;
the `tdc` bench starts every run from this reset and releases TRST at points across the EN-high
window (design review R15).

3. LOCK cannot clear when REF stops
-----------------------------------

When REF stops, RT and so CKR stop, the REF-clocked watchdog stops too, and no flop of the logic
sees another edge: LOCK would stay high while the DCO drifts.

*Fix:* the DCO edge counter brings out its free-running top bit, DIVO = CKV/64 (spice/cnt6.sp),
as the clock of a timer in the watchdog (rtl/wdog.sv) that REF edges restart and that clears LOCK
and sets LOL on time-out. The logic's self-checking bench stops REF while locked: LOCK cleared
254 ns after REF's last edge (at most 600 ns asked by the bench), LOL set, and the loop relocks
when REF returns (`signoff sim signoff/iwagro.toml logic --corner tt`, 3804 checks, 0 failures).
*Status:* fixed in the logic; the transistor loop has not been run with REF stopped.

4. The fine range cannot hold lock over the allowed supply range
----------------------------------------------------------------

After band search the target can sit half a band step from the mid fine code; a 35 mV supply fall
and a few degrees of heating after lock then push FINE to its end, LOL sets and the PHY's clock
sweeps through the bands.

*Fix:* the DCO's bias was changed to a self-cascoded branch, and the fine bank now has nine bits
(the upper four thermometer-coded in 15 equal units, the lower five binary; design review R22):
fine range 2.2 to 4.0 band steps, fine step 0.57 to 0.84 MHz at 4 GHz. The `dco` bench moves VDD
by 35 mV and the temperature by 3 C at the band nearest 4 GHz and prints the margin (own row
fine_drift_margin): +36.4 to +106.5 MHz at all nine points of the range rows (tt, ss, ff at -40,
25 and 125 C; docs/notes/dco-range-temperature.md names the runs), and the behavioural model's
drift run at FCW 18 moves FINE by 14 codes of 511 with LOCK held (`model` bench at tt).
*Status:* fixed; the row is judged at every corner and temperature end in CI.
