# model: the TDC quantiser took 130 us a conversion in Icarus

**Seen.** The first sweep for the in-band noise (201 intervals of 4096 conversions, Icarus) took
105 s, too slow for the `tdc` bench's budget; moving the line building out of the loop changed
nothing (106 s).

**Cause.** The quantiser rebuilt the 31 frozen ring outputs with a loop over the stages, a function
call and two comparisons each, on every conversion: in Icarus's interpreter that, not the real
arithmetic, was the cost.

**Fix.** The frozen state is one vector expression, P = R0 xor D, with D a mask of the stages that
differ from R0 (model/tdcq.sv, pattern). The sweep then took 9 s of Icarus and 18 s with the
spectra; tests/tdcmodel.test encode-1 checks every state against the project's decoder.
