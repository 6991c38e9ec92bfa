# DCO: temperature coefficient from the PTAT bias

**Seen.** At a fixed code the DCO runs 6.4 MHz/C faster when warmer at tt (3.68 to 3.81 GHz from
25 to 45 C) and 4 MHz/C at ss. Runs: prototype ring with dco_bias, band 15, fine 128, tt at 25
and 45 C, ss at 105 and 125 C.

**Cause.** The beta multiplier in weak inversion gives a current proportional to absolute
temperature (+6.7 % over 20 C near 300 K); the current-fed ring's frequency follows its current
(the ring rail rises only 1.3 % hot). The same property keeps the corners close together (header
current 5.4, 5.8, 6.2 mA at ff, tt, ss).

**Attempted.** A CTAT share (a resistor across the multiplier's diode, Vgs/R): the reference
then had a low-current operating point that the start-up did not leave (ns 0.2 V, VBP 0.36 V,
header current 2 mA at tt). Withdrawn.

**Consequence and fix.** The fine range must also hold the temperature drift after lock
(issue 4, case 4): the `dco` bench checks the fine range at the 4 GHz band with the supply moved
35 mV and the temperature moved drift_dT (3 C) in the direction that adds, and prints
drift_margin_mhz. A flatter reference (PTAT plus CTAT with its own start-up) is open work.

**Since.** A Vgs/R share beside the PTAT one, built open loop (the core current less a diode's
copy) so that it adds no operating point, and bands a fifth wider: the note "DCO bias flat over
temperature". The header currents above (5.4, 5.8, 6.2 mA at ff, tt, ss) are in the wrong order:
the header carries 6.26, 5.29 and 4.59 mA at ff, tt and ss at 25 C (the note "DCO: the ring at a
fixed current over temperature").
