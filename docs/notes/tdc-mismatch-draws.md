# TDC bench: drawing delvtrand per transistor, reproducibly

**What the bench needs.** The specification takes the TDC at the slow corner with mismatch: a
threshold offset of 15 mV sigma on every transistor, over fixed seeds.

**How it is done.** The bench (scripts/tdc.tcl) copies the netlist of the leaf cells and appends
`delvtrand={agauss(0,0.015,1)}` to every FinFET line (BSIM-CMG instance parameter). ngspice
evaluates the expression once for every instance of every subcircuit, so the 31 gro_cell
instances of the ring each get their own draws. The seed comes from `.option seed=S` in the
corner header, which the bench replaces with its own fixed seed for each run
(101, 202, ..., 808).

**Demonstration** (deck build/tdc/mm/mm.sp, ss models, 125 C): one nfet (1 fin, Vgs = 0.3 V,
Vds = 0.665 V) inside a subcircuit, instantiated twice (X1, X2), and a third copy without an
offset (N3). Drain currents:

| seed | X1 | X2 | N3 (no offset) |
|---|---|---|---|
| 1 | 0.677 uA | 1.270 uA | 0.973 uA |
| 1 (again) | 0.677 uA | 1.270 uA | 0.973 uA |
| 2 | 0.769 uA | 0.588 uA | 0.973 uA |
| 3 | 0.578 uA | 0.738 uA | 0.973 uA |

Two instances get different draws; the same seed repeats them exactly; another seed draws anew.
The spread (about 30 % in subthreshold current at 0.3 V, some 80 mV a decade at 125 C) fits a
15 mV sigma.
