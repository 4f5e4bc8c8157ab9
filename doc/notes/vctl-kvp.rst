Proportional gain short of 2 Kvi
================================

With the pair at 10 um per side the proportional slope was 105 uA/V against
the 165 uA/V needed (dc sweep of a prototype converter, typical, schematic).
After R was shortened, the 40 um pair with 0.85 kohm of degeneration gave
Kvp/Kvi = 1.87 (osc bench, typical, schematic).

Cause: the tail is fixed at 35% of the current at vmid, so the pair's own 1/gm
already makes up most of R/2. Width helps only until the pair is in weak
inversion.

Fix: 40 um per side and 0.45 kohm of degeneration give Kvp/Kvi = 2.03
(osc bench, typical, schematic). Kvp therefore follows kT/q more than R.

The ratio is not held over the corners. The osc bench gives Kvp/Kvi = 1.52 at
slow (125 C) and 2.58 at fast (-40 C), schematic. With a saturation of 35% and
a slope of 2/R, the share of 1/gm in R/2 is set by kT/q over the linear range
of about 0.1 VDD, so no sizing of this pair removes it.
