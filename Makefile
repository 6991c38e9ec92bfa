# iwagro: netlists, tests and runs. `make test` passes the tests; `make model` runs the main job, `make loop` the transistor loop.
SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home
CONFIG := signoff/iwagro.toml
# benches over their CPU-minute budget, kept out of the sign-off until cut: designing runs only
DESIGN := signoff/iwagro-design.toml

.PHONY: all setup netlist test unit signoff model loop tdc tdcn dco clean
all: netlist

# Debian packages the benches and tests use (the EDA tools themselves come with the machine).
setup:
	@command -v tclsh >/dev/null && echo 'package require tcltest; package require math::statistics' | tclsh >/dev/null 2>&1 \
	  || { apt-get update -qq && apt-get install -y -qq tcl tcllib; }
	@for t in ngspice xschem iverilog openvaf signoff; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done

# Leaf cells: xschem schematics netlisted to SPICE subcircuits (xschem needs a writable HOME/.xschem).
netlist: $(NETLISTS)
build/cells/%.spice: cells/%.sch cells/*.sym cells/xschemrc
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	cd cells && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/cells $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# The script tests (tcltest).
unit:
	tclsh tests/all.tcl

# The README's test command: script tests, then every sign-off check. SIGNOFF_JOBS sets
# `signoff run -j` (.ci/run: the cores less one, design review R29); empty, signoff takes every core.
SIGNOFF_JOBS ?=
test: setup netlist model-osdi unit
	signoff run $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS)) $(CONFIG)

# The main job: the behavioural loop from reset at the typical corner (the blocks measured, then the
# logic's full lock sequence at FCW 12, 16 and 18, then the supply drift of design review R8): lock
# time and bandwidth, about 19 minutes on one core.
model: setup netlist model-osdi
	signoff sim $(DESIGN) model --corner tt

# The closed-loop transistor run at the typical corner (one run: the specification's 64 cycles with a
# REF step at cycle 16 inside them, compared with the model), with its figures: 36.96 CPU-minutes at tt
# in run L4 (commit 4fbe116, 2026-12-22 afternoon), and 69.7 for the same deck with the step at 17 on
# the morning's slower machine (commit 458a0a6; docs/notes/loop-step-inside.md), over its budget of 50
# there, and so a designing run, not in the sign-off (signoff/pending, loop-budget).
loop: setup netlist model-osdi
	signoff sim $(DESIGN) loop --corner tt

tdc: setup netlist
	signoff sim $(CONFIG) tdc --corner ss

tdcn: setup netlist
	signoff sim $(CONFIG) tdcn --corner ss

dco: setup netlist
	signoff sim $(DESIGN) dco --corner tt

clean:
	rm -rf build

# The `model` bench's Verilog-A DCO (model/iwagro_dco.va), compiled by OpenVAF into build/model/.
# Written under a temporary name and moved, so benches started side by side never load half a file;
# `make test` builds it for the sign-off's `model` bench, and `make model` and `make loop` build it first.
.PHONY: model-osdi
model-osdi: build/model/iwagro_dco.osdi
# Each compile writes in a folder of its own: OpenVAF names its intermediate objects after the
# output's stem, so two compiles of one temporary name in one folder clobber each other's objects.
build/model/iwagro_dco.osdi: model/iwagro_dco.va
	@mkdir -p build/model/tmp.$$$$ && openvaf $< -o build/model/tmp.$$$$/iwagro_dco.osdi >/dev/null \
	  && mv -f build/model/tmp.$$$$/iwagro_dco.osdi $@; rc=$$?; rm -rf build/model/tmp.$$$$; exit $$rc
