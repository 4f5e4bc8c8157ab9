Ring fit window on the extracted ring
=====================================

The first model bench on the extracted ring stopped at typ and at slow with
``fit: 1 edges between 5.52 ns and 9.56 ns, at least 2 needed``.

Cause: each point of the ring fit measures a window of two periods of a low
guess of its frequency, and the guess was set for the schematic with
estimated wire loads. The extracted ring runs at about 0.7 of that, so at
band 3 and vmid (guess 495 MHz, about 390 MHz at slow and -40 °C) the window
held one rising edge.

Fix: the guess is scaled down from 220 to 150 MHz for six units at 0.4 of
VDD, which lies about 8% under the extracted ring's lowest points at slow
and -40 °C (band 0 and band 7 at 0.30 of VDD). The windows grow by about a
third.

The next clean-clone run stopped at slow in the same way, on the point of
band 3 with vint at VDD (window 5.12 to 8.35 ns). The guess grows linearly
with vint, but the converter saturates above about 0.7 of VDD, so the guess
was 619 MHz against 547 MHz (CI run of commit 2aa185a). The guess is now held flat above 0.7 of
VDD.
