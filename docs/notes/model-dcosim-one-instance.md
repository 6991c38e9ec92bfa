# model: a second d_cosim instance crashes ngspice, so the TDC quantiser shares the logic's

**Seen.** The first plan of the behavioural loop had two d_cosim instances: the logic (Icarus, its
own wrapper `spice/logic.sp`) and the TDC quantiser (`model/tdcq.sv`) as a second one. Small decks
in /tmp/iwagro-model/exp (ngspice 45, one clock through an adc_bridge into each instance): two
Icarus instances print "This VVP simulation has already run and can not be reused" and end in a
segmentation fault; two Verilator instances (vlnggen, the same library twice, inputs shared or
apart) and one of each end in a segmentation fault too, after "Warning: Duplicate value 1 in
cm_irreversible() for instance ...". One instance of either kind runs (a Verilator instance passes
at most 32 bits a port as well: a 40-bit input read as zero).

**Cause.** ngspice 45 here runs one d_cosim instance per deck; the second one's set-up fails inside
the event-driven code (the crash is in ngspice, before the transient starts). Not looked at further:
the tool is not the project's to change.

**Fix.** One Icarus simulation holds both: `scripts/lib/modeldeck.tcl` generates, into the run
folder, a top module with the logic's d_cosim wrapper (its ports copied from
`rtl/cosim/iwagro_cosim.sv`) and the quantiser, which drives the logic's P, CA, CB and CNT by
`force` on `iwagro_logic`'s ports (whose names docs/interfaces.md fixes), and a copy of
`spice/logic.sp`'s subcircuit with the quantiser's 43 input nodes added to its d_cosim instance.
The RTL and its wrapper are the ones the transistor loop runs; a wrapper or subcircuit whose
structure the generator does not recognise stops the bench with an error (tests/model.test,
logicsub-1, build-1).
