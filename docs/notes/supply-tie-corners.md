# supply TIE: 14.05 ps at ff, over the 12 asked; the header's gate tracking sets it

**Seen** (the `supply` bench, `signoff sim signoff/tmp_supply.toml supply --corner C`, a
configuration copy of this helper's own; 2026-12-22; docs/notes/supply-bench-cost.md, runs 8, 9
and 10): added TIE of CLKOUT at 4 GHz for 5 mV peak of 100 MHz ripple on the one supply of DCO,
bias and buffers:

| corner | tie_pp_ps | ring (OUTP) | buffer | VBP follows (mV of 5) | header Vsg moves | header Vsd moves | ring rail moves | header Vds, least | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 11.126 | 11.126 | 0.208 | 4.738 | 0.332 | 4.448 | 0.691 | 296.6 mV | final_tt, commit d41899c |
| ss, 125 C | 11.812 | 11.742 | 0.346 | 4.589 | 0.431 | 3.938 | 1.091 | 220.4 mV | final_ss, commit 2287688 (11.804 with a 30 ns settle, commit 88a6a62) |
| ff, -40 C | 14.052 | 14.290 | 0.396 | 4.801 | 0.297 | 4.570 | 0.638 | 360.2 mV | final_ff, commit d41899c (14.051 with a 10 ns settle, commit 0292a8a) |

(moves: the 100 MHz tone's peak, rippled run less clean run.) The row supply_tie (at most 12 ps)
is met at tt and ss and missed at ff; the stretch row (6 ps) is missed at every corner. The design
review's hand decks (R25) read 11.8, 12.1 and 14.9 ps; the bench reads lower at every corner,
0.5 to 0.8 ps of which is the line that R25's reading removed alone (docs/notes/supply-line-fit.md:
the line-alone figures are 11.647, 11.954 and 14.839 ps), the rest not traced (R25's deck held
fine 128 of the eight-bit code, where the bench finds its own code near 4 GHz). As a supply gain,
TIE_pp = 2 Kvdd Vr / (2 pi fm f0) gives 2.80, 2.97 and 3.54 GHz/V against the 3.0 that 12 ps
allows (the architecture, section "Budgets: Supply"). The ring carries it all; the buffer adds
0.2 to 0.4 ps, partly against it.

**Cause, measured.** The header's gate does not follow the supply closely enough at 100 MHz: VBP
follows 4.74 of the 5 mV at tt, so the header's gate-source voltage moves 0.33 mV peak. A copy of
the tree with the 2 pF Ct of dco_bias (VDD to VBP) made 20 pF, nothing else changed (/tmp/exp_ct,
`signoff sim signoff/tmp_supply.toml supply_short --corner tt --out /tmp/supply_runs/exp_ct20`,
commit d41899c's scripts, 2026-12-22 21:46 to 21:50 UTC; the short form, which reads 11.100 ps on
the clean tree): VBP follows 4.910 mV, the gate-source voltage moves 0.090 mV, and tie_pp_ps falls
to 3.392 ps (ring 3.340, buffer 0.053), while the header's drain-source voltage moves 4.779 mV,
more than before. The TIE thus follows the gate's tracking error nearly in proportion (0.33 to
0.09 mV, 11.1 to 3.4 ps); the header's output conductance, with its drain-source voltage moving
4.4 to 4.8 mV, leaves 3.4 ps at most (about 0.5 ps by the 6 pF run below).

**What would cut it** (for the bias redesign; no cell was changed here): VBP tracking VDD closer at
100 MHz: a larger Ct from VDD to VBP (20 pF: 3.4 ps at tt, inside the 6 ps stretch), or less
capacitance from VBP to ground and the ring rail (the header's gate-drain and the output branch's
drain) against it, or a lower impedance at VBP (more current in the output diode). ff, the
corner that misses, with the same copy (`signoff sim signoff/tmp_supply.toml supply_short --corner
ff --out /tmp/supply_runs/exp_ct20_ff`, 21:50 to 21:55 UTC): tie_pp_ps 5.811 ps (ring 5.838,
buffer 0.222; the long form on the clean tree 14.051), VBP following 4.894 mV, the gate-source
voltage moving 0.106 mV. Ct's size, its area and what else on VBP moves with it are the bias
redesign's to choose. With 6 pF at tt (/tmp/exp_ct6, `... supply_short --corner tt --out
/tmp/supply_runs/exp_ct6`, commit d41899c's scripts, 21:55 to 21:59 UTC): 7.729 ps (ring 7.525,
buffer 0.135), VBP following 4.785 mV, the gate-source voltage moving 0.223 mV. Over the three
runs at tt (2, 6 and 20 pF: 0.332, 0.223 and 0.090 mV; 11.100, 7.729 and 3.392 ps) the TIE lies
near a straight line in the gate-source move, 31.9 ps a mV, which meets zero move at about 0.5 ps
(a line through three points, not a run): the share of the header's output conductance and of
the other paths at tt is about that.
