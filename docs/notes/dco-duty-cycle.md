# DCO output buffer: duty cycle off by 3.5 % at ss, then 3.7 % at ff

**Seen.** outbuf with a cross-coupled level shifter (8-fin inputs, 3-fin pull-ups) and an
evenly sized first inverter: CLKOUT duty cycle 53.5 % at ss (`dco` bench). Skewing the first
inverter (12 n, 6 p fins) to answer the shifter's slow rising edge early gave 49.1 % at tt but
46.3 % at ff.

**Cause.** The shifter pulls its output down directly (fast edge) but up only after the other
side has fallen (regenerative, slower edge); the lag is a share of the period that moves with
the corner, and an inverter skew that cancels it at one corner does not at another.

**Fix.** Stronger shifter inputs (12 fins against 3-fin pull-ups) make the regenerative edge
faster and its lag smaller, then the skewed first inverter trims the rest: 49.9, 50.5, 49.5 % at
tt, ss, ff with ideal 4 GHz inputs (outbuf alone), 50.3 % at tt in the `dco` bench.
