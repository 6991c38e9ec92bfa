# DCO bias under threshold mismatch, attempt 1: a Vgs/R loop with the header's replica inside

**Aim.** The header current (the four header slices into a rail held at 0.40 V) with a standard
deviation under 10 % in a DC Monte Carlo at tt 25 C, ss 125 C and ff 125 C, with 15 mV of
threshold offset drawn on every FinFET of dco_bias and of the header (the specification's
"Passives, parasitics and mismatch"). The nominal currents and the temperature law of the flat
bias (the note "DCO bias flat over temperature": 4.78/5.22/5.75 mA at tt -40/25/125 C, 4.22/4.60/
5.06 at ss, 5.58/6.08/6.72 at ff, about +20 % from -40 to 125 C) kept. The note "DCO bias: with
15 mV of threshold mismatch it leaves its operating point" gives the problem.

*Later:* attempt 2 (the note "DCO bias under threshold mismatch, attempt 2") rebuilt this design at 1.6 times
the replica, widened the band bank and added a supply-compensating sink; it landed.

**Outcome: not landed.** The design stands on branch bias2 (commit b689aad), not on main; the
product keeps the flat bias, and the rows range_mm_* judge it (docs/notes/dco-range-mismatch.md).
- Candidate C (below): every nominal current within 1.5 % of its target at all nine points, a
  law of +19/+17/+21 % over -40 to 125 C; in the DC Monte Carlo sd 10.0 % at tt 25 C (0.524 of
  5.225 mA; 200 seeds, 101 to 20200, 14:03 UTC: 5.296 mA, 10.0 %, 3.983 to 6.778 mA), 8.4 % at
  ss 125 C (8.1 % over 200) and 9.1 % at ff 125 C, against 62.9, 48.4 and 53.6 % for the flat
  bias (61.1 % at tt over the same 200 seeds).
- On transistors (second step, below): every `dco` row at the nine points, `cnt`, `supply_short`
  and `supply` at tt and ff met, and the mismatch rows met at tt and ff (0 of 14 and 0 of 6
  seeds missing); at ss 125 C two of six seeds miss (least f_high 4.3925 GHz), and `supply`
  misses its locked row at ss: 12.548 ps against 12. That is why it did not land: the issue keeps
  every row where it holds now.
- A loop without the temperature share (candidate A) reaches sd 7.7 to 8.7 %, but its current
  falls 12 to 14 % from -40 to 125 C.

## Before: the landed bias (commit 9b9484e)

The lead's tool `mc.py` (header 4 x (1150/4600 fins pmos_rvt, l=40n, self-cascode), 40 seeds,
one ngspice per seed, four at once). Bias netlist from `make netlist` on branch bias2 at 9b9484e,
2026-12-23 13:15 and 13:35 UTC:

| point | mean mA | sd mA | sd % | min to max mA |
|---|---|---|---|---|
| tt 25 C | 6.361 | 4.001 | 62.9 | 0.596 to 17.965 |
| ss 125 C | 5.805 | 2.808 | 48.4 | 1.153 to 13.589 |
| ff 125 C | 7.983 | 4.278 | 53.6 | 1.564 to 20.619 |

## What each element adds (analysis, then measurement)

In a mirror, an offset dVt moves the current by (gm/I) x dVt. So every stage between the
reference and the header adds (gm/I) x 15 mV, and that term is at least 6 % whenever gm/I is
above 4/V. In the kit every instance draws its own 15 mV whatever its fin count, so only three
things make a term smaller: a lower gm/I, fewer stages, or a reference voltage large against
15 mV. The design follows from that:

1. *One mirror only: the header against its replica.* The bias's output device is a replica of a
   header slice (MA1/MA2; 1/6.5 of a slice in candidate A), and its gate is VBP. A loop sets the
   replica's current, so no diode, sink or copy sits between the reference and the header. With
   pmos_slvt at |Vgs| of about 0.50 V (gm/I about 4.5/V, the brief's device data), the replica
   adds about 15 mV x 4.5/V = 6.8 %. The header's four slices add 6.8 %/sqrt(4) = 3.4 %. Both are
   self-cascodes, as the header was, and each pair's offset is a weighted sum of its two devices'
   draws. With the top device half the bottom's fins (130/260 in a slice, 20/40 in the replica)
   the two weights come out about equal (measured 4.3/4.4 % for MA1/MA2 and 0.89/0.88 % a slice),
   so the pair reads 6.2 % (root sum of squares). With the split turned round (260/130) the
   weights are 1.7/7.1 % and the pair reads 7.3 %. *For the lead:* a self-cascode with equal
   weights averages two draws in series. The brief forbids averaging across parallel instances.
   Whether this series pair is allowed is the lead's decision. It decides about a sixth of the
   output term.
2. *A reference voltage large against 15 mV.* The current is V_A/R1, where V_A is the gate-source
   voltage of one NMOS, M1 (0.36 to 0.42 V). M1 adds 15 mV/V_A, about 4 %, which the loop raises
   by 1/(1 - 1/((gm/I)_M1 x V_A)). The factor comes from M1's current: MB copies it from VBP,
   so it grows with the output. With M1 at rvt, 2.6 uA a fin (gm/I about 16/V), the formula gives
   1.2 and the measurement 1.5. The rest probably comes from the replica's drain-source voltage,
   which falls as V_A rises. With lvt 40n at 5 to 9 uA a fin the measurement is 1.6 to 2.4.
   Several strong-inversion variants with long slvt (l=200n to 400n) railed, with VBP at 0.04 to
   0.07 V (grid runs at 13:33 UTC). The likely cause is that the factor's denominator reached
   zero there, so the loop had no operating point.
3. *No subtraction of copies.* Other offsets are divided by the loop gain: MB (the ratio that
   biases M1) by (gm/I)_M1 x V_A, and Mf and Md by the loop's gain (measured 0.05 to 0.42 %
   in candidates A, B and C).

**The loop (candidate A).** MA1/MA2 (replica, gate VBP) feed node A. R1 goes from A to VSS. M1
(gate A) sinks MB1/MB2's current (one fifth of the replica's) at node B. Mf (gate B) pulls VBP
down against a small pmos_slvt diode Md. The start-up M7 to M9 is as before, but M8 senses A. Ct
is 10 pF from VDD to VBP, as before. The loop's sign: if V_A is low, M1 sinks less than MB
supplies, B rises, Mf pulls VBP down and the replica's current rises. Into node B the net gain
is (gm/I)_M1 x V_A - 1 > 0. Because VBP is held by negative feedback, its resistance is lowered
by the loop gain. The settling after a ring kick (the note "DCO bias: VBP settled for tens of
nanoseconds after every disturbance") was not simulated.

Devices of candidate A (dco_bias; header slices 130/260 pmos_slvt l=40n in dco_stage):

| device | model, l, fins | role |
|---|---|---|
| MA1 / MA2 | pmos_slvt 40n, 20 / 40 | replica of a header slice (1/6.5), its current V_A/R1 |
| MB1 / MB2 | pmos_slvt 40n, 4 / 8 | one fifth of the replica, biases M1 |
| M1 | nmos_rvt 40n, 16 | reference Vgs (V_A 0.39 V at tt 25 C), 2.6 uA a fin |
| R1 | 2.1 kOhm x rscale | A to VSS |
| Mf | nmos_lvt 40n, 32 | error amplifier, gate B, pulls VBP |
| Md | pmos_slvt 40n, 6 | pull-up of VBP (outside the current path) |
| M7, M8, M9 | as before; M8's gate on A | start-up |

**Candidate B** is candidate A with a temperature share. It adds R2 (1.6 kOhm x rscale) from A to
a stack of two nmos_slvt diodes of 200 fins each (M3, M4), about 0.13 uA a fin, whose voltage
falls about 1 mV/K. So R2 carries (V_A - V_c)/R2, about 15 % of the replica's current, and that
share rises steeply with temperature. M1 is nmos_lvt 40n, 8 fins, and R1 is 2.47 kOhm. A weak
inversion Vgs is the best temperature source the kit offers: it moves about 80 to 110 mV over
-40 to 125 C against its 15 mV draw (a PTAT difference of two such Vgs moves 50 mV against
21 mV). A +20 % law therefore costs at least 0.2 x 15/110, or 2.7 %, even when the share is
separate. Here the share hangs on V_A, so M1's offset also moves the share, and that costs more:
M1 goes from 5.6 to 8.8 %.

**Candidate C** moves the temperature share onto a stack of three nmos_slvt diodes of 3000 fins
each (M3, M4, M5), about 0.01 uA a fin. At tt the stack sits at 0.332, 0.257 and 0.137 V at -40,
25 and 125 C, a fall of about 1.2 mV/K. Against that, the stack draws sqrt(3) x 15 mV. R2 carries
30 uA of the replica's 157 uA at tt 25 C (19 %). The fall is steeper than B's stack, so the same
temperature law needs less leverage on V_A. Each device of the stack reads 1.73 %, where each of
B's two read 3.56 %. The header slices grow to 166/332 fins: one header slice is 8.3 replicas, so
the header carries 33 x the replica's current. This keeps VBP at 0.106 V or more at ss 125 C; with
130/260 at the same current, VBP came to 0.05 V and the loop railed. M1 is nmos_rvt 40n, 20 fins,
about 1.6 uA a fin. R1 is 2.87 kOhm and R2 3.74 kOhm (x rscale). The rest is as in A.

| device | model, l, fins | role |
|---|---|---|
| MA1 / MA2 | pmos_slvt 40n, 20 / 40 | replica, 1/8.3 of a header slice (166/332) |
| MB1 / MB2 | pmos_slvt 40n, 4 / 8 | one fifth of the replica, biases M1 |
| M1 | nmos_rvt 40n, 20 | reference Vgs, V_A 0.35 to 0.38 V at tt |
| R1 | 2.87 kOhm x rscale | A to VSS: the flat share |
| R2 | 3.74 kOhm x rscale | A to the diode stack: the rising share |
| M3, M4, M5 | nmos_slvt 40n, 3000 each, in series | diode stack, about 0.01 uA a fin |
| Mf, Md, M7 to M9, Ct | as in A | amplifier, pull-up, start-up, 10 pF |

## After: DC Monte Carlo

`mc.py ... --n 40 --jobs 4 --hdr H1,H2,pmos_slvt,40n`; A and B at 13:34 UTC, C at 14:02 UTC.

| candidate | point | mean mA | sd % | min to max mA |
|---|---|---|---|---|
| A | tt 25 C | 4.797 | 8.6 | 3.851 to 5.531 |
| A | ss 125 C | 3.932 | 7.7 | 3.236 to 4.413 |
| A | ff 125 C | 4.997 | 8.7 | 4.002 to 5.793 |
| B | tt 25 C | 4.502 | 13.7 | 3.178 to 5.950 |
| B | ss 125 C | 4.183 | 8.1 | 3.178 to 4.639 |
| B | ff 125 C | 5.886 | 13.7 | 4.062 to 7.812 |
| C | tt 25 C | 5.225 | 10.0 | 4.058 to 6.139 |
| C | ss 125 C | 4.953 | 8.4 | 4.023 to 5.696 |
| C | ff 125 C | 6.724 | 9.1 | 5.354 to 7.755 |

Nominal header current, mA, at -40/25/125 C (`mc.py --nomm`, 13:36 and 14:02 UTC), with the
flat bias's targets for comparison:

| | tt | ss | ff | lowest VBP |
|---|---|---|---|---|
| targets | 4.78/5.22/5.75 (+20 %) | 4.22/4.60/5.06 | 5.58/6.08/6.72 | |
| A | 5.00/4.81/4.37 (-13 %) | 4.60/4.45/3.97 (-14 %) | 5.71/5.49/5.02 (-12 %) | 0.100 V (ss 125 C) |
| B | 4.14/4.49/5.06 (+22 %) | 3.71/4.02/4.28 (+15 %) | 4.77/5.19/5.88 (+23 %) | 0.074 V (ss 125 C) |
| C | 4.80/5.21/5.72 (+19 %) | 4.25/4.59/4.98 (+17 %) | 5.58/6.10/6.74 (+21 %) | 0.106 V (ss 125 C) |

One-device sensitivity, tt 25 C, +15 mV on one device, % of header current (a script of this
attempt, after the lead's gen.py): A: MA1 -4.31, MA2 -4.36, MB1 +0.83, MB2 +0.87, M1 -5.60,
Mf +0.22, Md -0.07, each slice's H1 +0.89 and H2 +0.88 (root sum of squares 8.8 %). B: MA1
-5.39, MA2 -5.59, MB1 +1.80, MB2 +1.88, M1 -8.76, M3 +3.56, M4 +3.56, Mf +0.42, Md -0.13, H1
+0.94, H2 +0.94 (13.3 %). C: MA1 -4.83, MA2 -4.98, MB1 +0.87, MB2 +0.91, M1 -6.22, M3/M4/M5
+1.73 each, Mf +0.17, Md -0.05, H1 +1.01, H2 +1.02 (10.3 %). The start-up devices read 0.00 at
every point. Where both were run, the root sums agree with the Monte Carlo to within 0.9
points.

Static supply (tt 25 C, VDD 0.69 and 0.71 V, rail at 0.40 V): A 4.809 and 4.811 mA (0.02 % for
10 mV), B 4.476 and 4.498 mA (0.25 % for 10 mV), C 5.202 and 5.219 mA (0.16 % for 10 mV; the
flat bias 0.27 %). In A, MA's and the header's drain-source voltages move together with VDD,
and the loop holds MA's current.

## What fails, and why

- *Temperature against mismatch.* Some 150 variants were run: hand decks 13:16 to 13:31 UTC,
  grid runs 13:32 to 14:02 UTC. M1 was rvt, lvt or slvt, l 40n to 400n, 1 to 10 uA a fin. The
  temperature share was 0 to 45 %, on one, two or three rvt, lvt or slvt diodes. Some variants had
  source resistors of 20 to 60 Ohm in the header and the replica. Figures are one-device root
  sums of squares. None reaches both aims.
  - With one or two diodes, the variants that rise by 15 % or more at all three corners read
    12.4 to 13.4 % at tt. With three (C and about 50 neighbours: M1 12 to 24 fins, the stack
    800 to 3000 fins a device, the header 130/260 to 200/400, l 20n to 60n) they read 10.0 to
    11.8 %. The floor is set by two terms: the replica (MA1, MA2, about 4.9 % each) and M1
    (6.2 %).
  - Every variant under 10 % at tt falls by 3 % or more from -40 to 125 C. This leaves out the
    variants whose loop railed.
  - Source resistors of 40 Ohm a slice cut candidate B's 13.3 % to 11.8 %. They also flatten its
    law at ss to 0 % and leave VBP at 0.054 V at ss 125 C.
- *The header's headroom at ss.* VDD 0.665 V leaves VBP at 0.05 to 0.10 V at ss 125 C once the
  header runs at |Vgs| 0.5 to 0.58 V. With R1 and R2 scaled by 0.86 to bring candidate B to
  5.22 mA at tt, VBP sat at 0.051 V at ss 125 C. The loop was at its floor, so that run's sd
  (3.9 %) is no result. A header with more fins keeps VBP up but raises gm/I and the mismatch.
- Not run: start-up from a supply ramp, the loop's stability and settling with Ct and the ring's
  kick, any transient or bench (`dco`, `supply`, `supply_short`, `cnt`), and the mmbench branch.

## Open, for the next attempt

0. Candidate C is at the limit at tt (10.0 % with 40 and with 200 seeds) and under it at ss
   125 C and ff 125 C. It also meets every nominal current. If the lead accepts it, or a further
   step takes about a point off tt, the next steps are the brief's: the schematic, the header
   change in dco_stage (4 x 166/332 pmos_slvt), then the `dco`, `supply_short`, `supply` and
   `cnt` benches. Three things there
   are untested:
   - the loop's settling with 10 pF and the ring's kick;
   - start-up from the supply ramp, where M8 now senses node A;
   - the headroom at ss 125 C, where VBP is 0.106 V and Mf's drain sits there.

   The three-diode stack is 9000 fins.
1. Take the temperature law out of the bias. Candidate A meets the mismatch target, and its
   static supply gain is a tenth of the flat bias's. The ring's hot slowdown (6 to 11 % at a
   fixed current) would then need another remedy: for example, more range at ss 125 C in the
   ring or the bands (f_high there is 4.73 GHz now; at about 20 % less current, with f going as
   I^0.64, about 4.2 GHz), or a temperature-coded band preset.
2. Or a trimmed current (the mismatch note's third option). A few bits on R1, set once, would
   cancel what candidates B and C leave (13.7 % and 10.0 % at tt).
3. Either way, the header changes from 4 x (1150/4600 pmos_rvt) to 4 x (130/260 to 166/332
   pmos_slvt), so the ring's supply path and the rows of the `supply` bench must be rerun.

## Candidate C on transistors (second step)

The lead accepted candidate C with its 10.0 % at tt as attempt 1's figure, with the self-cascodes
kept and no parallel splitting.

**Step 1: schematic.** cells/dco_bias.sch is now candidate C (MA1/MA2, MB1/MB2, M1, Mf, Md, R1,
R2, the stack M3 to M5, start-up M7 to M9, Ct 10 pF). The header in cells/dco_stage.sch is now
166/332 pmos_slvt l=40n a slice, in place of 1150/4600 pmos_rvt. Two files follow the change:
- scripts/lib/dco.tcl: the `dco` decks' .nodeset now guesses the new loop's nodes,
  xbias.a = 0.37 V and xbias.b = 0.33 V (operating point at tt 25 C: 0.370 and 0.324 V).
  It used to name nb1 and pb, which the new bias does not have.
- tests/faults/header_tracking.patch: the same planted fault (Ct tied to VSS), with its
  context moved to the new schematic. The patch applies (`git apply --check`). The faults
  check itself was not run.

*The self-cascodes.* Each pair's two devices draw their own offsets in series. With the top at
half the bottom's fins, the two weigh about equally, so a pair's two draws average. Sensitivity
script of attempt 1 (sens.py, +15 mV on one device at a time, tt 25 C, 14:09 UTC):
- as built, replica MA1/MA2 20/40 and header 166/332: MA1 -4.83 %, MA2 -4.98 %, so the pair
  reads 6.9 %. That is about 45 % of the header current's variance (root sum 10.3 %). A header
  slice reads 1.01/1.02 %, so the four slices read 2.9 %.
- turned round (the top twice the bottom: replica 40/20, header 332/166): MA1 -1.98 %,
  MA2 -8.04 %, so the pair reads 8.3 %; a slice reads 0.40/1.64 %, so the four read 3.4 %;
  11.7 % in all.
- In candidate A the same comparison gave 6.2 against 7.3 %.

*Check.* `make netlist`, then the netlist build/cells/dco_bias.spice through the lead's mc.py
(`--nomm --hdr 166,332,pmos_slvt,40n`; 14:08 to 14:10 UTC, working tree on bias2 at 8921b62).
At tt 25 C it gives 5.211 mA, VBP 0.228 V, as candidate C did. The nine points are:

| | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 4.796 | 5.211 | 5.719 |
| ss | 4.246 | 4.589 | 4.982 (VBP 0.106 V) |
| ff | 5.579 | 6.097 | 6.737 |

These are the same as candidate C's, in mA. `make unit`: 687 passed, 0 failed.

**Step 2: the `dco` bench.** Branch mmbench was merged into bias2 (commit f4cac8c; `make unit`:
715 passed, 0 failed). Then `signoff sim signoff/iwagro.toml dco --corner C --out /tmp/bias2/dco_C`
ran on f4cac8c: tt and ss at once from 14:10 UTC, and ff from 14:14 UTC beside two `dco_mm`
runs. Every row is met at all nine points: range_low, range_high, band_overlap and
fine_drift_margin. The start-up deck runs at every point (the ring at band 0 after the 2 ns
ramp and KICK). The header keeps 246.7 mV or more at ss (R4: 120 mV).

| point | f_low GHz | f_high GHz | overlap % | bands meeting 3.0-4.5 | band at 4 GHz | band step MHz | drift margin MHz | header Vds mV | ring rail V | power mW | start-up GHz | ngspice s (CPU-min) | time points, five decks |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 1.9830 | 5.9297 | 50.25 | 5 to 17 | 8 | 155.5 | 107.50 | 305.0 | 0.395 | 3.683 | 5.603 | 138.9 (2.31) | 36,106 |
| tt 25 C | 2.0492 | 5.9328 | 50.83 | 5 to 18 | 9 | 134.5 | 106.38 | 302.3 | 0.398 | 4.023 | 5.622 | 140.5 (2.34) | 36,122 |
| tt 125 C | 2.1209 | 5.8586 | 52.72 | 6 to 19 | 10 | 136.7 | 101.16 | 309.3 | 0.391 | 4.409 | 5.570 | 142.7 (2.38) | 36,536 |
| ss -40 C | 1.5339 | 4.7686 | 37.07 | 0 to 10 | 3 | 154.6 | 88.81 | 251.2 | 0.414 | 3.081 | 4.572 | 126.4 (2.11) | 33,795 |
| ss 25 C | 1.5723 | 4.7085 | 40.28 | 0 to 11 | 3 | 135.6 | 79.00 | 246.7 | 0.418 | 3.284 | 4.523 | 120.3 (2.00) | 33,721 |
| ss 125 C | 1.6191 | **4.6129** | 45.86 | 0 to 12 | 3 | 113.8 | 68.46 | 252.3 | 0.413 | 3.564 | 4.440 | 132.1 (2.20) | 34,248 |
| ff -40 C | 2.6167 | 7.4021 | 68.14 | 10 to 27 | 15 | 125.9 | 117.49 | 350.3 | 0.385 | 4.520 | 6.845 | 149.6 (2.49) | 36,592 |
| ff 25 C | 2.7128 | 7.4504 | 67.35 | 11 to 29 | 16 | 116.7 | 115.01 | 347.9 | 0.387 | 4.942 | 6.920 | 149.1 (2.49) | 37,127 |
| ff 125 C | **2.8046** | 7.3769 | 67.01 | 12 to 30 | 18 | 108.0 | 111.92 | 356.6 | 0.378 | 5.490 | 6.887 | 143.4 (2.39) | 36,322 |

Against the flat bias (the note "DCO bias flat over temperature", commit 41a2f87):
- The least f_high is 4.6129 GHz at ss 125 C (+2.5 %), where it was 4.7318 (+5.2 %).
  f_high now falls 3.3 % from -40 to 125 C at ss, where it fell 1.2 %.
- The greatest f_low is 2.8046 GHz at ff 125 C (-6.5 %), where it was 2.7814.
- The least overlap is 37.07 % at ss -40 C (35.54 before).
- The least drift margin is 68.46 MHz (69.17 before).
- The header Vds is within 6.3 mV of before at every point (ss 125 C: 252.3 against 246.0).
- The power at the band nearest 4 GHz is 1.5 to 5.4 % lower.

The time-point column counts all five decks (probe, range, two drift decks, start-up), read
from the bench's log. It was not checked whether the flat note's column counted the same decks.

**Step 3: the `dco_mm` bench** (15 mV threshold offsets on the 13 FinFETs of dco_bias and on
the two header FinFETs of each of the four stages). Command: `signoff sim signoff/iwagro.toml
dco_mm --corner C --out /tmp/bias2/mm_C`, on f4cac8c:
- tt from 14:15 UTC, beside the `dco` run at ff;
- ss and ff from 14:22 UTC.
At each corner signoff ran two points, the corner's own temperature and 125 C. At ss the corner's
own temperature is 125 C, and the two points gave the same figures seed for seed. The ss
figures are listed once.

| corner | f_high_min GHz (0, 511) | f_low_max GHz (31, 0) | seeds missing | rows |
|---|---|---|---|---|
| tt 25 C | 5.2125 | 2.2507 | 0 of 14 | range_mm_high, range_mm_low met |
| tt 125 C | 5.3281 | 2.3033 | 0 of 14 | (the hot rows' at, run at tt too; met) |
| ss 125 C | **4.3925** | 1.6601 | **2 of 6** (101, 404) | range_mm_high and range_mm_high_hot missed; the low rows met |
| ff -40 C | 6.6527 | 2.8154 | 0 of 6 | met |
| ff 125 C | 6.8837 | 2.9190 | 0 of 6 | range_mm_high_hot, range_mm_low_hot met |

For comparison, the landed bias read 0.25 to 6.9 GHz at tt band 11 (the note "DCO bias: with
15 mV of threshold mismatch it leaves its operating point").

Each seed's figures are below: f_high at (0, 511), f_low at (31, 0), the VDD current (DCO, bias
and buffers), VBP, and the ring rail at the two codes. Costs in ngspice seconds, one deck at a
time: 354.4 (tt), 329.9 (tt 125 C), 152.8 (ss), 161.2 (ff), 149.3 (ff 125 C).

At ss 125 C, the two seeds that miss have the lowest currents (4.79 and 4.89 mA) and the
highest VBP (0.145 and 0.140 V). The other four seeds have VBP from 0.089 to 0.104 V, under the
nominal 0.106 V, and their f_high is 4.52 to 4.69 GHz. The nominal f_high there is 4.6129 GHz,
2.5 % above 4.5. With f going about as I^0.64 (attempt 1's open list), that is about 3.9 % of
header current. With an sd of 8.4 % at ss 125 C (attempt 1's DC Monte Carlo, normal), about
32 % of seeds would fall further below nominal than that; here 2 of 6 did. This is an estimate,
not a run.

| point | seed | f_high GHz | f_low GHz | VDD mA | VBP V | rail V | result |
|---|---|---|---|---|---|---|---|
| tt 25 C | 101 | 5.4603 | 1.8470 | 4.970 / 4.819 | 0.2540 | 0.3912 / 0.3789 | meets |
| tt 25 C | 202 | 6.1590 | 2.1506 | 6.164 / 6.046 | 0.2138 | 0.4214 / 0.4059 | meets |
| tt 25 C | 303 | 6.0014 | 2.0790 | 5.893 / 5.754 | 0.2185 | 0.4144 / 0.3996 | meets |
| tt 25 C | 404 | 5.8066 | 1.9935 | 5.525 / 5.369 | 0.2390 | 0.4059 / 0.3920 | meets |
| tt 25 C | 505 | 5.5886 | 1.9005 | 5.215 / 5.060 | 0.2279 | 0.3966 / 0.3837 | meets |
| tt 25 C | 606 | 6.0408 | 2.0976 | 5.942 / 5.819 | 0.2183 | 0.4162 / 0.4012 | meets |
| tt 25 C | 707 | 5.2691 | 1.7694 | 4.691 / 4.541 | 0.2645 | 0.3833 / 0.3718 | meets |
| tt 25 C | 808 | 6.3712 | 2.2507 | 6.578 / 6.479 | 0.2026 | 0.4311 / 0.4146 | meets |
| tt 25 C | 909 | 5.9179 | 2.0418 | 5.739 / 5.590 | 0.2317 | 0.4108 / 0.3962 | meets |
| tt 25 C | 1010 | 5.5339 | 1.8777 | 5.121 / 4.962 | 0.2524 | 0.3943 / 0.3817 | meets |
| tt 25 C | 1111 | 5.2125 | 1.7467 | 4.616 / 4.459 | 0.2625 | 0.3810 / 0.3699 | meets |
| tt 25 C | 1212 | 5.8417 | 2.0082 | 5.606 / 5.466 | 0.2365 | 0.4074 / 0.3933 | meets |
| tt 25 C | 1313 | 6.1637 | 2.1523 | 6.176 / 6.039 | 0.2182 | 0.4216 / 0.4060 | meets |
| tt 25 C | 1414 | 5.7786 | 1.9811 | 5.511 / 5.360 | 0.2348 | 0.4047 / 0.3909 | meets |
| tt 125 C | 101 | 5.5134 | 1.9545 | 5.616 / 5.491 | 0.2244 | 0.3870 / 0.3710 | meets |
| tt 125 C | 202 | 6.0040 | 2.1942 | 6.612 / 6.565 | 0.1761 | 0.4144 / 0.3962 | meets |
| tt 125 C | 303 | 5.9117 | 2.1466 | 6.428 / 6.366 | 0.1821 | 0.4091 / 0.3912 | meets |
| tt 125 C | 404 | 5.6777 | 2.0327 | 5.916 / 5.823 | 0.2135 | 0.3960 / 0.3793 | meets |
| tt 125 C | 505 | 5.6620 | 2.0241 | 5.930 / 5.828 | 0.1919 | 0.3952 / 0.3784 | meets |
| tt 125 C | 606 | 5.8990 | 2.1414 | 6.384 / 6.328 | 0.1843 | 0.4084 / 0.3907 | meets |
| tt 125 C | 707 | 5.3281 | 1.8703 | 5.283 / 5.147 | 0.2403 | 0.3771 / 0.3619 | meets |
| tt 125 C | 808 | 6.2130 | 2.3033 | 7.083 / 7.091 | 0.1540 | 0.4264 / 0.4075 | meets |
| tt 125 C | 909 | 5.8037 | 2.0930 | 6.186 / 6.105 | 0.2009 | 0.4030 / 0.3857 | meets |
| tt 125 C | 1010 | 5.5833 | 1.9868 | 5.765 / 5.652 | 0.2204 | 0.3908 / 0.3744 | meets |
| tt 125 C | 1111 | 5.3369 | 1.8739 | 5.307 / 5.171 | 0.2348 | 0.3776 / 0.3623 | meets |
| tt 125 C | 1212 | 5.8112 | 2.0962 | 6.207 / 6.126 | 0.2007 | 0.4034 / 0.3860 | meets |
| tt 125 C | 1313 | 6.0391 | 2.2114 | 6.685 / 6.651 | 0.1774 | 0.4164 / 0.3980 | meets |
| tt 125 C | 1414 | 5.7767 | 2.0800 | 6.143 / 6.065 | 0.1982 | 0.4015 / 0.3843 | meets |
| ss 125 C | 101 | 4.3925 | 1.5085 | 4.790 / 4.792 | 0.1451 | 0.4042 / 0.3867 | **misses** (f_high) |
| ss 125 C | 202 | 4.6921 | 1.6601 | 5.442 / 5.536 | 0.0890 | 0.4259 / 0.4070 | meets |
| ss 125 C | 303 | 4.6422 | 1.6333 | 5.337 / 5.403 | 0.0964 | 0.4222 / 0.4035 | meets |
| ss 125 C | 404 | 4.4444 | 1.5338 | 4.891 / 4.903 | 0.1401 | 0.4078 / 0.3901 | **misses** (f_high) |
| ss 125 C | 505 | 4.5200 | 1.5711 | 5.084 / 5.112 | 0.1044 | 0.4133 / 0.3952 | meets |
| ss 125 C | 606 | 4.6180 | 1.6217 | 5.277 / 5.344 | 0.1003 | 0.4204 / 0.4020 | meets |
| ff -40 C | 101 | 6.6575 | 2.3102 | 5.349 / 5.098 | 0.3215 | 0.3753 / 0.3681 | meets |
| ff -40 C | 202 | 7.8723 | 2.8154 | 7.035 / 6.772 | 0.2870 | 0.4081 / 0.3972 | meets |
| ff -40 C | 303 | 7.5074 | 2.6590 | 6.510 / 6.248 | 0.2919 | 0.3979 / 0.3883 | meets |
| ff -40 C | 404 | 7.3987 | 2.6132 | 6.311 / 6.051 | 0.3044 | 0.3949 / 0.3856 | meets |
| ff -40 C | 505 | 6.6527 | 2.3084 | 5.396 / 5.147 | 0.3026 | 0.3751 / 0.3680 | meets |
| ff -40 C | 606 | 7.6930 | 2.7379 | 6.752 / 6.483 | 0.2894 | 0.4031 / 0.3928 | meets |
| ff 125 C | 101 | 6.8837 | 2.5659 | 6.641 / 6.424 | 0.2880 | 0.3739 / 0.3600 | meets |
| ff 125 C | 202 | 7.6068 | 2.9190 | 8.047 / 7.858 | 0.2450 | 0.4051 / 0.3885 | meets |
| ff 125 C | 303 | 7.4511 | 2.8402 | 7.739 / 7.549 | 0.2502 | 0.3983 / 0.3822 | meets |
| ff 125 C | 404 | 7.1814 | 2.7079 | 7.175 / 6.962 | 0.2753 | 0.3865 / 0.3715 | meets |
| ff 125 C | 505 | 7.0362 | 2.6376 | 6.963 / 6.745 | 0.2603 | 0.3803 / 0.3658 | meets |
| ff 125 C | 606 | 7.4795 | 2.8552 | 7.772 / 7.586 | 0.2503 | 0.3995 / 0.3834 | meets |

**Step 4: the supply benches and `cnt`.** All on f4cac8c, `--out /tmp/bias2/<bench>_<corner>`:
- `signoff sim signoff/iwagro.toml supply_short --corner tt`: from 14:22 UTC, beside the
  dco_mm runs at ss and ff.
- `supply` at tt, ss and ff, and `cnt` at tt, ss and ff: all six from 14:32 UTC, six at once.

| bench, corner | added TIE pp ps (limit 12) | the flat bias | VBP follows, mV of 5 | header Vgs ripple mV pk | ring rail ripple mV pk | rippled less clean | ngspice CPU-min |
|---|---|---|---|---|---|---|---|
| supply_short tt | 0.986 | 4.70 | 5.383 | 0.385 | 0.092 | -4.8 ppm | 2.90 |
| supply tt | 0.993 | 5.12 | 5.383 | 0.385 | 0.093 | -6.2 ppm | 11.03 |
| supply ss (125 C) | **12.548** | 5.58 | 5.589 | 1.016 | 1.194 | -127.6 ppm | 10.94 |
| supply ff | 0.524 | 7.33 | 5.094 | 0.094 | 0.010 | +0.8 ppm | 11.08 |

Rows: supply_tie_short is met at tt. supply_tie (at most 12 ps) and supply_tie_stretch (at
most 6 ps) are met at tt and ff, and both are **missed at ss**: 12.548 ps, nearly all of it the
ring's (12.484 ps; the buffer's 0.360). The least header drain-source voltage in the rippled
runs is 297.37, 248.39 and 345.23 mV.

`cnt` meets cnt_offset_spread (0) at all three corners (offset 1; ngspice 1.17, 0.97 and 0.99
CPU-minutes):

| corner | dco_top GHz | f_test GHz | ckr_delay min/max | settle margin ps | rt slack ps |
|---|---|---|---|---|---|
| tt | 5.93 | 7.117 | 2.079/3.186 | 132.1 | 75.2 |
| ss | 4.768 | 5.722 | 2.109/3.206 | 146.2 | 93.6 |
| ff | 7.447 | 8.936 | 2.059/3.173 | 107 | 59.9 |

*Why ss misses (a first look, not a fix).* A hand AC deck (/tmp/bias2/ac, 14:58 UTC) ran the
bias with the four header slices as one device (664/1328 fins) into a rail held at 0.40 V, with
1 V of AC on VDD. Its operating points are those of the DC check (5.211 mA at tt 25 C, 4.981 mA
at ss 125 C).

| point | VBP per V of VDD, 1 MHz / 100 MHz | header Vgs per V of VDD at 100 MHz | header current, mA per V of VDD at 100 MHz |
|---|---|---|---|
| tt 25 C | 1.076 / 1.077 | 0.077 | 0.90 |
| ss 125 C | 1.358 / 1.118 | 0.205 | 8.76 |
| ff -40 C | 1.019 / 1.019 | 0.019 | 0.19 |

The deck's header Vgs figures agree with the bench's (0.385 of 5 mV at tt, 1.016 at ss). So at
ss 125 C the header current moves ten times as much for a supply ripple as at tt.

At ss 125 C, VBP sits at 0.106 V and node B at 0.347 V. So Mf, the amplifier that pulls VBP,
has 0.106 V across it at a gate of 0.347 V, and is probably in triode there, with the loop's
gain low. This is the headroom the open list above named (item 0). It is a likely cause, not
a measured one: the loop gain was not simulated.

The remedies were not tried, as the brief stops at the first step that fails:
- more headroom for Mf at ss 125 C: a lower |Vgs| for the header (more fins), at the cost of
  more gm/I and more mismatch;
- a separate node for Mf's drain;
- a replica drain-source voltage that follows the header's. The replica's drain sits at node A
  (0.37 V from VSS), the header's at the ring rail (0.40 V), so the two see VDD alike only to
  first order.

**Where this leaves attempt 1 on transistors.** Steps 1 and 2 pass. In step 3, tt and ff meet
their rows, and ss 125 C misses on 2 of 6 seeds (4.3925 GHz least). In step 4, supply_short and
`cnt` pass, and `supply` passes at tt and ff, but it misses at ss, 12.548 ps against 12 (and
against 6 for supply_tie_stretch). Nothing is merged to main.

## The supply miss at ss: a second look (hand AC decks, 15:10 to 16:10 UTC, not a fix)

The bias of commit b689aad with the four header slices into a rail *held* at 0.40 V and 1 V of AC
on VDD at 100 MHz (hand decks /tmp/fix/ac.py, ac3.py, not committed). First the replica and MB
scaled by k together with the header, so that the ratio and the nominal currents stay (5.211,
5.202, 5.217 mA at tt 25 C for k = 1, 1.3, 1.6):

| k (replica fins, header fins) | VBP at ss 125 C | VBP's AC over VDD's, tt / ss / ff | header current's AC, mA per V, tt / ss / ff | DC sd at tt / ss 125 C |
|---|---|---|---|---|
| 1 (20/40, 166/332) | 0.106 V | 1.077 / 1.118 / 1.019 | 0.90 / 8.76 / 0.19 | 10.0 / 8.4 % |
| 1.3 (26/52, 216/432) | 0.178 V | 1.043 / 1.219 / 1.013 | 0.58 / 4.80 / 0.13 | not run |
| 1.6 (32/64, 266/532) | 0.224 V | 1.030 / 1.171 / 1.010 | 0.39 / 3.06 / 0.09 | 12.0 / 10.1 % |

Then, at k = 1, a capacitor at node B (1 or 5 pF to VSS, 2 pF to VDD) or from VBP to B (0.5 pF).
With 5 pF to VSS the header's gate-source ripple fell from 0.077 to 0.011 V a volt at tt and from
0.205 to 0.050 at ss, yet the header current's ripple *rose*, to 3.38 mA per V at tt and 10.15 at
ss; every other variant raised it too. So in this deck the header's current ripple is the sum of
its gate-source part and its drain-source part (the whole ripple, with the rail held), and in the
design as built the two partly cancel; the held rail is not the ring's, whose rail moves with the
supply. These decks do not judge a remedy: what they show is that more headroom for Mf at ss
(larger k) cuts the ripple current there, at two points more of sd. Only the `supply` bench, with
the ring, can judge one.

**The benches on the scaled variants** (designing runs, 2026-12-23 15:55 to 16:08 UTC, four at once:
`signoff sim signoff/iwagro.toml supply --corner ss` and `signoff sim signoff/iwagro.toml dco_mm
--corner ss --at temp=125`, on branches bias2-k13 (commit 4507c08: replica 26/52, MB 5/10, header
216/432) and bias2-k16 (commit 21d7846: 32/64, 6/13, 266/532), each candidate C with only those fins
changed):

| variant | VBP at ss 125 C (DC) | supply_tie at ss (<= 12 ps) | VBP follows, of 5 mV | header Vgs ripple | dco_mm at ss 125 C: least f_high, seeds missing | DC sd at tt / ss 125 C |
|---|---|---|---|---|---|---|
| k = 1 (b689aad) | 0.106 V | 12.548 ps (missed) | - | 1.016 mV | 4.3925 GHz, 2 of 6 (101, 404) | 10.0 / 8.4 % |
| k = 1.3 | 0.178 V | 8.095 ps (met) | 6.09 mV | 1.269 mV | 4.3820 GHz, 2 of 6 (101, 404 at 4.4994) | 11.0 / 9.8 % |
| k = 1.6 | 0.224 V | 5.793 ps (met; the 6 ps stretch too) | 5.86 mV | 0.925 mV | 4.3827 GHz, 2 of 6 (101, 505) | 12.0 / 10.1 % |

So the headroom of Mf at ss is what the supply miss needed: at k = 1.6 supply_tie at ss is met with
room. What is left for attempt 2 is the top of the range at ss 125 C under mismatch: the weakest of
six seeds reads 2.5 to 2.6 % under 4.5 GHz at every k, since the nominal f_high there is only
2.5 % above it; it needs a few per cent more range at the top (the band bank), not a better bias
alone. None of the k variants was run at tt or ff, on the `dco`, `cnt` or `model` benches, or in CI.
