# logic: the planned loop gains give 5.9 MHz, not 4.8 MHz, with the loop's real delays

**Finding.** The architecture's gains (alpha_n = 0.097, rho_n = alpha_n^2/4 = 2.35e-3) are quoted
as a -3 dB bandwidth of 4.8 MHz, the continuous-time value 2.48 f_n. In the discrete loop that the
logic and the DCO make, the closed-loop bandwidth (reference phase to DCO phase) is larger:

| loop model (fref 250 MHz) | -3 dB | peaking |
|---|---|---|
| DCO integrator only, no logic latency | 5.08 MHz | 1.3 dB |
| plus the logic's one CKR cycle (read at CKR k, FINE at CKR k+1) | 5.71 MHz | 1.4 dB |
| plus FINE taking effect 3.5 DCO periods after REF (78 % of the next cycle at 4 GHz) | 5.86 MHz | 1.4 dB |
| the last, with the normalisation off by -15 % / +15 % | 4.96 / 6.82 MHz | |

The +15 % case is outside the specification's 3.5 to 6.5 MHz. The behavioural loop
(bench/behav_loop.sp, FCW 16) follows this model: after a 0.25-period DCO phase step its phase
error overshoots by +0.048 periods (16 % of the step), as the same discrete model predicts, and
then decays with the PI zero's time constant alpha_n/rho_n = 41 cycles.

**Cause.** The loop has two cycles of delay, not one: the DCO's phase integrates the frequency
set during the previous cycle (z^-1/(1 - z^-1)), and the logic adds its own register (CKR k reads,
CKR k+1 updates FINE). The extra delay raises the peaking and the bandwidth of a damping-1 loop.

**Fix (applied in rtl/lockproc.sv; the architecture's gains are replaced by these).** alpha_n = 0.082 and
rho_n = alpha_n^2/4 = 1.68e-3 give 4.7 to 4.8 MHz with both delays (4.0 to 5.6 MHz over the
+-15 % normalisation spread, 1.4 dB peaking). In the RTL they are the parameters ALPHA_N and RHO_N
of lockproc (UQ0.16 and UQ0.24): 5374 and 28203. The model bench (`model.bw_mhz`) should measure
the bandwidth in the loop itself.
