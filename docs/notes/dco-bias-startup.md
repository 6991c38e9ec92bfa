# DCO bias: start-up circuit stuck on, then too slow

**Seen.** (1) With a 4-fin rvt sense device the start-up stayed half on at ff (-40 C): ns at
0.37 V, the pull on VBP adding current, header current off by 15 %. (2) With the start-up pull-up
gated by VBP (to cut its standing current), the bias never left its zero-current state on a 5 ns
supply ramp: the 2 pF VDD-to-VBP capacitor carries VBP up with VDD, so that pull-up stays off.
(3) With an always-on pull-up but a 2-fin pull on VBP, VBP fell about 1 mV/ns: the ring was still
off 5 ns after the ramp. Runs: bias alone at tt, ss, ff (DC); `startup` deck of the dco bench.

**Cause.** The beta multiplier has a second, zero-current operating point; its start-up must
sense it at every corner and pull hard enough on a node that carries about 3.5 pF (2 pF plus the
header gates).

**Fix.** M7: one long always-on fin (a few microamps) lifts ns while M1 carries no current;
M8: 16 lvt fins hold ns near 20 mV at every corner once M1 conducts; M9 pulls the core's PMOS
gate (since the output branch of dco-bias-slow-settling.md, a small node: 8 fins suffice). The bench's start-up deck (ramp 5 ns, KICK released 12 ns later) shows the
ring running.
