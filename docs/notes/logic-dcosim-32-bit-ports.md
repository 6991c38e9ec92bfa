# logic: d_cosim input vector wider than 32 bits loses its upper bits

**Failure.** The first d_cosim wrapper of the logic had one 103-bit input vector (clocks, reset,
counts, GRO phases and the presets). In ngspice the RTL never left reset: no CKR edge reached
it, BAND stayed at the reset code 16 and KICK stayed high. A probe `$display` on the input showed
RSTN as `z` and the clock bits never changing, while the low bits (the SETTLE preset) were right.

**Cause.** ngspice 45's Icarus shim (`ivlng`) passes at most 32 bits to a Verilog port: a small
bench with one input port of 8, 16, 31, 32 and 33 bits showed every bit following its node up to
32 bits, and at 33 bits the most significant bit stuck at 0. The kit note "one input vector and
one output vector" comes from Verilator, whose generated wrapper reorders ports; it does not say
that a vector must stay within 32 bits.

**Fix.** `rtl/cosim/iwagro_cosim.sv` has five input vectors of at most 32 bits (15, 31, 24, 28 and
5 bits) and one 17-bit output vector; `spice/logic.sp` lists the d_cosim instance's nodes in the
same order. Icarus keeps the module's port order, so several vectors are matched as written. The
trace of the smoke run then showed the reset released, the preset codes loaded and tracking
started. Any later port added to the wrapper stays within 32 bits.
