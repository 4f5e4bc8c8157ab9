Bias filter corner
==================

The nbias filter of 100 kΩ of rhigh and 20 pF of cap_cmim had its corner
between 39 kHz (slow, -40 °C) and 106 kHz (fast, 125 °C) in the vctl bench,
against 50 to 100 kHz.

Cause: rhigh's spread over corners and temperature adds to the capacitor's.

Fix: the resistor is rppd (0.5 µm by 190 µm), and the corner reads 59 to
94 kHz over every corner and temperature. With HOLD high the 8 µm switch
moves it above 470 kHz, a time constant of 0.34 µs or less.
