Gate contacts of the drawn ring
===============================

The first trial drew the ring's devices with the kit's Magic generator
(``sg13g2::sg13_lv_nmos`` and ``sg13_lv_pmos``). A two-finger device of
4/0.13 gave 12 Magic DRC errors: each finger has its own gate pad, and at the
minimum pitch of 0.51 um the Metal1 of two neighbouring pads lies 0.08 um
apart (M1.b asks 0.18 um), while the Metal2 over each pad is below the
minimum area (M2.d). The generator also leaves the fingers' gates and drains
unconnected, so every device would need its own wiring.

Fix: ``layout/ring.tcl`` draws its own fingers. The gates of one net are
joined by a poly bar beyond one edge of the diffusion with a contact on every
gate and one Metal1 bar over them, and a single via1 and Metal2 stub take the
bar to its track. Neighbouring bars of other nets keep 0.21 um of poly and
0.25 um of Metal1 between them. The first full layout had 3 Magic DRC errors
(note ring-layout-strap-area) and the kit's KLayout deck found none.
