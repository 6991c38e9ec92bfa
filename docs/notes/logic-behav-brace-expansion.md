# behav_loop: a brace expression in a B-source line is pasted in as text

**Failure.** In the first behavioural loop run the logic's eps, read through the ideal TDC path,
differed from the ideal eps by up to 1.8 GRO steps a conversion, always on the high side in
alternate cycles; a comparison of the logic's decoded code g with floor(U) of the ideal GRO at
each CKR edge showed g one step low on 13 of 25 conversions.

**Cause.** The ideal GRO's phase bits come from a subcircuit `grobit` with the parameter `i`:
`u(v(s) - {i - 0.5})`. ngspice pastes the value of a brace expression into a B-source line as
text, `v(s) - (23) - 0.5`, so the subtraction became `v(s) - 23.5`: every stage toggled one GRO
state late, and the code read one step low whenever the ring stopped on the state where the last
stage had just toggled. (`listing expand` shows the pasted line.) It looked like lost bridge
events at first; the analog node itself was wrong.

**Fix.** Every brace expression in a B-source line of `bench/behav_loop.sp` is put in parentheses:
`u(v(s) - ({i - 0.5}))`. After the fix the code g matched floor(U) mod 16N on all 25 compared
conversions (a 121 ns debugging run of the same deck).
