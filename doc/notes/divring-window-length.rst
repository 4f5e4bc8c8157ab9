Divider bench too short for the extracted ring
==============================================

With the drawn ring, the divring bench printed no counter ratio at the slow
corner at either temperature end: the measure of FB's fourth rising edge fell
outside the 46 ns run.

Cause: the bench counts ring cycles between an output's second and a later
rising edge, each window 24 ring cycles long. The extracted ring in band 7
with vint and vprop at VDD runs at 910 to 934 MHz at slow, against 1287 MHz
on the schematic with estimated wire loads, so FB's second edge comes at
27 ns and its fourth near 53 ns.

Fix: the run is 64 ns long. Run on the extracted ring at slow, 125 °C
(signoff sim, divring): see the ratios in the README.
