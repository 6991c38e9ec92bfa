# supply: the header's gate followed a 100 MHz ripple to 95 %, which set the added TIE

**Seen.** The `supply` bench (design review R25; docs/notes/supply-tie-corners.md) on the PTAT bias:
added TIE 11.13 ps at tt, 11.81 at ss, 14.05 at ff (limit 12), all in the ring; at tt VBP follows
4.74 of the 5 mV, the header's gate-source voltage moves 0.33 mV and its drain-source 4.45 mV. On
the flat bias with the same 2 pF Ct (`signoff sim signoff/iwagro.toml supply --corner ff`, a copy of
commit a33b1cb with the bench merged, 2026-12-22 21:48 to 22:02 UTC): 10.24 ps at ff, VBP 4.86 mV,
Vsg 0.23 mV, Vsd 4.69 mV.

**Cause.** At 100 MHz VBP sits between the bias diode's conductance and Ct (both to VDD) and the
capacitance from VBP to the ring rail and to ground (the header's gate-drain capacitance, the
output branch's drains): the tracking error is about that capacitance over the admittance to VDD.
The TIE follows the header's Vsg move almost in proportion: on copies of the PTAT design, short
form at tt, 2 pF 0.332 mV and 11.10 ps, 6 pF 0.223 mV and 7.73 ps, 20 pF 0.090 mV and 3.39 ps
(the supply bench's own runs, docs/notes/supply-tie-corners.md); the header's output conductance
is some 0.5 ps of it.

**Fix.** Ct 10 pF (was 2), from VDD to VBP, in dco_bias. Short form on the flat bias (a copy of
commit 301e4ec's design, 2026-12-22 22:13 to 22:17 UTC): 4.70 ps at tt (VBP 4.874 mV), 6.91 ps at
ff (VBP 4.867 mV). The long form at every corner: below.

**What it costs.** The bias's output now takes longer to settle from a supply ramp: the output
branch's current (about 180 uA) slews VBP down across 10 pF. At ss, -40 C (a copy of the `dco`
bench's start-up deck run to 60 ns, KICK released at 11 ns as before): VBP reaches 0.35 V at
26.4 ns, the ring rail 0.30 V at 29.4 ns, 0.37 V (88 % of its 0.42 V running) at 34.4 ns and
0.40 V at 38.1 ns; the ring, left to itself after KICK fell, ran from 25.8 ns (against about 11 ns
with 2 pF). With 10 pF the dco bench's start-up deck, KICK released 9 ns after the ramp as before,
found no running ring in its window (ss and ff at -40 C): KICK now falls 33 ns after the ramp, so
that it still outlasts the bias's start (design review R6). For the product: RSTN must be held for
some 40 ns after VDD reaches its range (KICK is high through reset and four REF cycles after it);
a power-on reset is far longer.

**Runs with 10 pF.** `signoff sim signoff/iwagro.toml supply --corner C` on commit 301e4ec,
2026-12-22 22:22 to 22:35 UTC, three at once: 5.122 ps at tt, 5.581 at ss, 7.325 at ff (limit 12;
the 6 ps stretch met at tt and ss, missed at ff), VBP 4.877 / 4.879 / 4.870 of the 5 mV, the
header's Vsg 0.125 / 0.121 / 0.140 mV and Vds 4.72 / 4.60 / 4.70 mV, the ring rail 0.29 / 0.40 /
0.33 mV, the buffer's share 0.08 / 0.28 / 0.15 ps; 11.60 to 11.79 CPU-minutes a run. The same
figures to the last digit in the CI rehearsal of commit 25b3754 (2026-12-22 from 22:40 UTC), where
the header-tracking fault read 156.9 ps on supply_tie_short. The `dco` bench with KICK released
33 ns after the ramp started the ring at all nine points there (R6). At ff what is left is mostly
the header's drain-source move (4.70 mV) through its output conductance and the ring's own supply
path; the stretch at ff is not attempted yet.
