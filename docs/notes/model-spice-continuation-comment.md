# model: the logic's d_cosim instance lost its nodes when its lines were joined

**Seen.** First build of the model's copy of the logic's subcircuit: ngspice stopped with
"MIF-ERROR - unable to find definition of model d_cb0"; the joined d_cosim instance ended at
`d_cb0`, 90 of its nodes missing.

**Cause.** spice/logic.sp marks the vectors of its d_cosim instance with end-of-line comments
(`$ din_a`). The generator joined the continuation lines first, so the first ` $ ` commented out
the rest of the instance.

**Fix.** scripts/lib/modeldeck.tcl (modeldeck::spice_lines) cuts each physical line's ` $ ...`
comment before joining. The instance then held all of its nodes and the deck ran.
