Forcing loop headroom
=====================

The first cut of the quieter converter held X 77 mV above vint at vmid and
110 mV above it at 0.70 VDD (slow, 125 °C, design deck of the converter
alone on the bias block's nbias), so Kvi read 529 µA/V at vmid against
136 µA/V at vtl.

Cause: two devices ran out of drain voltage. The amplifier's PMOS load
(8 µm/2 µm at 30 µA) needed 0.83 V, which left the input device on the
diode side with 40 mV across it. The forcing device MF (400 µm/0.5 µm) needed
so much gate drive at 1.2 mA that its gate fell below the input pair's
tail at vint 0.70 VDD.

Fix: the loads are 52 µm/2 µm, and MF carries only half the output current
(the copy MC is twice its width), 0.21 mA at vmid at slow, through a wider
and longer device (420 µm/0.6 µm). The vctl bench now reads a saturation
margin of 90 mV for MF at 0.70 VDD at slow and 125 °C, and Kvi at vtl and
vth within -0.7 and +3.4 % of its vmid value there.
