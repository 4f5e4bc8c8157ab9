Up and down mismatch at the bottom of the window
================================================

The first cpi had undegenerated NMOS mirrors of 2u/4u fingers. The cpi bench
(typical corner, schematic) gave 10.8% mismatch at 0.30 VDD and 1.7% at
0.70 VDD, with the down current rising by 8% across the window while the up
current stayed within 1%.

The kit's NMOS keeps a strong drain-voltage dependence in weak inversion even
at long channels. Narrow 0.5u/8u fingers flattened the slope but needed more
saturation voltage, and the slow corner still gave 5.8%.

The down source, its diode and the up copy now use 2u/8u fingers, each with
an rppd of 100 kohm per finger in its source (0.1 V at 1 uA). The down
source's resistor is 2% shorter, which centres down on up at VMID. The cpi
bench then gave 2.9% (typical), 3.0% (slow) and 3.6% (fast).
