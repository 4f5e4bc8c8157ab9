Cross-coupled pair returned to ground
=====================================

Returning the cross-coupled pair to VSS instead of the footer, so that it is
not starved, was tried as a cure for the common-mode latch. In the prototype
deck (typical, schematic, band 7, 150 uA into the vcn diode) the ring still
latched with pair widths of 1, 2 and 4 um, and band 0 at 30 uA slowed from
327 MHz to 197 MHz as the pair grew.

Cause: at band 7 the header carries milliamperes, far more than a pair that
leaves band 0 usable can sink.

Fix: the pair returns through the footer again and the footer is made
stronger than the header (see the note on the common-mode latch).
