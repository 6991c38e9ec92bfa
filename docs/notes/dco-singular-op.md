# DCO decks: singular matrix in the operating point

**Seen.** ngspice printed "singular matrix" at random among the decks (a different deck failed
for each change of supply, temperature or initial guess), then found the operating point by gmin
stepping. spice::check_log rightly counts the warning as a failed run. The nodes named were the
fine loads' internal drain or thermal nodes and the buffers' self-biased input nodes.

**Cause.** Nodes with no DC path in the first Newton step: (1) a fine load had its source and
drain on the same F line, so with its channel off its internal nodes hung on nothing; (2) the
first buffers were AC-coupled inverters biased at their threshold by a 100 kOhm feedback
resistor: the input and output formed an island joined only by that resistor while every device
was off in the initial guess. A uic start avoids the operating point but then the bias's slow
pole (2 pF on VBP) needs more than 10 ns to settle.

**Fix.** Each fine load reaches its F line through a 10 Ohm strap (its wire and contacts) on its
source, so source and drain are distinct nets; the buffers are DC-coupled cross-coupled level
shifters (no floating input); the decks give a first guess (.nodeset) for VBP, the ring rail and
the bias's diode node. Every deck of the tt, ss and ff bench runs without the warning.

**Again, with the nine-bit bank.** The sweep deck at ss, 25 C (build/work/p1_ss_25/dco) found
no operating point: "singular matrix" at the internal drain and thermal nodes of fine loads
(n.xdco.xfine.nmb4_p3#di and others) in true gmin stepping, then source stepping and the
transient fallback failed. The same deck converged with its `.meas` lines taken out, with
`klu`, or with `noopiter`: the failure hangs on details that do not touch the circuit, so the
first Newton steps, not a node without a DC path, are at fault. Fix: the first guess now holds
every ring node at half the rail (the ring's still point) and the 20 fine lines at the first
code's logic levels, besides the bias and the rail (dco::nodeset); the same deck then converges
by dynamic gmin stepping.
