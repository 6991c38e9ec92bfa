# loop: the logic's trace lines were hidden behind ngspice's progress text

**Seen.** In the closed-loop transistor log every line the logic prints ("logic_trace ...") stood
at the end of a long line of ngspice's progress output ("Reference value : ..." without a
newline), so a parser that looked for lines starting with "logic_trace" found none, and the
bench would have reported that the logic never tracked.

**Fix.** logic::trace (scripts/lib/logic.tcl) takes the text from "logic_trace" to the end of the
line wherever it stands; tests/logic.test has such a glued line.
