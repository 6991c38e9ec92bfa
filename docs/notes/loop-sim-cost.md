# loop: the closed-loop transistor run is slow, and its time step was chosen by measurement

**Seen.** The first closed-loop run at tt (707 FinFETs from spice/iwagro.sp, the logic through
d_cosim) with a largest step of 1 ps simulated 8 ns in about 4 minutes on a machine loaded with
other benches: two hours for the 256 ns, twice the plan's 60 minutes.

**Measured** (the same deck, stopped at 12 ns, three largest steps side by side, machine load
about 10): 1 ps took 356 s and 12,062 points; 3 ps took 183 s and 4,195 points; 6 ps took 173 s
and 2,802 points. A run of 6 ns at 3 ps with the logic and without it took 57.9 and 56.6 s:
the d_cosim instance and its bridges cost almost nothing; 89 % of the time is device evaluation
(about 10 us a FinFET a Newton iteration, 3.6 iterations a point). CLKOUT edges at 11 ns moved
by 1.5 ps between 1 and 3 ps (a 1.6e-4 frequency error of the simulation, which the loop
corrects like any other), while 6 ps slipped a whole DCO period.

**Fix.** The loop bench uses trap integration with a largest step of 3 ps (83 points a DCO
period; the kit notes ask for 50 for frequency). K_TDC for the presets is measured with 0.5 ps
steps on the TDC alone. In the sign-off rehearsal (every bench running together on 8 cores) the 64-cycle
transient took 51, 46 and 57 minutes at tt, ss and ff; the ngspice run's time-out is 100 minutes.
