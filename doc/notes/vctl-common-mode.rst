Converter amplifiers oscillating on pump pulses
===============================================

The first resistor-set converter (see vctl-kvp) had no compensation. Its ac
response from vprop to the footer current was flat to 72 MHz or more at every
corner, and the osc bench gave the expected gains. In the closed loop (loop
bench, typical, schematic), however, the oscillator rose from 603 MHz to
643 MHz within 100 ns while vint held and vprop fell by 12 mV, FB slipped two
cycles ahead of REF, and the run ended with 17 ns of phase error and a
frequency error of -1.3%.

Cause: XA and XB are loaded by RD for their difference, but their common mode
sees only the output resistance of MSA, MSB and the sinks. The two amplifier
loops then have two high-impedance poles each and no dominant one. An ac run
cannot show this, and a dc operating point sits on the unstable equilibrium.
The detector's 1 ns pulses into Rp and C2 set off an oscillation of about 1 V
at XA and XB, and its average raised the current into VCN.

Fix: each amplifier has a Miller capacitor of 0.1 pF (CMA, CMB) in series
with 10 kohm (RZA, RZB) from its output to its resistor node. A transient of
the converter alone with vprop on 7 kohm and 2.4 pF and 10 uA pulses of 1 ns
every 20 ns (as DN pulses) now keeps XA and XB within 4 mV at typ, slow and
fast with -40, 27 and 125 C, and the footer current falls with vprop as it
should. Half the capacitance (0.05 pF) still oscillated at -40 C. The ac
response from vprop has its -3 dB point between 55 MHz (slow, 125 C) and
107 MHz (fast, -40 C) with at most 0.4 dB of peaking, and a phase of -2.6 to
-6.0 degrees at 1.5 MHz (schematic).

With the compensated converter the loop bench locks at every corner
(schematic, last ten reference cycles):

======  ================  ===============  ================
corner  phase error (ps)  frequency (ppm)  spur (dBc)
======  ================  ===============  ================
typ     34.5              15.2             -58.4 at 50 MHz
slow    2.3               20.4             -63.5 at 50 MHz
fast    43.3              15.7             -47.8 at 6.25 MHz
======  ================  ===============  ================
