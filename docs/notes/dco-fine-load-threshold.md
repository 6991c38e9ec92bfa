# DCO fine bank: a channel-switched load moves with threshold; a gate-switched one hardly does

**Seen.** Design review R22 asked for thermometer units of several devices because the first
cut's binary MSB was one device with one threshold draw. Before sizing units, prototype runs
(hand decks, tt, band 11, the ring with its bias and buffers; four test loads of 32 fins, one on
each of P1, N1, P3 and N3; each load off, then on; 20 periods a window) measured how a
15 mV threshold shift on all four test loads moves their frequency step:

| load | step (four loads of 32 fins) | with +15 mV on all four |
|---|---|---|
| channel-switched: gate on the ring node, source and drain on the control line (the first cut's) | 2.43 MHz | 2.60 MHz (+6.9 %) |
| gate-switched: source and drain on the ring node, gate on the control line | 5.63 MHz | 5.71 MHz (+1.3 %) |
| gate-switched at ss, 125 C, band 8 | 4.31 MHz | 4.43 MHz (+2.6 %) |

With the channel-switched load, a unit of 32 LSB made of one device on each of the four nodes
would err by 32 x 6.9 % / 2 = 1.1 LSB (sigma), the binary part at 31 LSB by some 0.6 LSB: the step
at a thermometer boundary (1 LSB) would go backwards at about one boundary in five.

**Cause.** The channel-switched load forms its channel only while the ring node is above its
threshold, so the share of the 0.4 V swing that sees the gate capacitance, and so the load, moves
with the threshold. A gate-switched load with its gate at VDD has an inverted channel under the
whole swing (0.3 V or more of overdrive), so it is close to the oxide capacitance whatever the
threshold; at ss, 0.665 V and a 0.44 V ring rail its overdrive at the top of the swing is small,
hence the larger 2.6 %.

**Fix.** dco_fine is built of gate-switched slvt loads (a line high puts the load in), with
dco_fdec driving the lines so that the frequency still rises with the code. A unit is four equal
devices, one on each node of stages 1 and 3: a unit errs by about 0.2 LSB (tt) to 0.4 LSB (ss)
and the boundary step keeps its sign; the mismatch run over eight seeds
(docs/notes/dco-fine-boundaries.md) shows it.

**Sizing, and a miss on the way.** The first nine-bit bank was sized from the prototype's
0.044 MHz a fin: 4 fins a node an LSB. Its own run (tt, band 11) gave 1.08 MHz a step at
3.69 GHz, 1.27 MHz at 4 GHz, above the 1 MHz target. The prototype's per-fin figure did not carry
over to the full bank (about 1.9 times more per fin, after the f^2 scaling of the lower
frequency); the cause was not chased, and the bank was re-sized from its own runs: 2 fins a node
an LSB give 0.67 MHz at tt, 0.57 at ss, 0.82 at ff (-40 C), 0.65 at ss (-40 C) and 0.61 at ff
(125 C) at the band nearest 4 GHz (build/work fine-curve runs of the bank as committed).
