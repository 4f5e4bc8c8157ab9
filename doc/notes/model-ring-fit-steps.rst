Ring fit with stepped controls
==============================

The first ring fit stepped band, vint and vprop through one transient per
temperature, with 8 ns to 15 ns of settling before each measured window
(``model/fit.py``, typical corner, schematic). Band 3 at vmid read
641.9 MHz against 689.9 MHz from a run that starts at that point, and
within each window the period still moved by several percent. The run
took 227 s at one temperature.

Every band step switches the gates of the band segments on VCN and VCP, and
every vint or vprop step moves the converter's amplifier. With the vctl of
that time, either kicked VCN and VCP into a ringing near 80 MHz that had not
died out after 20 ns. The counter and the tap chain on Q2 also doubled the
time of each nanosecond.

Fix: every point starts from its own operating point, with one ring stage
unbalanced, and is measured from 3.5 ns plus one period on. The counter and
the tap are measured in a deck of their own, driven at 1.2 GHz. The fit at
one temperature then takes about 2 minutes.
