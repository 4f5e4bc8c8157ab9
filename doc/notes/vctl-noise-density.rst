Converter noise against its budget
==================================

The converter's budget gives at most 47, 21 and 17 Hz/√Hz of frequency noise
at the oscillator at 100 kHz, 1 MHz and 10 MHz. Three versions of the current
design were run through the converter decks of the noise budget at slow and
125 °C (the ring's sensitivities of 178 MHz/V to vcn and -2771 MHz/V to vcp,
and ``.noise`` of their weighted sum, with the slow corner's cells of the CI
run of commit ad0a03f and the converter replaced). Power is the vctl bench's
at typical.

==============================================  ===========  ===========  =========  ==========
Version                                         100 kHz      1 MHz        10 MHz     Power
==============================================  ===========  ===========  =========  ==========
vcp branch at the vcn diode's current            108.4        39.9         24.5       3.4 mW
vcp branch at twice it (the design)              88.6         34.2         22.8       4.6 mW
diode, copies and vcp branch all at twice that   65.5         27.5         20.3       8.0 mW
==============================================  ===========  ===========  =========  ==========

Cause: the three diodes MDN, MMN and MDP keep the ring's 0.26 µm length, and
at 1 MHz they give about two thirds of the noise at vcp, mostly flicker
noise. The ring's frequency follows vcp about fifteen times more than vcn,
so MDN's noise reaches it through MMN and counts in full. Doubling every
current on the output side gains 2 to 4 dB, and the budget needs 3 to 6 dB
more than the design gives, so within 5 mW the rows stay out of reach. A
longer channel in the diodes and the ring's starving devices would lower
the flicker part only, and the 10 MHz point is mostly white noise.

The jitter row still holds. The model bench's noise budget on the design
gives 11.5 ps at slow, 11.0 ps at typ and 9.0 ps at fast against 15 ps, with
the converter at 76 to 79% of the variance and the ring's own devices at 15
to 17% (clean-clone CI run of commit 102bab9, where the converter reads 84 to
93, 30 to 34 and 16 to 23 Hz/√Hz). Rows ``vctl_noise_100k``,
``vctl_noise_1m`` and ``vctl_noise_10m`` stay open with their best figures.
