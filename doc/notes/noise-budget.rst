Noise budget
============

The model bench estimates the random jitter of the loop at 600 MHz (N = 12)
and the figure of merit of the oscillator from simulated sensitivities and
device noise. ngspice has no periodic noise analysis and its devices are
silent in transient, so both figures are estimates, and the bench says so in
its output. The transistor decks are written and run by ``rajtik/noise.py``
as one process beside the fit, one ngspice thread at a time, and the bench
joins them before it prints. Their results go to ``noise/measured.json`` and
the spectra by source to ``noise_spectra.txt`` in the run folder.

Ring
----

The band and vint for 600 MHz come from the committed ring table of the
corner (``model/params.json`` at typ, ``model/corners/<corner>/`` otherwise),
with vint as near vmid as the bands allow, at the corner's temperature. The
ring, the converter and the ring's next stages are placed as in the ring
fit, except for the converter's bias. An operating point of the bias block
on the converter comes first, and every deck of the budget takes its nbias
and vmid, with vprop resting at that vmid. The converter's noise deck with
the bias block must find the same levels within 2 mV. A 12 ns probe run
checks the frequency and moves vint once by the table's slope if it is
more than 1 % off.

One transient then runs twice with 200 steps a cycle, once free and once
with charge kicks (triangles of 20 ps base) into p0, five periods apart:

================================  =======  ==========================
Kicks                             Charge   Phases
================================  =======  ==========================
sensitivity                       1 fC     32, golden-ratio sequence
linearity repeat                  1 fC     0 and 0.42
linearity repeat                  0.5 fC   0 and 0.42
symmetry check into n0            1 fC     0.5 and 0.92
================================  =======  ==========================

The repeats come first, so that the probe's period still places them near
the largest magnitude of h. The shift of each kick is the mean offset of the kicked crossings of p0 - n0
over the two periods before the next kick, less the same before this kick.
Phases are read from the free run's own crossings. The ring is four
identical stages with both outputs, so the sensitivity h and the noise of p0
stand for all eight nodes. A node's swing charge is its capacitance (AC
admittance of the forced node at 100 MHz) times VDD, about 170 fC at slow,
so a 1 fC kick is small.

The device noise comes from ``.noise`` at 32 bias points over one free
cycle. Every phase node is forced to its voltage at that point, vcn and vcp
to their mean, and the output is the noise current of the source that forces
p0, read through a CCVS. Each spectrum is fitted as A + B/f up to 200 MHz.

With h(φ) and the one-sided density S(φ, f) = A(φ) + B(φ)/f of one node and
eight nodes alike,

* the timing variance grows as c·t, with c = 8 · mean(h² A) / 2,
* the slow part of the noise moves the frequency, with F = 8 · mean(h √B)²,
* L(f) = f0² c / f² + f0² F / (2 f³).

For a sinusoidal h the first line gives Hajimiri's Γrms² S / (2 q_max² Δω²)
exactly, which ``tests/test_noise.py`` checks.

Converter
---------

The ring moves with both of the converter's outputs, so the converter's
noise is taken as frequency noise at the oscillator, with the correlation of
vcn and vcp included. The ring's frequency sensitivities Sn = df/dvcn and
Sp = df/dvcp come from five transients of 14 ns with vcn and vcp forced to
their means over the free run, then each moved by +5 mV and -5 mV in turn.
The frequency is read from the rising crossings of p0 - n0 after 4 ns, and
the run at the means must lie within 3 % of f0. ``.noise`` of the converter
then reads the node of two voltage-controlled sources in series,
Sn·v(vcn) + Sp·v(vcp), written in GHz so that the node stays near a volt.
Its output is the one-sided frequency density at the oscillator.

The deck runs twice, once on the bias block and once on voltage sources at
the bias block's levels. The second is the converter's own term, and the
difference of the two is the term of bias and vmid. The ratio of output to
input-referred noise at 1 kHz is the Kvi of the deck. It is used only to
print the converter's density referred to vint, never in the sums, because
``inoise`` divides by the converter's gain at each frequency and its own
poles would lift the referred figure above them.

Loop
----

Every other source is sized from its own devices and shaped by the fitted
loop at the corner's temperature (``closedloop.open_loop_gain`` with Kvi,
Kvp, Ii and Ip of the locked N = 12 run, C1, Rp and C2 of the fit, and half
a REF period of delay):

========================  =============================================  ================
Source                    Size                                           Path to output
========================  =============================================  ================
ring devices              kicks and ``.noise`` above                     1/(1+G)
converter vctl            frequency noise above, nbias and vmid from     1/s, 1/(1+G)
                          noiseless sources
bias and vmid             the same with the bias block, less the above   1/s, 1/(1+G)
filter resistor Rp        ``.noise`` of vprop of the lpf alone           Kvp/s, 1/(1+G)
integral pump             ``.noise`` of its current with UP and DN on,   1/(s C1), Kvi/s,
                          TRIM 6, times the both-on share of REF         1/(1+G)
                          (white) and its square (flicker)
proportional pump         the same into Rp with C2                       Kvp/s, 1/(1+G)
detector and dividers     c of the ring times the fitted delays of the   G/(1+G)
                          detector, d2s, div2 and the counter, once
                          every REF edge
========================  =============================================  ================

The detector and divider entry is an estimate from the fitted delays, not
from ``.noise`` at their switching edge. It takes the ring's own rate of
timing variance for gates of the same process and temperature.

Figures
-------

``rj_ps`` is the square root of 2 ∫ L(f) df from 10 kHz to 25 MHz over
2π · 600 MHz. ``fom_db`` is L(1 MHz) of the free-running oscillator, ring
and converter, less 20 log10(f0 / 1 MHz), plus 10 log10(P / 1 mW), with P
the supply power of the ring and the converter in the free run. The bench
also prints the figure of merit of the ring alone, from its own noise and
power, as a comment line.

==========================  =========  ==============================================
Figure                      Unit       Meaning
==========================  =========  ==============================================
``rj_ps``                   ps         random jitter, 10 kHz to 25 MHz
``fom_db``                  dB         figure of merit at 1 MHz
``share_ring_pct``          %          ring devices
``share_vctl_pct``          %          converter vctl
``share_bias_pct``          %          bias and vmid
``share_rp_pct``            %          filter resistor Rp
``share_cpi_pct``           %          integral pump
``share_cpp_pct``           %          proportional pump
``share_edges_pct``         %          detector and dividers
``vctl_noise_100k_hz``      Hz/√Hz     converter's frequency noise at 100 kHz
``vctl_noise_1m_hz``        Hz/√Hz     the same at 1 MHz
``vctl_noise_10m_hz``       Hz/√Hz     the same at 10 MHz
==========================  =========  ==============================================

Each share is of the jitter variance in the band. The converter's densities
are its own term at the oscillator, without the bias block.

Tests
-----

``tests/test_noise.py`` runs the whole budget on a loop whose integral path
and ripple pole lie far outside the band, so that G = a/(jf) and every
source inside the loop sees f²/(f² + a²). With one source switched on at a
time (converter, bias, Rp, either pump, ring) the jitter must match the
closed form within 1 %, as must the detector and dividers beside the ring
and the figure of merit of ring and converter. A synthetic ``.noise`` sweep
of known gain, pole and density (``tests/cases/noise/vctl_sweep.dat``) must
give back its frequency density, its Kvi and its density referred to vint.
