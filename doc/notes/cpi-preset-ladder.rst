Preset through the bias ladder
==============================

The cpi bench drives VMID from an ideal source and brings 12 pF from 0 V to
within 5 mV of VMID in 52 ns (typical, schematic). A transient of the same
preset with the four ladder rppd and the tap capacitors of bias in place of
the sources took 1.89 us (typical, schematic), and VMID fell to 0.06 V
during the first nanoseconds.

The ladder taps are a Thevenin source of about 30 kohm with 1 pF on each
tap, so 12 pF settles with a time constant near 0.4 us, and five of those
are needed for 5 mV. The transmission gates add about 2 kohm and are not the
limit.

This is not fixed inside cpi. A preset within 1 us needs a VMID Thevenin
resistance of about 15 kohm or less, or a buffer on the preset path whose
offset stays below 5 mV. Note that VTL, VMID and VTH are disturbed while the
preset charges C1, so the blocks that read them must not be judged during
that time.
