# DCO: the ring at a fixed current over temperature (what current law makes it flat)

**Question.** The bias is a beta multiplier in weak inversion, proportional to absolute
temperature, and at a fixed code the DCO runs 20 to 22 % faster at 125 C than at -40 C (the DCO's
range note, "DCO range at the nine points of the range rows"). Before any redesign: how does the
ring itself move with temperature when its current is held, and so what current law over
temperature would hold its frequency?

**Decks** (hand decks, not a bench; cells netlisted from commit 972cf30 with `make netlist`,
M lines renamed N as signoff does; the corner's models, supply and passive scales as signoff's
header gives them; one thread each, at most three at once; 2026-12-22 20:36 to 20:50 UTC). The DCO
of spice/dco.sp with both buffers and their loads (20, 5 and 8 fF) as in the `dco` bench's deck
template, with one change: the ring rail VR brought out as a port and fed from an ideal current
source, the header's gate tied to VDD (header off). KICK pulses at the start; the frequency is
read over four periods from 0.6 of the run to its end (3 ns runs at 1.5 ps steps for bands 11 and
0, 6 ns at 2 ps for band 31). `ngspice -b` in a scratch folder; 54 decks, 605 s of ngspice's
"Total elapsed time" in all. The same deck with dco_bias in place (the header on) gives the
header's current as the supply current less the bias's and the buffers' (each on its own
ammeter).

**Band 11, fine 256: frequency in GHz (ring rail in V) at a fixed ring current**

| corner | temp C | 4.5 mA | 6 mA | 7.5 mA | 9 mA |
|---|---|---|---|---|---|
| tt | -40 | 3.704 (0.388) | 4.505 (0.419) | 5.226 (0.448) | 5.885 (0.476) |
| tt | 25 | no start | 4.374 (0.415) | 5.052 (0.447) | 5.670 (0.477) |
| tt | 125 | 3.494 (0.356) | 4.198 (0.396) | 4.827 (0.432) | 5.399 (0.465) |
| ss | -40 | no start | 4.020 (0.449) | 4.712 (0.482) | 5.353 (0.515) |
| ss | 25 | no start | 3.898 (0.449) | 4.548 (0.486) | 5.144 (0.521) |
| ss | 125 | no start | 3.737 (0.434) | 4.335 (0.476) | 4.878 (0.515) |
| ff | -40 | 4.221 (0.365) | 5.114 (0.393) | 5.905 (0.419) | 6.617 (0.443) |
| ff | 25 | 4.136 (0.355) | 4.975 (0.387) | 5.717 (0.415) | 6.384 (0.441) |
| ff | 125 | 3.996 (0.327) | 4.774 (0.364) | 5.458 (0.396) | 6.074 (0.425) |

"No start": no four periods within the 3 ns deck (at 3 mA none started at any point); the ideal
source charges the rail slowly from KICK's state. Not pursued: the product's currents are 4.5 mA
and above.

**tt, the range's end codes: GHz (rail V)**

| code | temp C | 5 mA | 6.5 mA | 8 mA |
|---|---|---|---|---|
| band 0, fine 511 (f_high) | -40 | 6.090 (0.412) | 7.023 (0.447) | 7.792 (0.479) |
| | 25 | 5.838 (0.407) | 6.690 (0.446) | 7.394 (0.481) |
| | 125 | 5.504 (0.386) | 6.273 (0.430) | 6.912 (0.469) |
| band 31, fine 0 (f_low) | -40 | 2.300 (0.398) | 2.749 (0.427) | 3.162 (0.454) |
| | 25 | 2.250 (0.391) | 2.677 (0.424) | 3.070 (0.453) |
| | 125 | 2.182 (0.368) | 2.585 (0.405) | 2.958 (0.437) |

**What it shows.**
1. At a fixed current the ring is *slower* hot, at every corner: -6.8 % from -40 to 125 C at band
   11 (tt, 6 mA), -7.0 % at ss, -6.6 % at ff; -10.7 % at band 0 and -6.0 % at band 31 (tt,
   6.5 mA). The rail falls hot at a fixed current (tt, 6 mA: 0.419 to 0.396 V), and the ring's
   frequency follows its current by f ~ I^0.65 at bands 11 and 31 and I^0.48 at band 0 (tt, 25 C,
   6.5 to 8 mA).
2. So the current that holds the frequency is not flat but rises a little with temperature. By
   log interpolation between the table's currents, holding the 25 C frequency needs, from -40 to
   125 C: +11.5 % at band 11 (5.75, 6.00, 6.41 mA at tt; +13.2 % at ss, +11.6 % at ff), +25.5 % at
   band 0 (5.94, 6.50, 7.46 mA) and +9.7 % at band 31 (6.25, 6.50, 6.86 mA). No one law makes
   every band flat: band 0 wants more PTAT than band 31.
3. The landed bias gives the header 4.10, 5.29 and 7.16 mA at tt at -40, 25 and 125 C (band 11,
   fine 256; +75 %), and 3.58 to 6.07 mA at ss, 4.82 to 8.55 mA at ff: that is what runs the DCO
   20 to 35 % faster hot (3.471, 4.029 and 4.687 GHz at tt, band 11). Its supply current over the
   same deck is 4.54, 5.82 and 7.82 mA (bias and buffers included). At 25 C the header carries
   6.26, 5.29 and 4.59 mA at ff, tt and ss: ff the most and ss the least, not the other way round
   as the note on the temperature coefficient has it (5.4, 5.8, 6.2 mA at ff, tt, ss); the
   resistor's 15 % spread alone moves the multiplier's current by 1/rscale.

**Target taken.** A header current that rises about 15 to 20 % from -40 to 125 C (between band
31's +10 % and band 0's +25 %): f_low (band 31, worst hot at ff) then rises a few per cent hot
and f_high (band 0, worst at ss) falls a few per cent hot, and the two ends are balanced by the
band span. The design is in the note "DCO bias flat over temperature".
