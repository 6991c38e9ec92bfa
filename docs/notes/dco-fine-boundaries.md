# DCO fine bank: the step at every thermometer boundary over eight mismatch seeds (R22)

**Asked.** Design review R22: the first cut's binary MSB, one device of 768 fins with one
threshold draw, could step backwards under 15 mV of mismatch; the nine-bit bank's steps around
every thermometer boundary are to be measured over 8 seeds at tt, once, and recorded here.

**Run.** `tclsh scripts/dco.tcl mismatch 2` with SIGNOFF_* set for tt at 25 C as signoff sets
them (run folder build/work/mm_tt_25/dco_mismatch), at commit c7dfb39. A copy of the leaf-cell
netlist gives every FinFET of the ring, the band bank, the fine decoder, the fine bank and both
buffers (249 devices) `delvtrand={agauss(0,0.015,1)}`, drawn per instance; the bias keeps none
(docs/notes/dco-bias-mismatch.md: with offsets it leaves its operating point at some seeds). Seeds
101, 202, ..., 808 (`.option seed`). The band is the one nearest 4 GHz at mid fine without
mismatch, measured as the loop bench does (dco::preset: band 11, 4.0216 GHz). For each boundary
j = 1..15 the deck holds fine 32j - 1 (unit j in, binary part at 31) and then 32j (unit j out,
binary part at 0), each for a 6 ns window (20 to 26 periods), and the step is the difference of
the two frequencies. That run printed each seed's frequency in Hz under a "GHz" label (fixed
since); the figures below are converted.

| seed | band 11, fine 256 | steps at units 1 to 15 (MHz) | least |
|---|---|---|---|
| 101 | 4.086 GHz | 0.506 0.613 0.599 0.724 0.455 0.483 0.582 0.800 0.337 0.593 0.587 0.697 0.718 0.381 0.682 | 0.337 |
| 202 | 4.435 GHz | 0.314 0.517 0.480 0.701 0.656 0.603 0.617 0.703 0.780 0.459 0.766 0.877 0.553 0.646 0.843 | 0.314 |
| 303 | 3.349 GHz | 0.541 0.569 0.674 0.582 0.418 0.428 0.589 0.750 0.561 0.360 0.621 0.422 0.619 0.594 0.706 | 0.360 |
| 404 | 3.509 GHz | 0.432 0.520 0.312 0.499 0.509 0.518 0.658 0.431 0.478 0.521 0.324 0.411 0.430 0.615 0.417 | 0.312 |
| 505 | 3.645 GHz | 0.500 0.387 0.335 0.604 0.644 0.570 0.565 0.465 0.531 0.485 0.635 0.708 0.509 0.608 0.586 | 0.335 |
| 606 | 4.066 GHz | 0.740 0.486 0.552 0.524 0.564 0.668 0.626 0.776 0.487 0.808 0.965 0.604 0.691 0.839 0.974 | 0.486 |
| 707 | 3.791 GHz | 0.777 0.397 0.546 0.751 0.670 0.624 0.898 0.705 0.785 0.634 0.829 0.781 0.693 0.935 0.763 | 0.397 |
| 808 | 4.055 GHz | 0.229 0.454 0.673 0.460 0.770 0.847 0.659 0.546 0.896 0.644 0.534 0.579 0.903 0.526 0.657 | 0.229 |

**Result.** All 120 boundary steps are positive: least +0.229 MHz (seed 808, unit 1), mean
0.603 MHz, standard deviation 0.153 MHz over all of them (which includes the seeds' different
frequencies), largest 0.974 MHz. Without mismatch the same boundary gives +0.653 MHz at
4.02 GHz. A step errs by about a quarter of itself (sigma), as the load's threshold sensitivity
predicts for a unit of four gate-switched devices against the binary part at 31 LSB
(docs/notes/dco-fine-load-threshold.md); the least of 120 sits about 2.5 sigma below the mean.

**Not run.** The same at ss, where the gate-switched load is twice as sensitive to threshold
(2.6 % for 15 mV against 1.3 % at tt) and a backward step is correspondingly likelier; and with
the bias's own offsets, which must wait for its redesign.

**Also seen.** With the bias nominal, the ring's own offsets (headers, ring inverters, couplers)
move its frequency at a fixed code from 3.35 to 4.43 GHz over these eight seeds (4.02 GHz
without mismatch).
