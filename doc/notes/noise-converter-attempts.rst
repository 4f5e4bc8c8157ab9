Converter noise: sizing attempts
================================

The converter vctl sets 96.7 % of the random jitter at slow (note
noise-converter). Three changes to its sizing were tried against the noise
budget at slow (125 °C, 1.14 V). None of them brings the jitter near the 15 ps
limit, and the one that lowered it most needs more supply current than the
converter is allowed, so the schematic of vctl is unchanged.

Method
------

Each attempt replaced the vctl subcircuit in the slow corner's cell netlist of
the model bench (the extracted ring included) and reran the two converter
decks of the noise budget on it, about 1 s of ngspice. The ring's kicks and
``.noise`` results, the pumps, the filter resistor, and the loop (Kvi 759
MHz/V, Kvp 1487 MHz/V, Ii 1.936 µA, Ip 8.551 µA, with C1, Rp and C2 of the
slow fit at 125 °C and half a REF period of delay) were kept from one model
bench run on the unchanged converter. The figures were then recomputed with
the budget of the model bench. The same rerun on the unchanged converter gave
69.42 ps and -130.01 dB, as the model bench did.

``fom_db`` counts the ring and converter power of that base run (1.666 mW), so
it leaves out the converter current added by attempts 2 and 3. The loop gains
are held as well, although the attempts move Kvi at slow by 2 %.

The converter's own rows come from the vctl and osc benches at slow (schematic
converter, extracted ring), 1 to 2 s and 262 to 307 s a run.

Attempts
--------

1. Longer and wider devices at the same currents. The mirrors from G1, G2, GA
   and GB went from 0.5 µm to 1 µm at twice the width, the NMOS mirrors of the
   proportional path (MTD, MTA, MTB, MKD, MKM) from 2 µm to 4 µm at twice the
   width, and every amplifier's input pair and load to twice the length and
   width. The diodes MDN, MMN and MDP keep the ring's 0.26 µm, because their
   ratio to the ring's starving devices depends on it.
2. Attempt 1 with twice the current in the signal path. Every rppd of R, 5R
   and RD went from 1 µm to 2 µm wide, every mirror from G1, G2, GA, GB and
   TD and the mirror MKD, MKM doubled in width, and MDN went from 2 µm to 4 µm,
   so that the ring still sees the same vcn. MMN stayed at 4 µm, which keeps
   the vcp side at its old current. The tails of the vint amplifier and of
   both amplifiers of the proportional path went from 5 µA to 10 µA.
3. Attempt 2 with rppd source degeneration on the mirrors from G2 (MS2, MC2,
   MC3, MCP), from GA and GB (MSA, MSB, MKB) and on MKD and MKM, each resistor
   scaled to its device's width. The drop at vmid is 0.10 V on the mirrors
   from G2 and 0.04 V on the others. MS1 and MC1 were left without it, because
   with vint at 0.7 VDD MS1 has only about 0.34 V across it at slow. Attempt 3
   missed the converter's power, so it was then mended: MMN and MDP were
   halved (2 µm and 4 µm), which halves the vcp side's current at the same
   density, and the amplifier tails went back to 5 µA.

Results
-------

Noise at slow, 125 °C, referred to vint (the budget's converter entry):

==============  ==================  ===================  ========  ==========
Attempt         1 MHz (nV/√Hz)      10 MHz (nV/√Hz)      rj (ps)   FoM (dB)
==============  ==================  ===================  ========  ==========
base            273                 194                  69.42     -130.01
1               255                 184                  64.67     -130.61
2               202                 135                  51.71     -132.63
3               189                 117                  48.42     -133.19
3, mended       239                 129                  60.33     -131.16
==============  ==================  ===================  ========  ==========

Rows at slow (vctl and osc benches):

==============  ==============  ===========  ===========  ==========  =========
Attempt         Kvp/Kvi         Kvi (MHz/V)  Kvp (MHz/V)  vctl (mW)   Result
==============  ==============  ===========  ===========  ==========  =========
base            1.956 to 2.048  738          1443         0.298       met
1               2.034 to 2.126  723          1471         0.300       met
2               2.037 to 2.124  723          1473         0.478       power
3               1.877 to 1.967  not run      not run      not run     power
3, mended       1.870 to 1.969  724          1354         0.401       power
==============  ==============  ===========  ===========  ==========  =========

Attempt 3 carries the currents of attempt 2, so its osc run was left out and
the power row counts as missed. Every other osc row (tuning_low, tuning_high,
band_overlap, osc_band0_vtl, osc_band7_vth, osc_start, osc_highest,
osc_ring_power) was met in attempts 1 and 2 and in the mended attempt 3. The
cpp bench, which reads the proportional step through the converter, was not
run, nor was any corner but slow. Result names the missed converter row, and
every attempt misses random_jitter.

Conclusion
----------

The converter's own part of the jitter went from 68.3 ps to 63.4 ps with
longer devices (0.7 dB), to 50.1 ps with twice the current (2.0 dB more) and
to 46.9 ps with degeneration (0.6 dB more). Longer devices did little because
much of the noise in the band is white (194 nV/√Hz at 10 MHz in the base) and
the diode MDN, whose length follows the ring, was not changed. After attempt
3, the diode MDN gives 24 % of the vcn noise at 1 MHz, the two amplifiers of
the proportional path together 34 % and MS1 with MC1 11 %, and no other device
more than 6 %. Reaching about 8 ps needs another 15 dB.

Its noise falls as its current rises, but the converter drew 0.298 mW at slow
in the base osc run, and note vctl-kvp gives 0.368 to 0.371 mW at typical,
against 0.4 mW. Attempt 2 needed 0.478 mW at slow for 2.7 dB, and the mended
attempt 3 gave up most of that gain and still drew 0.401 mW. Its degeneration
of the proportional mirrors also lowered Kvp at slow from 1473 MHz/V to 1354
MHz/V, which leaves Kvp/Kvi at 1.87 in the vctl bench. Sizing and degeneration
of this converter therefore do not reach the 15 ps row within its power, and
random_jitter and oscillator_fom stay open.