# GRO: rising and falling steps unequal (design failure, fixed)

**Seen.** First sizing of gro_cell: 4-fin inputs, 6-fin header and footer, skip 7. At ss the
steps between successive threshold crossings of the free-running ring alternated 6.0 ps (to a
rising node) and 1.8 ps (to a falling node), mean 3.9 ps: a differential non-linearity of about
half a step on every step, which shows as code errors of more than a step.

**Cause.** The pull-up (inputs and header, all pfets) is weaker than the pull-down at ss; a rising
node crosses mid-rail late, a falling node early.

**Fix.** Pull-up inputs 5 fins, header 9 fins (nfet inputs 4, footer 6). Free-running ring at ss
(deck build/tdc/t1/d_p5e9.sp, no mismatch): steps 3.41 ps to a rising and 3.60 ps to a falling
node, mean 3.51 ps, sd 0.09 ps. Sweep (ring test, ss): 4p/6n header 1.74/6.04, 6p/8 header
2.91/4.40, 5p/8 header 3.78/3.44, 5p/9 header 3.41/3.60 ps. At tt and ff (5p/8 header) the two
steps stay within 0.4 ps of each other.
