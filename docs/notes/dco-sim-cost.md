# DCO: what the nine-bit fine bank costs in simulation time

**Measured.** One transient of 20 ns (tt, band 11, mid fine, the DCO with its bias and both
buffers, steps of 2.5 ps at most, one thread; hand decks in build/work/cost, run side by side):
the first cut (118 FinFETs in the deck: 32 fine loads, no decoder) took 34.3 s; the nine-bit bank
(262 FinFETs: 80 fine loads and the decoder's 96) took 65.6 s. The time follows the FinFET count
(2.2 times the devices, 1.9 times the time): every device is evaluated at every step, whether
its inputs move or not.

**Where the devices go.** Fifteen units of four devices (one on each node of stages 1 and 3: the
least that averages a unit's threshold draws, docs/notes/dco-fine-boundaries.md), five binary
bits of four, and a decoder of one two-level gate a line (NOR2, AOI21, NAND2 and inverters; a
single complex gate a line would take 108 devices and stacks of four, which fail the operating
point at -40 C: docs/notes/dco-decoder-cold-op.md).

**For the loop.** The closed-loop run holds about 700 FinFETs with the first cut's DCO; the new
bank adds 144, so at the same steps the 64-cycle run should take about a fifth longer than its
46 to 57 minutes a corner (an estimate from the device count, not a run: the loop is rewired for
FINE8 by the lead).
