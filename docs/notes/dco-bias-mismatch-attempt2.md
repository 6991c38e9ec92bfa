# DCO bias under threshold mismatch, attempt 2: the replica loop, a wider band bank, supply compensation

**Outcome: landed.** The four own rows range_mm_high, range_mm_low, range_mm_high_hot and
range_mm_low_hot are met on this design, and `dco-bias-mismatch` is off the open list. Attempt 1
(the note "DCO bias under threshold mismatch, attempt 1") left two things: the supply row at ss
and two of six seeds at ss, 125 C. Its branches were lost with the session's checkout, so the
design was built again from that note's tables.

**CI rehearsal** (`.ci/run` on a clean clone of commit 8a842c6, 2026-12-23 from 18:51 UTC, 29 min
22 s, SIGNOFF OPEN): range_mm_high 5.3066 GHz and range_mm_low 2.1115 GHz at tt, range_mm_high_hot
4.7115 GHz at ss 125 C, range_mm_low_hot 2.8824 GHz at ff 125 C, no seed missing; every `dco` row
at the nine points (least f_high 4.7835 GHz at ss 125 C, greatest f_low 2.6263 at ff 125 C, least
overlap 29.74 %, least drift margin 54.95 MHz, both at ss -40 C); supply_tie 3.603 / 6.396 /
3.412 ps; supply_tie_short 3.583 ps; `model` and `cnt` met at every corner; five of six faults
caught, header_tracking a listed miss (below).

## What changed (cells and benches)

- **dco_bias** is attempt 1's candidate C at 1.6 times the replica: MA1/MA2 32/64 pmos_slvt,
  MB1/MB2 6/13, M1 nmos_rvt 20 fins, Mf nmos_lvt 32, Md pmos_slvt 6, the stack M3 to M5 (nmos_slvt
  3000 fins each), R2 3.74 kOhm, the start-up M7 to M9 with M8 sensing A, Ct 10 pF from VDD to VBP.
  The sink Mx1/Mx2 is new: two 1-fin nmos_lvt in series from A to VSS, gated by VDD. R1 is
  3.30 kOhm, up from 2.87, because of it. The header in **dco_stage** is 266/532 pmos_slvt a slice.
- **dco_band**: a unit of 14 fF in place of 12, and a fixed load of 90 fF in place of 95.
- **scripts/lib/dco.tcl**: dco::nodeset guesses all of the new bias's nodes.
  **bench/dco_run.sp**: `rshunt=1e12`.
- **scripts/lib/modelmeas.tcl**: the `model` bench's DCO windows are 2.7 ns (the probe's), not
  1.5 ns.
- **scripts/supply.tcl**: the ripple starts at 1 ns, when VBP's hold opens.
- **tests/faults/header_tracking.patch**: the same bug (Ct to VSS), on the new schematic.

## Runs, in order (`signoff sim signoff/iwagro.toml BENCH --corner C [--at temp=T]`, 2026-12-23)

**1. The loop at 1.6 (16:51 UTC, band unit 12 fF, fixed 95 fF).**

| run | f_high / f_low GHz | dco_mm least f_high / greatest f_low | seeds missing |
|---|---|---|---|
| dco ss 125 C | 4.6798 / 1.6403 | - | - |
| dco ff 125 C | 7.3946 / 2.8070 | - | - |
| dco_mm ss 125 C | - | 4.6070 / 1.7966 | 0 of 6 |
| dco_mm ff 125 C | - | 7.1532 / **3.0980** | **1 of 6** (seed 404, 8.79 mA against about 7.2 to 7.6) |

Here the high end at ss passed where attempt 1's k = 1.6 branch had missed 2 of 6. The
per-instance draws follow the netlist's device order, which is not that branch's, so the seeds
are other dice. Now the low end at ff missed.

**2. More range: the bank.** The ratio of f_high to f_low had to grow, since the two ends at
risk (the top at ss, 125 C, the bottom at ff, 125 C) are both worst when hot.
- A unit of 13 fF (16:55 UTC): f_low at ff 125 C fell to 2.6885 GHz and the greatest seed to
  2.9719 (0 of 6 missing); overlap 32.42 % at ss -40 C.
- Then 14 fF with a fixed 90 fF (16:58 UTC):
  - f_high at ss 125 C 4.8221 GHz, f_low at ff 125 C 2.6038;
  - dco_mm least f_high at ss 125 C 4.747 GHz, greatest f_low at ff 125 C 2.8838 (0 of 6 each);
  - overlap 30.40 % and drift margin 70.6 MHz at ss -40 C, the least of the nine points.
- Run with it (17:02 to 17:16 UTC, eight at once):
  - `supply` at tt, ss and ff: 0.272, 5.895 and 0.496 ps;
  - `cnt` at ff: top 7.623 GHz, settle margin 107.6 ps;
  - `model` at tt and ff, and at ss once its windows were longer (below): lock time 1.2015 to
    1.2020 us at each.
- Later the same day (17:30 UTC): `dco` at the other six points, every row met; `dco_mm` at tt
  least 5.2388 / greatest 2.1242 GHz (0 of 14); `supply_short` 0.27 ps; `cnt` at tt and ss met.

**3. The model bench's windows.** Its DCO deck read each band in the deck's default window of
1.5 ns. Band 24 at ss, 125 C now runs near 1.8 GHz, and the window held one whole period only:
"dco: the window holds 1 period(s) only". The open item `model-window` had seen the same at
doubled wire loads. The windows are now the probe's 2.7 ns: 3.5 periods at 1.3 GHz, below the
slowest band anywhere (1.39 GHz, ss at -40 C). The bench cost 7.2 to 7.3 CPU-minutes a corner.

**4. A regression the model showed: the loop lost lock in the supply drift at ss.**
- The `model` bench's supply-drift run (design review R8: 35 mV over 250 cycles) at ss:
  - "LOCK DID NOT HOLD", the phase error reaching 32 periods;
  - the DCO's supply gain read -0.284 per volt at ss, -0.191 at tt and -0.101 at ff;
  - the flat bias gave +0.003, -0.099 and +0.088 a volt.
- Cause, from a DC deck of the bias with the header into a rail held at 0.40 V (a tool of this
  session):
  - the loop holds the header current nearly flat against VDD (+0.08 per volt at tt 25 C,
    +0.34 at ss 125 C);
  - so nothing offsets the ring's own fall with VDD any more. The fine bank's loads take
    their gate level from VDD.
  - The flat bias's current rose with VDD and offset it.
- The specification names a supply-compensating bias, so the bias is one again:
  - Mx1/Mx2, gated by VDD, sink from A a current that rises with VDD;
  - the loop then raises the replica's, and so the header's, current.
- One fin of rvt or lvt alone overcompensated: in the DC deck +0.53 and +0.45 per volt at tt,
  with the DCO's gain estimated positive at ff.
- Two lvt fins in series, with R1 raised to 3.30 kOhm to keep the currents:
  - header current +0.41 per volt at tt 25 C, +0.63 at ss 125 C, +0.36 at ff -40 C;
  - nominal currents 4.90 / 5.27 / 5.79 mA at tt -40 / 25 / 125 C, 4.20 / 4.52 / 4.99 at ss,
    5.84 / 6.28 / 6.88 at ff;
  - so +18 % from -40 to 125 C.
- On the `model` bench (17:55 to 18:03 UTC):
  - supply gain +0.021, -0.123 and +0.118 per volt at tt, ss and ff;
  - the drift run kept LOCK at all three: largest phase error 0.025, 0.130 and 0.177 period;
  - lock time 1.2015 to 1.2020 us, bandwidth 4.48 to 5.00 MHz.
- The same design:
  - `dco` at ss 125 C: 4.7835 / 1.4997 GHz, overlap 40.32 %, drift margin 67.65 MHz;
  - `dco` at ff 125 C: 7.6203 / 2.6265 GHz;
  - `dco` at ss -40 C: overlap 30.25 %, drift margin 53.7 MHz;
  - `dco_mm` at ss 125 C: least f_high 4.7115 GHz, 0 of 6 missing;
  - `dco_mm` at ff 125 C: greatest f_low 2.8824 GHz, 0 of 6 missing;
  - `cnt` at ff: top 7.776 GHz, settle margin 95.8 ps, RT slack 57.7 ps.
- The supply row costs:
  - the sink's gate takes the 100 MHz ripple directly, so supply_tie rose: 3.608 ps at tt
    against 0.272, 6.39 at ss (within 12, not the 6 of the stretch);
  - supply_short 3.606 ps.
  - A low-pass in the sink's gate would keep the compensation for drift and leave the ripple
    out. Not tried.

**5. Operating points under mismatch.** Seed 1414 (run 2), and seed 404 after the change, found
no operating point at tt in `dco_mm`: gmin and source stepping failed, "singular matrix" at the
fine loads' internal nodes. Hand copies of the failing decks:
- A guess for every node of the bias (the stack, the replica's and MB's middle nodes) cured
  1414, but not 404.
- `rshunt=1e12` (1 TOhm from each node to ground, 0.7 pA at 0.7 V) cured 404.
- With rshunt, all 26 decks of tt, ss 125 C and ff 125 C found their operating point. Eight
  of them needed source stepping.
The DCO deck template now carries rshunt. The new bias's loop makes the first Newton steps
harder than the old bias did.

**6. The supply bench's start.** `supply` at ff stopped: "no rippled edge within a quarter period
of the first clean edge after the anchor". The deck's first 3 ns, read from its waveform:
- The ring's operating point is its unstable still point: OUTP 0.244 V, OUTN 0.235 V.
- The rippled run left it at 0.1 ns, the clean run later. Their first CLKOUT edges came at
  0.292 and 0.218 ns, 74 ps apart in a 250 ps period, and stayed so.
- The ripple, starting at time 0, tipped the start. Why the same bench passed at ff on the flat
  bias and in run 2 was not read.
The ripple now starts at the anchor (1 ns, when VBP's hold opens). By then the ring runs, and
both decks are the same up to that point. The window still starts at 5 ns, 4 ns after the
ripple's start. The bench's earlier runs read the TIE from 2 ns and from 30 ns within 0.5 %.

**7. The fault header_tracking** (Ct tied to VSS), on a patched copy, `supply_short` at tt:
- 6.686 ps before the sink, 6.765 ps after it, against 0.27 and 3.606 clean;
- both under the row's 12 ps, so the fault is no longer caught;
- VBP follows 4.96 of the 5 mV even with Ct at VSS. The bias's loop is fast enough at 100 MHz
  to carry VBP by itself, and Ct no longer decides the header's tracking.
The fault stays in, as a listed miss on the open list. The design was not weakened to catch it.

## What is left

- supply_tie_stretch (6 ps) at ss; the low-pass on the sink's gate above.
- The DC sd of the header current was not run again for this design. In the CI rehearsal's
  `dco_mm` run at tt the supply current of DCO, bias and buffers at (0, 511) spans 4.530 to
  6.734 mA over the 14 seeds, mean 5.713, sd 11.3 % (against 1.9 to 14.7 mA on the flat bias).
- Start-up from the supply ramp: the `dco` bench's start-up deck ran at each point that was run
  (for example 4.724 GHz at band 0 at ss -40 C, on the design of run 2). A separate settling run
  after a kick was not made.
