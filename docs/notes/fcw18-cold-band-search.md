# FCW 18 at ss, 0.665 V, -40 C: the band search ended on band 0 without measuring it

## Symptom

At ss, 0.665 V, -40 C (R and C +15 %, nominal transistors) FCW 18 (4.5 GHz) never locked: the lock
process started again and again. In the transistor DCO there, read settled, band 0 runs 4.5149 GHz at
fine 0 and 4.7073 at mid fine, band 1 4.4938 at mid fine. 4.5 GHz is below band 0's lowest code and
inside band 1.

## What the model bench showed first, and why

The new `model_cold` bench runs the `model` bench's block measurements and one loop from reset at
FCW 18, at ss, -40 C only. Its first run, on the model as it stood, locked: 1.2015 us on band 1,
no relock. That run is `signoff sim signoff/iwagro.toml model_cold --corner ss --at temp=-40` on
2026-12-24 00:58 to 01:02 UTC, 4.7 CPU-minutes alone. The model's DCO hid the case in two ways:

- **The band table was a cubic fit over seven bands** (0, 5, 10, ..., 31), which was up to 0.25 % off
  at the bands it was fitted to. The fit put band 1 at 4.5012 GHz, but the transistors read 4.4917.
  So band 1's trial was kept, and the search never took its all-rejected path.
- **The model had one fine gain for every band**, the mean of bands 8 and 24 (0.0417 ps a code). At
  band 0 the transistors give 0.0353 ps a code. So the model's band 0 reached 4.48 GHz at fine 0,
  where the transistors reach only 4.515.

The bench now measures band 1 and band 0's fine codes. The band table passes through every band it
measured, with the cubic's residual taken linearly between them. The Verilog-A DCO takes the fine
gain at each band from a table: the share of the mean at bands 0, 8 and 24, linear between them.
At ss, -40 C the shares are 0.887, 1.091 and 1.023.

On that model the same run failed as the transistors had (the second run, 01:09 to 01:14 UTC, 5.6 CPU-minutes alone):

- The band search ended on band 0.
- FINE ran to 0, and LOCK never rose in 3 us.
- The logic calibrated at 0.786, 1.610 and 2.418 us, three lock processes in all.

## Cause

The search tries bands 16, 8, 4, 2 and 1 at mid fine. It keeps a bit while the DCO is at or above
the target, then ends on the nearer of the last band kept and the next one. When every trial is
rejected, the code is 0, and the search ended on band 0 without ever measuring it. That is right
only while band 0's lowest code is at or below the target.

The wider band bank (14 fF unit, 90 fF fixed load) raised band 0's bottom at ss, -40 C above
4.5 GHz. Band 1's mid-fine frequency stays below 4.5 GHz. So targets between the two ended on a band
that cannot reach them.

## Fix

When every trial is rejected, band 0 is measured as a sixth trial (10 cycles). The search then ends
on the nearer of bands 0 and 1 by the same rule as the other bands, or on band 0 when it too is
below the target (rtl/lockproc.sv). The three-step lock process is unchanged. Preset mode does not
pass through the band search.

## Runs on the fix

- `model_cold` at ss, -40 C: lock at 1.2455 us on band 1, fine code 267, no relock. Four runs at once
  on 8 cores, 2026-12-24 from 01:15 UTC, 6.31 CPU-minutes.
- The `model` bench with the new measurements, at the same time:
  - lock time 1.202 / 1.245 / 1.202 us worst at tt / ss / ff;
  - bandwidth 4.583 to 4.711, 4.611 to 5.337 and 4.677 to 4.808 MHz;
  - the drift run held LOCK at all three corners, with largest phase error 0.026 / 0.117 / 0.177
    period.
- At ss, 125 C, FCW 18 now also takes the sixth trial. Band 1 reads 4.4502 GHz and band 0 4.5999, so
  the loop locks on band 1 at fine 331, where it locked on band 0 before.
- The logic bench has a plant at this corner (band 0 4.705 GHz at mid fine and 4.515 at fine 0,
  band 1 4.493 at mid fine):
  - on the old lock process it fails, with lock time -1, no lock;
  - on the fix, FCW 18 locks in 1226 ns on band 1, and its K_TDC, KNORM, lock-point and phase-step
    checks hold (16,008 checks, no failure).
