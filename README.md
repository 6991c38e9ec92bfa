# iwagro

iwagro is an all-digital PLL IP that makes the 3.0 to 4.5 GHz clock of a DRAM interface PHY's
command, address and strobe timing from a 250 MHz reference (FCW 12 to 18, loop bandwidth
5 MHz). It is designed at transistor level on ASAP7 FinFETs at 0.7 V (5 % either way, -40 to
125 C), pre-layout on predictive models. Its phase detector is a multi-path gated-ring oscillator
TDC with first-order noise shaping behind a two-flop input stage; its oscillator is a
pseudo-differential four-stage ring with a coarse switched-capacitor band bank, a fine
switched-load bank and a supply-compensating bias. The logic is synthesisable SystemVerilog and
runs inside the ngspice runs through d_cosim.

## Block diagram

```
REFIN -> refbuf --REF--+------------------------> instage <--CKVT--+
                        |                          | EN    | RT      |
                        |                          v       v         |
                        |              gro (31-stage multi-path) -> gro_cnt (CA on P0, CB on P15)
                        |                          | P[30:0]  | CA, CB
                        |   reftime <--RT----------+          |      |
                        |      | CKR                          |      |
                        v      v                              v      |
        logic (rtl/: pd, lockproc, CKR domain; KICK on REF) <---- cnt6 <--CKVC
                        | BAND[4:0]  FINE[7:0]  CAL  KICK             |   (DIVO = CKV/64)
                        v                                            |
           dco_bias --VBP--> dco (4-stage pseudo-differential ring)  |
                                |  OUTP/OUTN                          |
                                +--> ckvbuf --> CKVT, CKVC -----------+
                                +--> outbuf --> CLKOUT (20 fF clock-tree input)
```

## Results

RESULTS_TABLE

## Two commands

On a fresh machine of this project's kind (the EDA tools, the ASAP7 kit and `signoff` come with
it; Debian's tcl and tcllib are installed by the Makefile when missing):

    make loop     # the main job: the closed-loop transistor run at the typical corner, with its figures
    make test     # the tests: tcltest of the scripts, then `signoff run signoff/iwagro.toml`

CI runs `.ci/run`, which calls `make test`, prints `signoff/pending` and fails on SIGNOFF FAIL or
ERROR.

## signoff

The project needs `signoff` (`signoff help`), the sign-off command of this workplace: it runs the
benches of `signoff/iwagro.toml` at each corner against the specification's locked limits
(`signoff/iwagro.limits.toml`, an equal copy of the locked file) and plants the faults listed
there. The last line of `signoff run` is its verdict. Only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, where each
row says why; SIGNOFF FAIL or ERROR fails CI.

## Layout of the tree

| folder | what |
|---|---|
| cells/ | leaf cells: xschem schematics and symbols (FinFET symbols nfet.sym, pfet.sym) |
| spice/ | levels above, hand-written SPICE: dco, gro, tdc, cnt6, iwagro_analog (every block), logic (the RTL through d_cosim) |
| rtl/ | the logic: gro_decode, pd, lockproc, iwagro_logic; cosim/ (d_cosim wrapper), tb/ (self-checking bench) |
| bench/ | plain ngspice decks (templates that the scripts fill in) |
| scripts/ | Tcl bench drivers: loop, tdc, dco, logic_tb, blocks, behav; lib/ (ngspice runner, measurements, DCO and GRO procedures) |
| tests/ | tcltest suites (`tclsh tests/all.tcl`) and faults/ (patches planted by signoff) |
| signoff/ | configuration, locked limits, open list |
| docs/ | review.md (findings R1 to R13), notes/ (each design failure: cause and fix) |
