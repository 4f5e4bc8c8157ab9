Random jitter of the converter
==============================

The first noise budget at slow (model bench, 125 °C, 1.14 V, code of
commit a334960) gave 69.4 ps rms from 10 kHz to 25 MHz against a limit of
15 ps, and a figure of merit of -130.0 dB against the stretch row's -140 dB.

Cause: the converter vctl. Its noise at vcn and vcp, referred to vint, is
270 nV/√Hz at 1 MHz and 190 nV/√Hz at 10 MHz, which Kvi (759 MHz/V) turns
into about 150 Hz/√Hz of frequency noise. It takes 96.7 % of the jitter
variance. The loop's bandwidth of about 2.2 MHz leaves it unsuppressed just
where its phase noise peaks (-79 dBc/Hz at 1 MHz in the loop). The ring's
own devices give -102 dBc/Hz at 1 MHz in the loop and 0.5 % of the
variance, and the ring alone has a figure of merit of -153 dB. At fast
(-40 °C, 1.26 V) the budget gave 59.2 ps and -129.3 dB, with 96.8 % of the
variance from the converter.

The noise is spread over the devices of the converter's current path
rather than held in one. ``.noise`` of vcn at slow lists, as shares of the
density:

=====================================  ==========  ===========
Device                                 At 1 MHz    At 10 MHz
=====================================  ==========  ===========
XMDN, vcn diode (w 2 µm, l 0.26 µm)    15.6 %      4.9 %
XMC3, XMKB, XMSB (proportional side)   26.5 %      24.6 %
XMC1, XMS1 (integral side)             13.2 %      10.1 %
XMM3, XMM4, XML3, XML4 (amplifiers)    15.4 %      19.8 %
=====================================  ==========  ===========

Fix: not made in this change, so the rows random_jitter and oscillator_fom
stay open. The other sources add up to 12.6 ps, so the converter must come
down from 68.3 ps to about 8 ps, which is 18 dB less noise power in the band
from 300 kHz to 10 MHz. Longer and wider devices in its mirrors and amplifiers,
source degeneration of the pmos mirrors, and a lower gain from their
currents to the ring's current are the candidates.

The converter was later replaced by one built on two forcing loops with its
diodes near the ring's current (notes vctl-proportional-pair and
vctl-noise-density).
