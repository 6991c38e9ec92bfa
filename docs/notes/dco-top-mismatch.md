# The DCO's top end under mismatch at ss, 125 C: the range too narrow for the bias's spread

## Symptom

With the specification's mismatch (a threshold offset of 15 mV sigma) on every transistor of the
oscillator, some dice of the first ring stop below 4.5 GHz at band 0, fine 511 at ss, 125 C, and
one die stays above 3.0 GHz at band 31, fine 0 at ff, 125 C. The `dco_mm` bench as it now stands
(offsets on every FinFET of its seven cells, 20 seeds at ss, and a fixed die at ss whose offsets
on the bias and the header are given device by device) on commit 7ee9558's circuit
(`signoff sim signoff/iwagro.toml dco_mm --corner C --at temp=125`, 2026-12-24 03:41 to 04:21 UTC,
beside other runs):

| point | seeds | least at (0, 511) GHz | greatest at (31, 0) GHz | seeds that miss |
|---|---|---|---|---|
| ss, 125 C | 101 to 2020 | 4.3383 (1212) | 1.7663 | 1111 (4.3663), 1212 |
| ss, 125 C | the fixed die | **4.4478** | 1.3458 | the die |
| ff, 125 C | 101 to 606 | 7.2521 | **3.0088** (404) | 404 |
| tt, 125 C | 101 to 1414 | 5.4082 | 2.2492 | none |

The fixed die read VBP 0.2493 V at its operating point against 0.2282 V nominal. With six seeds
and offsets on the bias and header only, the bench had missed the tail (least 4.7115 GHz).

## Cause

The header's current spreads about 10 % rms under the specification's mismatch, and the range had
less than two sigma of room at each end. Operating points of dco_bias with the four header slices
into a fixed 0.41 V rail at ss, 125 C, +15 mV on one device at a time (a designing script, not
kept), move the header's current by:

| device | current per 15 mV |
|---|---|
| M1 (the reference: V(A) is its gate-source voltage, 0.364 V) | -6.25 % |
| MA1, MA2 (the replica, a self-cascode) | -4.65 %, -4.35 % |
| M3, M4, M5 (the temperature stack) | +1.47 % each |
| MB1, MB2 | +1.16 %, +1.05 % |
| each header slice's M1, M2 | +0.94 %, +0.80 % |
| Mf, Mx1, Mx2, Md, M7 to M9 | 0.3 % or less |

In all about 9.7 % rms. The ring follows the current less than in proportion: at band 0, where
the ring's own drive weighs most, about 0.6 of it; at band 31, which the band bank loads, about
0.85. Over designing runs with offsets on every transistor the frequency spread 5.2 % rms at
(0, 511), ss, 125 C and 9.6 % at (31, 0), ff, 125 C. The first ring's nominal room was 6.3 % at
the top (4.7835 GHz at ss, 125 C) and 14.2 % at the bottom (2.6263 GHz at ff, 125 C).

The spread is the bias's: a current set by one device's gate-source voltage over a resistor and
passed through one mirror. At 0.665 V there is no headroom for a larger reference voltage or for
more overdrive in the replica, so the mend widens the range instead.

## Attempts

Designing runs: single decks of the `dco_mm` bench's kind (band 0 / fine 511 held from the
operating point, then band 31 / fine 0), and the same deck at band 8 / mid fine at the corner's
supply and 20 mV above it for the supply gain (the `model` bench's measure), with the kit's
corner models, 2026-12-24 03:40 to 04:50 UTC.

1. **Less fixed load, less current.** The fixed load of the band bank was 90 fF a node: cutting
   it raises band 0 far more than band 31 (at the first current, 60 fF put band 0 at ss, 125 C at
   5.85 GHz, +22 %, and band 31 at ff, 125 C +6 %; 45 fF band 0 at 6.58 GHz). A smaller header
   then brings both ends down together. At 40 fF
   and a header of 176/352 fins (22 replicas) band 0 read 5.758 GHz at ss, 125 C and band 31 2.221
   at ff, 125 C; over 20 seeds at ss the least top was 5.094, over 12 at ff the greatest bottom
   2.576. But the ring's rail fell from 0.40 to 0.34 V:
   - ckvbuf's level shifter stayed latched at ff, -40 C, 0.735 V (CKVT held high, CKVC low; the
     `model` bench's supply-gain deck found no CKVT edge): its 8-fin inputs, driven by the ring's
     high level, no longer beat the 3-fin pull-ups. 12 fins were the least that flipped it; outbuf
     with 8 in place of its 12 stayed latched the same way.
   - The DCO's supply gain at ss, 125 C went from -0.12 to -0.49 per volt, and the `model`
     bench's drift run (design review R8) lost lock at ss (FINE moved 102 codes, phase error 32
     periods). Holding the fine decoder's supply still while VDD rose took the whole of it away;
     and with the rail at 0.344 V the header's current no longer rose with VDD (+0.002 per volt
     at the operating point, against +0.600 at a 0.401 V rail): at ss the bias's supply
     compensation had leaned on the header's drain conductance near its saturation edge.
   - The `dco` bench's probe, a parabola in the period through bands 0, 16 and 31, read band 9 at
     ss, -40 C 4.6 % slow, so its range deck left out a band that meets 3.0 GHz and the bench
     stopped.
2. **Less current cut, more fixed load kept** (70 fF with 248/496 fins; 60 and 50 fF with 232/464;
   50 fF with 216/432): the supply gain at ss, 125 C read -0.27 to -0.49 per volt, and at 70 fF
   seed 404 still read 3.0022 GHz at (31, 0) at ff, 125 C.
3. **The ring scaled with its current.** With the ring's inverters and couplers at 190/143 fins
   in place of 288/216 the rail stays near the first ring's (0.41 to 0.46 V), the ring's own
   capacitance falls, and band 31, loaded by the bank, slows against band 0. With a header of
   220/440 fins and a fixed load of 50 fF: band 0 at ss, 125 C 5.429 GHz, band 31 at ff, 125 C
   2.168 GHz; supply gain at band 8 -0.14 per volt at ss, 125 C and +0.06 at ff, -40 C (the first
   ring: -0.12 and +0.12). Over 20 seeds at ss the least top read 5.007 GHz (seed 1212), over 12 at
   ff the greatest bottom 2.452 (seed 404); spread 4.2 % rms at the top and 8.2 % at the bottom.
   This is the fix.

## Fix

- dco_stage: the ring's inverters and couplers 190/143 fins (288/216), the header 220/440
  (266/532): 27.5 replicas, about 4.4 mA at tt, 25 C.
- dco_band: the fixed load 50 fF a node (90).
- ckvbuf and outbuf: the level shifter's inputs 16 fins (8 and 12), twice the least that flipped
  the shifter at a 0.35 V rail, and fast enough at the ring's new top at ff, -40 C (8.9 GHz, where
  ckvbuf's 8-fin inputs lost edges in a designing deck).
- The `dco` bench probes band 8 as well, and predicts the bands with the cubic through bands 0, 8,
  16 and 31 (within 1.7 % of every band at ss, -40 C in an all-band run).
- The `cnt` bench's DCO deck takes rshunt=1e12 as the `dco` bench's does: its operating point at
  ff, 125 C met a singular matrix in the fine bank without it.
- The `dco_mm` bench's operating-point decks (the fixed die's VBP and offsets read back) take the
  first point of a 2 ps transient: ngspice's `op` alone found no operating point for the nominal
  design at ss, 125 C.

## Result

Designing runs of the benches on this design (`signoff sim signoff/iwagro.toml BENCH --corner C`,
2026-12-24 04:50 to 05:30 UTC, several at once on the 8 cores). The CI rehearsal of commit 8514546
(2026-12-24 from 05:29 UTC) read the same figures for every row but the bandwidth, which moves by
a few per cent between runs (4.40 to 5.10 MHz there); the README gives them:

- `dco_mm`: every seed meets 3.0 to 4.5 GHz. Least at (0, 511) / greatest at (31, 0): tt 6.1131 /
  1.8048 GHz (14 seeds), ss, 125 C 5.0066 / 1.3536 (20 seeds), ff, 125 C 8.1942 / 2.4515 (6
  seeds). The fixed die reads 5.1147 GHz (4.4478 on the first ring).
- `dco`, nine points: f_low 1.1526 (ss, -40 C) to 2.1680 GHz (ff, 125 C), f_high 5.4269 (ss,
  125 C) to 8.9233 GHz (ff, -40 C); overlap 31.60 % or more (ss, -40 C; 29.74 before); drift
  margin 107.22 MHz or more; the header's drain-source voltage 231.1 mV or more (ss, 25 C); the ring
  starts from the supply ramp at every point.
- `model`: lock time 1.202 us at every corner; bandwidth 4.54 to 5.30 MHz at tt, 4.76 to 5.10 at
  ss, 4.49 to 4.91 at ff; supply gain +0.029 / +0.013 / +0.099 per volt at tt / ss / ff (the first
  ring: +0.023 / -0.119 / +0.119); the drift run of design review R8 holds LOCK at all three
  (largest phase error 0.063 / 0.022 / 0.136 period). The fine gain is 0.0539 / 0.0549 / 0.0586 ps
  a code (0.0401 / 0.0392 / 0.0444 before): 0.94 MHz a code at 4 GHz at ff, under the plan's 1 MHz.
- `cnt`: the DCO's top 7.179 / 5.771 / 8.920 GHz, the counter's offset constant at 1.2 times it.
- `supply`: supply_tie 4.084 / 10.437 / 3.417 ps at tt / ss / ff (3.603 / 6.396 / 3.412 before);
  supply_tie_short 4.054 ps at tt (3.583 before).

What it costs: at ss the supply TIE rose from 6.396 to 10.437 ps (limit 12, stretch 6). The
100 MHz ripple is faster than the bias's loop, so the sink's compensation does not act on it; VBP
follows VDD as before (5.57 of the 5 mV at ss), and the rest of the DCO's sensitivity to its supply
at 100 MHz, which the fine bank's gates (driven from VDD) carry, weighs more beside a smaller fixed
load. The top at ff, -40 C rose from 7.78 to 8.92 GHz, where the counter and both buffers still
work. The DCO draws less: 3.34 mW at tt, 25 C at the band nearest 4 GHz (4.01 before).
