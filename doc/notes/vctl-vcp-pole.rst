Slow vcp pole
=============

With the vcp branch carrying the diode current once, an ac run of the osc
bench circuit (band 7, VINT at VMID, typical, schematic) put the -3 dB point
of VCP at 33 MHz and that of VCN at 74 MHz, against 50 MHz required.

Cause: the vcp diode (4 um) drives the gates of every enabled header, about
1 pF with Miller capacitance at the bias point of the ring.

Fix: the vcp branch runs at twice the current (mirror 4 um, diode 8 um),
which keeps the header current per unit and moves the VCP point to 51 MHz in
the same run. The converter power rises by about 70 uW.
