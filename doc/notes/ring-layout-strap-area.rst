Short Metal4 straps
===================

Magic's DRC of the first full ring layout found 3 errors of M4.d (Metal4
area below 0.144 um²). The strap from a half's cross-coupled gate line to its
phase line is as long as the distance between the two plus the via
enclosure. In the halves where the gate line at 13.2 um and its phase line
(N2) lie at the same height, the strap was 0.3 by 0.3 um.

Fix: every such strap runs 0.25 um beyond both vias, which gives at least
0.5 um of length and 0.15 um² of area.
