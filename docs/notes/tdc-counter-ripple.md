# Ring counters read before they had rippled (design failure, fixed)

**Seen.** A conversion of the tdc bench (seed 101, ss) gave 352 steps where its neighbours gave
104: 248 = 4 x 2N, the weight of counter bit 2. The next conversion started from a state that
differed from the one read after the last.

**Cause.** The state was read 200 ps after the CKV edge that launched RT, about 100 ps after the
ring froze. Counter B was chosen (the ring sat 6 steps from P0's edge), but P[M] had risen only
10 steps before the freeze and the ripple through three bits (1-fin output stages into the 1 fF
wire, about 80 ps a bit at ss) had not reached bit 2.

**Fix.** Output stage of each counter bit 2 fins, and the bench reads the frozen state 325 ps
after the launching edge. The logic must read the counts no sooner: at ss a count settles within
about 300 ps of RT, so CKR must come at least two DCO periods after RT (reftime).

**Since (attempt 2).** The state is read where the logic reads it, 3 CKV periods after RT's
launching edge plus 30 ps (about 0.8 ns after the freeze), and again just before the next REF.
