Offset above 10 mV (3 sigma)
============================

Seen in a mismatch run at typ (schematic, mos_tt_mismatch, seeds 1 to 20, 50 ns clock). The differential input was ramped by 1 mV a clock from -20 to +20 mV and the offset read at the first clock that set OUT high. With latch devices of 0.13 to 0.26 um2 the spread was 11 mV (cmph) and 4.5 mV (cmpl). A run with mismatch on the latch devices alone gave 5.9 mV for cmph, against 2.6 mV with mismatch on the input pair alone.

Cause: the cross-coupled pairs are in the signal path before regeneration starts, and their offset is divided only by the ratio of the input pair's transconductance to theirs, which is below 2. In cmph the NMOS latch devices sit in series with the pair, carry the same current at about the same inversion level, and pass their threshold mismatch to the input almost undivided. In seed 6 of one design their threshold difference was 9.6 mV and the offset 10.8 mV.

The first fix was input pairs of 8u/0.5u and latch devices of 1 to 2 um2 on the side that switches first, with the latch nodes buffered. The cmpoff bench (vint ramped by 1.5 mV a clock, trip point read at the pins, offset being the trip point minus the threshold) then gave, over 20 mismatch samples:

======  ==========  ===========  ===============  ==========  ===========  ===============
corner  cmpl mean   cmpl sigma   cmpl +/-3 sigma  cmph mean   cmph sigma   cmph +/-3 sigma
======  ==========  ===========  ===============  ==========  ===========  ===============
typ     -0.7        4.7          -14.7 to 13.4    -0.2        5.0          -15.3 to 14.9
slow    0.2         4.9          -14.5 to 14.8    -0.4        5.8          -17.7 to 17.0
fast    -0.2        6.0          -18.1 to 17.6    -0.5        5.7          -17.4 to 16.5
======  ==========  ===========  ===============  ==========  ===========  ===============

The same cells with the three-cell pulse gave -14.3 to 12.5 mV (cmpl) and -16.1 to 15.3 mV (cmph) at typ. Mismatch on one group of devices at a time (typ, 8 samples each) gave, in mV of sigma:

========================================  ====  ====
devices with mismatch                     cmpl  cmph
========================================  ====  ====
input pair                                2.6   3.2
cross-coupled pairs                       2.2   3.9
dummies                                   0.7   0.7
tail, precharge and discharge switches    0.7   0.5
kit cells, rppd and cap_cmim only         0.8   0.7
========================================  ====  ====

The pair needed twice its area and the latch a larger share of the decision, but twice the pair area would have doubled a kick that was already 0.98 mV.ns at ss with bcs passives.

Attempts
--------

The attempts below were run by hand on the cmp and cmpoff decks with the corner's models and the cells as SPICE (schematic). Their mismatch draws differ from those of `signoff sim` for the same seed, so only the spreads compare, and those of 5 to 10 samples are good to about 25%.

1. Double-tail in both cells. A clocked first stage of 8 um2 integrates onto two nodes precharged to the rail, and these drive the devices that hold the latch nodes in reset, so that the latch regenerates only once the first stage has integrated. Decisions were met at typ, slow, fast and ss at -40 °C, but kick_mv_ns was 1.79 at typ (cmpl). Over 6 samples the offset sigma was 8.4 mV (cmpl) and 4.2 mV (cmph). The integrating nodes fell through the release region in 0.15 ns, giving about 3.6 times the input at that moment. The latch still added 4.1 and 3.6 mV and the release devices 1.8 and 3.2 mV.
2. Double-tail with starved first-stage tails (1u/0.5u NMOS, 2u/0.5u PMOS) for a slower integration with more gain, and three delay cells. kick_mv_ns rose to 3.06 at typ (cmph), because the pair takes up its channel charge slowly while the dummies have already released theirs. There was no offset run.
3. StrongARM with three delay cells and twice the latch area (cmph 8u/1u latch on both sides and a 16u/0.5u pair, cmpl PMOS latch 8u/0.5u and NMOS 4u/0.5u). cmpl decided at no corner, and cmph had a kick of 1.47 to 1.61 mV.ns and an offset sigma of 6.0 mV over 5 samples.
4. Double-tail for cmph only, with release devices of 4u/0.26u, three delay cells and (as a variant) 24 fF cap_cmim on each integrating node. Over 20 samples beside the StrongARM cmpl it gave -11.9 to 13.1 mV, and its kick was 1.01 at ff, 125 °C and 1.04 at ss with bcs passives, so it was not kept.
5. StrongARM with the dummies retimed and sized (see Dummies switching ahead of the pair). This brought the kick to at most 0.57 mV.ns with 16u/0.5u pairs in both cells. cmpl has a 4u/0.5u NMOS latch. In cmph the NMOS latch, in series with the pair, is 16u/0.5u and the PMOS latch 6u/0.5u. For the NMOS latch of cmph the hand runs gave a sigma of 6.0 mV over 10 samples with 4u/0.5u and 3.8 mV over 20 samples with 8u/0.5u, while 4u/1u and 3u/1.5u were worse (12 to 21 mV in the worst of 4 samples).

Status: the rows (20 samples) are met at every corner with the fifth design. `signoff sim` of the cmpoff bench gave, in mV (schematic, 20 samples unless noted):

===========  =========  ==========  ===============  =========  ==========  ===============
run          cmpl mean  cmpl sigma  cmpl +/-3 sigma  cmph mean  cmph sigma  cmph +/-3 sigma
===========  =========  ==========  ===============  =========  ==========  ===============
typ          -0.3       1.95        -6.1 to 5.6      0.6        2.48        -6.8 to 8.1
slow         -0.6       1.88        -6.3 to 5.0      0.6        2.47        -6.8 to 8.1
fast         -0.2       2.15        -6.6 to 6.2      0.6        2.46        -6.8 to 8.0
typ, seed 2  -1.2       2.55        -8.8 to 6.5      0.9        2.77        -7.4 to 9.2
typ, 60 (3)  -0.3       2.43        -7.6 to 6.9      0.8        3.09        -8.5 to 10.1
===========  =========  ==========  ===============  =========  ==========  ===============

The margin of cmph is thin. The second draw of samples (`--seed 2`) left 0.8 mV, and a third draw of 60 samples (`--samples 60 --seed 3`) reached 10.1 mV, just outside the limit, while cmpl kept 2.4 mV. The hand runs of the same cells drew a cmph sigma of 4.0 mV over 10 samples. The lag of the input isolation (23 ns) behind the ramp of the bench accounts for about 0.4 mV of each mean by estimate, positive for cmph and negative for cmpl. A 20u/0.5u pair in cmph lowered the hand-run sigma only to 3.7 mV while raising the kick at ff and 125 °C to 0.78 mV.ns, so it was not kept. What remains in cmph is the NMOS latch in series with the pair, which a first stage of higher gain ahead of the latch would divide, if its kick can be held as the dummies now hold that of the pair.
