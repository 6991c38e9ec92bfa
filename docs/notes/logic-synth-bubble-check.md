# logic: a bubble check built on the decoder's population count stalled Yosys's ABC

**Failure.** The first cut of R16's frozen-state check in `gro_decode` counted the stages that
differ from the valid state that the population count had chosen (a Hamming distance). A plain
Yosys synthesis of `gro_decode` alone (`read_slang`, `synth -top gro_decode`) then ran 4 min 43 s
to 8 min 14 s in ABC's default script for 550 to 600 cells (three formulations tried by hand;
the same module without the check: 272 cells in 0.5 s). The check alone, with the state as an
input, took 0.7 s; `abc -fast` took 0.6 s. A `keep_hierarchy` attribute did not help: `read_slang`
elaborates the hierarchy into one module.

**Cause.** The check fed a population count with a comparison against another population count
of the same 31 bits, an XOR-heavy reconvergent cone that ABC's default resynthesis handles badly.
The synthesis is not wrong, only slow, but the logic's OpenROAD flow will synthesise the whole
top in one piece.

**Fix.** The check is made from P alone, with no arithmetic: a stage is a front where it equals
its predecessor (an inverting ring alternates elsewhere; a valid state of an odd ring has one
front), and the state is flagged when two fronts lie more than SPREAD = 8 stages apart round the
ring. A bubble beside the front passes (the population count decodes it to within a step or two);
a bubble far from it, or several fronts spread round the ring (a ring in a higher mode), is a TDC
fault. `gro_decode` now synthesises to 421 cells in 0.9 s; the logic bench checks both kinds of
bubble (rtl/tb/logic_tb.sv, gro_decode and system cases).
