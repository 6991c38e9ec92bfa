# GRO hold over 4 ns at ss and at ff 125 C (R13, one extra run)

Deck build/tdc/t2/h2_ss.sp and h2_ff.sp (the tdc transistors as signed off, no mismatch; two
conversions 5 ns apart; the frozen state read 0.1 ns and 4.0 ns after each RT). The ff run uses
the ff models at 125 C (not a locked corner), the leakiest case, once.

| corner | largest drift of a ring node | counts | state read at 4 ns |
|---|---|---|---|
| ss, 0.665 V, 125 C | 36 mV | settled (< 8 mV) | equal, or one step on where a node sat within 3 mV of mid-rail |
| ff, 0.735 V, 125 C | 33 mV | settled (< 16 mV) | equal |

The ring's nodes float while it is stopped; rvt devices leak about 1.4 nA a fin at ff 125 C
(nfet, Vgs = 0, measured), a few tens of mV over 4 ns on 1.5 to 2 fF. The phase is held; only a
node frozen within a few mV of the read threshold can read one step differently later, which a
first-order-shaped code does not accumulate (the codes telescope).
