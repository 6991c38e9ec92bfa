# TDC: the product's spacing against compressed slots, code by code (measured; not equivalent code by code)

**What was run.** The `tdc` bench's deck P on seeds 101 and 202 (ss, 15 mV mismatch; run of
2026-12-21 11:41 to 13:04, folder build/signoff/iwagro.sim.tdc/spec/tdc/ss/tdc): the same reset
cycle, first conversion and eight conversions (four at 50 ps, four at 62 ps REF lead) as the start
of deck L, at the product's spacing (REF at 250 MHz, high 2 ns) with the state read at CKR, three
CKV periods after RT's launching edge, and again just before the next REF.

**Seen** (codes, product / compressed):
- seed 101: 83/83 76/76 78/78 76/76 76/78 80/78 80/82 80/79 80/79: five of nine differ, by one or
  two steps, in pairs of opposite sign; both series sum to 709;
- seed 202: 80/80 74/74 75/75 74/74 74/74 78/78 76/76 77/78 77/76: two differ, by one step, in
  opposite signs; both sum to 705.
- Hold from CKR to the next REF at the product's spacing: largest frozen-node drift 23.1 mV (101)
  and 20.3 mV (202); states that read differently at CKR and before the next REF: 0 and 3. No
  code at the product's spacing was wrong against the seed's line.

**What it says.** The ring's phase is the same at both spacings (the sums agree to the step), but
single reads are not: a frozen front with several nodes part-way reads up to two steps apart after
0.5 ns and after 3 ns of hold (docs/notes/tdc-nominal-read.md), and each read error returns in the
next code. So compressed slots measure the running sum and the line as the product would, and the
wrong-code count to within the read's own spread; a code that differs between the two spacings is
printed by the bench. Whether the compressed slots' wrong-code count stands for the product's
cannot be settled on nine conversions of two seeds; it would take deck P over the fixed interval
and edge tests too (some 100 product cycles a seed, about 13 minutes of one core alone each).
