# cnt: the counter's sample chain too slow for CKR with the wire loads doubled

**Failure.** With the wire loads doubled (`IWAGRO_WSCALE=2`) the `cnt` bench's row
cnt_offset_spread failed at ss (32: at 5.68 GHz an RT phase read offset -31, its CNT5 latched
30.1 ps after CKR rose), and the count settled only 5.7 ps before CKR at tt and 30.2 ps at ff
(at tt the offset still held; the bench asks 20 ps of every sample). At 1x every corner met. The
study that found it (the note "Wire loads doubled: the TDC first, then the input stage and the
counter", section "What failed at 2x that met at 1x, and why", item 1) ran before the DCO's bias
was made flat over temperature; these figures are from this tree, with the lower DCO tops that
bias gives (ff 7.44 GHz at 1x, where the study read 8.24).

**Cause (read from the waveforms).** Each bit k is sampled by its own copy of the sample edge,
SC_k, rippled from SC0 through the slices' replica stages (SI to rB to SO in cnt_bit), so that bit
k is taken at the same point of its own ripple as bit 0. The ripple's latency, not its tracking,
was the fault: each replica stage is a 2-fin 2-stack and a 2-fin inverter into the next slice's
six gates and the net between slices, and with that net at 2 fF a hop took 53.9 ps at ss (34.6 at
1x), so CNT5 was sampled 395 ps after the CKVC edge that the retiming took, and settled after CKR,
which comes about two periods (352 ps at 5.68 GHz) and reftime's delay after that edge. The carry path it replicates
was as slow (56.9 ps a slice at ss, 2x), so the sample edge still fell between each bit's carries.

**Fix.** The carry path and its replicas sized together (trial B of the study, carried to
cnt_sample): in cnt_bit the toggle stage's B and Y stages (M4 to M9) and the replica (M21 to M25)
from 2 to 4 fins; in cnt_sample the two carry-path replicas that make SC0 (M21 to M30) from 2 to
4 fins, "as in cnt_bit". The rest is as drawn (the samplers M11 to M19, the toggle input M1 to M3,
the retiming flop F1, reftime, ckvbuf). At ss with the wire loads doubled a sample hop is now 32.9
ps and a carry 35.4 ps a slice; CNT5 is sampled 269 ps after the edge (395 before).

A trial with cnt_bit as kept and cnt_sample's replicas left at 2 fins was run too (settle margin
76.6 / 64.8 / 77.3 ps at tt / ss / ff, 2x; 102.5 ps at ff, 1x; offset_spread 0) and is not kept:
SC0 is made by two copies of the slice's carry stage, "as in cnt_bit", and with them at 2 fins SC0
comes 22 ps later at ss, 2x (bit 0 sampled 94.9 ps after its carry and 71.3 ps before the next)
for no gain in tracking. The study's trial A (the replicas faster than the carries) was not rerun.

**Tracking (each bit still sampled between its carries).** The bench's coarse deck at the test
frequency, rerun with SC0 to SC5 written (a scratch copy of that deck from each run folder below;
the reading script is not committed): for each bit, the time from the latest carry into it to its
sample edge ("after"), and from its sample edge to the carry of the next CKVC edge ("before next"),
the least over the deck's six samples (bit 5: one carry in the deck).

| run | bit 0 after / before next (ps) | bit 3 | bit 5 |
|---|---|---|---|
| before, 1x ss | 58.2 / 105.7 | 44.3 / 105.7 | 66.5 / 104.4 |
| before, 2x ss | 79.8 / 84.4 | 62.2 / 93.9 | 78.4 / 95.5 |
| before, 2x tt | 56.2 / 79.1 | 43.8 / 84.1 | 55.6 / 85.1 |
| after, 1x tt | 41.7 / 92.0 | 32.3 / 97.1 | 40.9 / 98.3 |
| after, 1x ss | 56.7 / 107.5 | 44.4 / 114.3 | 56.5 / 115.5 |
| after, 1x ff | 31.4 / 76.6 | 24.2 / 80.0 | 30.3 / 81.0 |
| after, 2x tt | 52.3 / 83.2 | 43.1 / 89.3 | 50.8 / 90.7 |
| after, 2x ss | 72.7 / 93.5 | 59.9 / 101.7 | 71.8 / 103.2 |
| after, 2x ff | 38.6 / 71.0 | 31.9 / 74.8 | 37.6 / 75.7 |

The sample edge gains 7 to 18 ps on the carries over bits 0 to 3 (12 to 18 before the fix, 7 to 13
after); the least room is 24.2 ps after a carry, bit 3 at ff, 1x.

**Runs** (all on 2026-12-22, two ngspice processes at a time, other work on the 8 cores, load 4
to 6):
- before: `signoff sim signoff/iwagro.toml cnt --corner C --out /tmp/cnt_runs/base_wS_C`, with
  and without `IWAGRO_WSCALE=2`, C = tt, ss, ff, commit a33b1cb, 21:46 to 21:50 UTC;
- after: the same (`--out /tmp/cnt_runs/fin_wS_C`), commit 7c728a0, 22:01 to 22:05 UTC;
- trial A/B copies: `git archive` of a33b1cb with the nfin changed, `make netlist`, the same
  command, 21:51 to 21:59 UTC (the kept design's device lines compared equal to the netlist of commit 7c728a0).

| corner | scale | DCO top / test f (GHz) | offset_spread before / after | settle margin before / after (ps) | rt_slack before / after (ps) | CPU-minutes before / after |
|---|---|---|---|---|---|---|
| tt | 1x | 5.957 / 7.148 | 0 / 0 | 54.1 / 111.9 | 75.3 / 75.3 | 1.27 / 1.02 |
| ss | 1x | 4.814 / 5.776 | 0 / 0 | 43.7 / 114.6 | 93.1 / 93.1 | 0.98 / 1.19 |
| ff | 1x | 7.437 / 8.925 | 0 / 0 | 80.9 / 105.5 | 60.0 / 60.0 | 1.11 / 1.03 |
| tt | 2x | 5.855 / 7.026 | 0 / 0 | **5.7** / 94.9 | 77.3 / 77.3 | 1.24 / 1.27 |
| ss | 2x | 4.733 / 5.679 | **32** / 0 | **-30.1** / 91.6 | not printed / 96.1 | 0.98 / 1.33 |
| ff | 2x | 7.307 / 8.769 | 0 / 0 | 30.2 / 88.2 | 61.7 / 62.0 | 1.19 / 1.03 |

The test frequency is 1.2 times the DCO's top (band 0, top fine code, at -40, 25 and 125 C) at
every corner: the counter counts to it at every corner and scale. Offset 1 throughout; CKR 2.06 to
3.28 periods after RT. The before run at ss, 2x stopped its zoom at 5.68 GHz when the offset
varied (10 decks, not 11).

**Cost.** 1.02 to 1.33 CPU-minutes a run after the fix (the sum of each deck's "Total elapsed
time", the bench's last log line), 0.98 to 1.27 before; the bench's budget is 3. The figures were
taken with other work on the machine, so they are not the idle-machine figure the budget table
asks for.

**ckvbuf with the added load.** The fix adds 6 fins of gate to CKVC (M4, M6 and M8 of bit 0, 2 to
4 fins each; cnt_sample's replicas hang on e2, not on CKVC). `bench/ckvbuf_load.sp` (commit
1331904, a hand deck filled with each run folder's header and cells; ngspice run on it at about
22:06 UTC, under 25 s a deck) drives two copies of ckvbuf from the same pair of sines (0 to 0.42 V
in antiphase at the DCO top of that corner, standing for the ring): one into the lumped 8 fF of the
dco bench, one into cnt6 and reftime as drawn, each CKV net with its wire load. CKV edges 10 to 90 %
(ps), the same over the three rises and falls read:

| corner, scale | CKVC, cells before (rise / fall) | CKVC, cells after | CKVC, lumped 8 fF | CKVT, 5 fF |
|---|---|---|---|---|
| ss 125 C, 1x (4.814 GHz) | 6.45 / 6.17 | 6.70 / 6.31 | 11.65 / 10.92 | 10.17 / 9.52 |
| ss 125 C, 2x (4.733 GHz) | 7.37 / 7.03 | 7.60 / 7.19 | 12.61 / 11.78 | 11.38 / 10.62 |
| ff -40 C, 2x (7.307 GHz) | not run | 3.83 / 3.85 | 6.02 / 6.16 | 5.38 / 5.64 |

The added gates slow CKVC's edges by 0.25 ps at ss; they stay under the architecture's 15 ps with
8 ps to spare, and the dco bench's lumped 8 fF still bounds the real load. ckvbuf is not resized.
Not run: tt, ss at -40 C, and the ring itself in place of the sines.

**The fault cnt_offset_varies.** Its patch no longer applied (its context lines named the 2-fin
M21 and M23 of cnt_sample) and was remade on the new cell: the same two changes, M21's and M23's
gates on RT instead of e2 (commit c6bad0c). On a copy of c6bad0c with the patch applied and `make
netlist`, `signoff sim signoff/iwagro.toml cnt --corner tt --out /tmp/cnt_runs/fault_w1_tt`
(22:05 UTC) gave offsets -1/0, offset_spread 1: the row missed, exit 1, 1.02 CPU-minutes; with
`IWAGRO_WSCALE=2` (`--out /tmp/cnt_runs/fault_w2_tt`, 22:08 UTC) offset_spread 1 too. Not run at
ss or ff.
