Rajtik datasheet
================

Rajtik is a charge-pump PLL that makes the forwarded clock of a die-to-die link on IHP SG13G2. It multiplies a 50 MHz reference by N = 8, 10 or 12 to 400, 500 or 600 MHz at 1.2 V ±5% from -40 to 125 °C and drives the lane driver's differential input. The oscillator is a four-stage differential ring with a cross-coupled NMOS pair in each stage and eight overlapping bands. Its loop has two paths: an integral pump charges a 12 pF MIM capacitor, and a proportional pump drives an rppd-damped node, and both pumps scale together with a 4-bit trim. Calibration logic in the reference domain searches the band, trims the loop gain, detects lock, watches the integral node against a window and runs the frequency monitor.

Every analog block is a transistor schematic of kit devices, and the ring core is drawn. The loop is closed on those transistors in ngspice at every corner, and a real-number model of every block, fitted at each corner, carries the cold start, the temperature ramps and the noise budget.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Range
   * - supply VDD
     - 1.14 to 1.26 V
   * - junction temperature
     - -40 to 125 °C
   * - reference REF
     - 50 MHz, rail to rail
   * - output load
     - the lane driver's input (sg13g2_inv_16 and 50 fF on each side)
   * - corners judged
     - typ (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, resistors and capacitors at their worst case), fast (ff, 1.26 V, -40 °C, best case), each at both temperature ends where a row asks for it

Modes
-----

The mode is written in ``CTRL.mode`` while the logic is idle and taken at the next start.

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 16 16 16 16

   * - Mode
     - N
     - Output
     - Counter
     - FB
     - TAP (output/8)
     - Monitor count in 256 REF cycles
   * - 00
     - 8
     - 400 MHz
     - /2, /4
     - 50 MHz
     - 50 MHz
     - 256
   * - 01
     - 10
     - 500 MHz
     - /2, /5
     - 50 MHz
     - 62.5 MHz
     - 320
   * - 10
     - 12
     - 600 MHz
     - /2, /6
     - 50 MHz
     - 75 MHz
     - 384

Mode 11 is reserved. A write of it sets ``CFG_ERROR`` and leaves the mode.

Ports
-----

The macro is the analog top level ``rajtik_pll`` and the logic ``rajtik_logic``, joined on the control pins below.

.. list-table:: Analog top level, ``rajtik_pll``
   :header-rows: 1
   :widths: 24 12 64

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - REF
     - in
     - 50 MHz reference
   * - CKP, CKN
     - out
     - differential clock to the lane driver
   * - FB
     - out
     - feedback clock, output/N
   * - TAP
     - out
     - monitor tap, output/8
   * - WLO, WHI
     - out
     - vint below vtl (0.34·VDD), vint above vth (0.66·VDD), held from the last CMPCK
   * - EN
     - in
     - enables the bias
   * - PDEN
     - in
     - enables the phase detector
   * - HOLD
     - in
     - stops the integral pump
   * - PRESET1, PRESET0
     - in
     - forces vint to vmid (01), vtl (10) or vth (11); 00 releases it
   * - FUP, FDN
     - in
     - forces the proportional pump up or down
   * - CMPCK
     - in
     - clock of both window comparators
   * - BAND2 to BAND0
     - in
     - oscillator band
   * - DIV1, DIV0
     - in
     - counter modulus: 00 /4, 01 /5, 10 /6
   * - TRIM3 to TRIM0
     - in
     - pump scale, 15 + code units

.. list-table:: Logic, ``rajtik_logic``
   :header-rows: 1
   :widths: 24 12 64

   * - Pin
     - Direction
     - Function
   * - ref_clk
     - in
     - REF, which clocks the sequencer and the registers
   * - rst_n
     - in
     - asynchronous reset, released through two flip-flops in each clock domain
   * - tap, fb
     - in
     - TAP and FB from the analog top level, each counted in its own domain
   * - wlo, whi
     - in
     - window comparator outputs
   * - reg_addr[4:0], reg_wdata[7:0], reg_write
     - in
     - register port, synchronous to REF
   * - reg_rdata[7:0]
     - out
     - read data, registered, one cycle after the address
   * - en, pden, hold, preset[1:0], fup, fdn, cmpck, band[2:0], div[1:0], trim[3:0]
     - out
     - the analog controls above
   * - lock, loss_of_lock, band_fail, trim_fail, vint_warn, mon_flag
     - out
     - status, as in the STATUS register

Registers
---------

The port is synchronous to REF, with a 5-bit address and 8-bit data. Read data is registered. Unused addresses read 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 10 52

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CTRL
     - rw
     - 0x00
     - [0] enable, [1] start (reads 0), [3:2] mode, [4] band override, [5] trim override
   * - 0x01
     - BAND
     - rw
     - 0x04
     - [2:0] band, the search's result or, in idle with band override, the written code
   * - 0x02
     - TRIM
     - rw
     - 0x06
     - [3:0] trim code, the trim's result or, in idle with trim override, the written code
   * - 0x03
     - STATUS
     - r, w1c
     - 0x00
     - [0] LOCK, [1] LOSS_OF_LOCK (sticky), [2] BAND_FAIL, [3] TRIM_FAIL, [4] VINT_WARN, [5] MON_FLAG (sticky), [6] busy, [7] CFG_ERROR (sticky)
   * - 0x04
     - STATE
     - r
     - 0x00
     - [3:0] sequencer state
   * - 0x05, 0x06
     - COUNT
     - r
     - 0x0000
     - last count of the search or the trim, low byte first
   * - 0x07, 0x08
     - MON_COUNT
     - r
     - 0x0000
     - last complete monitor count over 256 REF cycles, low byte first
   * - 0x09
     - WAIT_BIAS
     - rw
     - 64
     - REF cycles of bias settling, at least 1
   * - 0x0A
     - WAIT_PRESET
     - rw
     - 38
     - preset wait in units of 4 cycles, at least 1
   * - 0x0B
     - WAIT_PRESET_EDGE
     - rw
     - 25
     - end-band preset wait in units of 4 cycles, at least 1
   * - 0x0C
     - WAIT_BAND
     - rw
     - 8
     - settling after each band trial, at least 4
   * - 0x0D
     - WAIT_FORCE
     - rw
     - 8
     - settling after FUP or FDN rises, at least 1

Sticky bits are cleared by writing 1 to them. The sequencer's states and every rule of the search and the trim are given in Calibration logic and behavioural model, and the module structure in the logic's own README.

Start-up and calibration
------------------------

After reset the logic is idle, with EN and PDEN low, HOLD high and vint preset to vmid. A CTRL write that sets enable and start together runs the whole sequence:

1. Bias. EN rises and the logic waits ``WAIT_BIAS`` (1.28 µs by default). The bias settles within 0.33 µs at every corner.
2. Preset. BAND is set to 4 and vint is charged to vmid through the ladder for ``WAIT_PRESET`` (3.04 µs by default, 25% beyond the slowest corner's settling).
3. Band search. Three binary trials of 32 REF cycles against 4·N, then the chosen band and its neighbour over 128 cycles each against 16·N, keeping the nearer on a logarithmic scale. An end band that misses the target at vmid is counted again at vth or vtl and kept only with a 10% drift allowance, else ``BAND_FAIL`` stops the sequence with PDEN low.
4. Gain trim. With vint held and TRIM at 6, the proportional pump is forced up and then down, TAP is counted over 128 cycles each, and the code that brings the step to 0.39·16·N counts is chosen. A code beyond either end sets ``TRIM_FAIL``, and the end code is used.
5. Acquire. PRESET and HOLD fall and PDEN rises. ``LOCK`` rises after four windows of 32 cycles in a row with the TAP count within ±1 of 4·N, no FB cycle slip and neither comparator firing.
6. Locked. BAND and TRIM are frozen. The frequency monitor, the slip detector and the window watch run until the next start.

The whole sequence took 21.9 to 24.4 µs on the model (see Results). The band never changes without a new start, so the loop rides a temperature ramp on the integral node alone.

Frequency monitor
-----------------

The monitor starts with the first LOCK after a start and runs until the next start, a disable or a reset, so it keeps counting while the sequencer reacquires after a loss. It sums the synchronised TAP count over back-to-back windows of 256 REF cycles and compares each sum with 32·N (256, 320 or 384). A window off by two counts or more sets MON_FLAG at its last cycle and LOSS_OF_LOCK one cycle later, both sticky, and clears LOCK. MON_COUNT holds the sum of the last complete window. A 1% error moves a whole window by 2.56 to 3.84 counts, so the window after the onset is always flagged, and the flag rises at most 512 cycles after the onset. A locked loop reads 32·N within one count. Note that acquire judges 32-cycle windows, which cannot see a 1% error, so LOCK can rise again while such an error lasts (design review M-1). LOSS_OF_LOCK and MON_FLAG stay set.

Results
-------

Every figure below comes from one ``signoff run signoff/rajtik.toml`` in the clean-clone ``.ci/run`` of commit c070e0c on 8 cores, except the rows marked ``make loop-modes``. The Source column says what was simulated. *Extracted* is the drawn ring's capacitance-only extraction with the other blocks as xschem schematics with their estimated wire loads, and nothing behavioural. *Schematic* is a block bench without the ring. *Model* is the real-number model with the logic in the loop, fitted at that corner from short transistor runs of the same netlists, extracted ring included. *Estimate* is the noise budget, which takes the ring's impulse sensitivity from charge kicks in one transistor transient and the device noise from ``.noise`` at the cycle's bias points, and carries every source through the model's loop. *Logic* is the RTL alone or on the committed model parameters, and *flow* the routed logic. Figures at a corner are the worse of -40 and 125 °C unless the row says otherwise. The logic and flow benches and the comparator offsets run once, without a process corner, and their figures stand in the typ column.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 8 8

   * - Figure
     - Limit
     - typ
     - slow
     - fast
     - Source
     - Bench
   * - lowest band at the window's bottom (MHz)
     - ≤ 400
     - 216.0
     - 192.5
     - 236.1
     - extracted
     - osc
   * - highest band at the window's top (MHz)
     - ≥ 600
     - 880.6
     - 712.7
     - 1067.6
     - extracted
     - osc
   * - least overlap of adjacent bands (%)
     - ≥ 5
     - 69.5
     - 63.0
     - 76.8
     - extracted
     - osc
   * - band 0 at vtl, band 7 at vth (MHz)
     - ≤ 400, ≥ 600
     - 238.5, 837.0
     - 211.5, 679.0
     - 262.2, 1012.1
     - extracted
     - osc
   * - highest frequency, band 7, vint and vprop at VDD (MHz)
     - dividers count at 1.25 times it
     - 1112
     - 878
     - 1384
     - extracted
     - osc, divover
   * - Kvi, Kvp at vmid near 600 MHz (MHz/V)
     - 700 to 1000, 1200 to 2400
     - 795, 1599
     - 738, 1443
     - 848, 1730
     - extracted
     - osc
   * - ring power near 600 MHz (mW)
     - ≤ 2.6
     - 1.61
     - 1.36
     - 2.01
     - extracted
     - osc
   * - frequency drift at fixed vint, -40 to 125 °C (%)
     - ≤ 10
     - 3.8
     - 5.8
     - 2.4
     - extracted
     - drift
   * - Kvp/Kvi of the converter at -40, 27, 125 °C
     - 1.8 to 2.2
     - 1.96 to 2.04
     - 1.96 to 2.05
     - 1.96 to 2.04
     - schematic
     - vctl
   * - duty cycle, 20 mismatch samples (%)
     - 46 to 54
     - 48.7 to 49.9
     - 48.8 to 50.2
     - 48.6 to 49.6
     - extracted
     - obuf
   * - comparator offset, 3 sigma of 20 mismatch samples (mV)
     - within ±10
     - cmpl 6.1, cmph 8.1
     -
     -
     - schematic
     - cmpoff
   * - largest phase error, last ten REF cycles, N = 12 (ps)
     - ≤ 100
     - 47.0
     - 22.7
     - 54.4
     - extracted
     - loop
   * - mean frequency error, last ten REF cycles, N = 12 (ppm)
     - within ±100
     - -10.4
     - 5.4
     - 40.6
     - extracted
     - loop
   * - reference spur at 600 MHz (dBc)
     - ≤ -32
     - -55.4
     - -63.9
     - -50.5
     - extracted
     - loop
   * - power at 600 MHz, buffer included (mW)
     - ≤ 14 at typ
     - 2.89
     -
     -
     - extracted
     - loop
   * - loop at N = 8: phase error (ps), frequency error (ppm), spur (dBc), power (mW)
     - ≤ 100, within ±100, ≤ -32
     - 49.9, -8.1, -53.6, 2.24
     -
     -
     - extracted
     - ``make loop-modes``
   * - loop at N = 10: phase error (ps), frequency error (ppm), spur (dBc), power (mW)
     - ≤ 100, within ±100, ≤ -32
     - 55.6, 58.5, -50.1, 2.56
     -
     -
     - extracted
     - ``make loop-modes``
   * - model against transistors, 1 ns phase step (% of the step)
     - ≤ 20
     - 8.1
     - 8.3
     - 10.1
     - model, extracted
     - loop
   * - bandwidth after trim, every mode and temperature (MHz)
     - 1.75 to 3.25
     - 2.06 to 2.20
     - 2.15 to 2.34
     - 2.02 to 2.24
     - model
     - model
   * - peaking after trim, every mode and temperature (dB)
     - ≤ 1.5
     - 0.85 to 1.04
     - 0.67 to 0.92
     - 0.98 to 1.20
     - model
     - model
   * - vint's least distance from a window edge in the ramps (%)
     - ≥ 10
     - 31.3
     - 25.0
     - 36.7
     - model
     - model
   * - losses of lock, band changes in the ramps
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - model
     - model
   * - cold start to lock with search and trim (µs)
     - ≤ 25 (stretch)
     - 21.9
     - 24.4
     - 21.9
     - model
     - model
   * - starts from vint at VDD that never lock, failed model checks
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - model
     - model
   * - random jitter, 10 kHz to 25 MHz at 600 MHz (ps rms)
     - ≤ 15
     - 63.5
     - 69.4
     - 59.2
     - estimate
     - model
   * - oscillator figure of merit at 1 MHz (dB)
     - ≤ -140 (stretch)
     - -129.8
     - -130.0
     - -129.3
     - estimate
     - model
   * - failed checks of the logic bench, outputs unknown after reset
     - 0, 0
     - 0, 0
     -
     -
     - logic
     - logic
   * - 1% frequency error to MON_FLAG, worst case (REF cycles)
     - ≤ 512
     - 440
     -
     -
     - logic on the model
     - logic
   * - monitor flags on a locked loop, ramps included
     - 0
     - 0
     -
     -
     - logic on the model
     - logic
   * - worst setup, hold slack of the routed logic, slow and fast (ns)
     - ≥ 0, ≥ 0
     - 2.182, 0.053
     -
     -
     - flow
     - flow
   * - detailed-route violations
     - 0
     - 0
     -
     -
     - flow
     - flow

The band plan centres the extracted ring: at N = 12 the loop bench chose band 5 with vint preset to 0.622 V at typ, band 7 at 0.577 V at slow and band 4 at 0.619 V at fast, all within 0.03 of VDD of vmid. The trim never reached an end code. The spur is the largest sideband at any multiple of REF/8 within ±50 MHz of the carrier, read with the comparators clocked at REF/8 from the last three REF/8 periods of a 0.96 µs run. At fast the loop is still settling in that window, so that figure reads a few dB high. The model rows take every mode (N = 8, 10, 12) and temperature after trim, and the ramps start from each end after a search at that end with the target at the search's decision boundary. The two ``make loop-modes`` runs used the deck, the extracted ring and the models of commit 41df735, outside CI.

The monitor's detection time is the worst of 192 cases: a persistent 1% error of both signs in each mode, from a feedback counter that takes one count more or fewer in N/200 of its cycles, with the onset at 32 phases of the 256-cycle window. The false-flag count covers a locked loop in each mode and the -40 to 125 °C ramp and back at each corner's fitted parameters (N = 12 at typ, 10 at slow, 8 at fast). The flow times the routed logic at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) libraries with a 5% derate, with REF at 20 ns and TAP and FB at 4.6 ns, which is an eighth of the oscillator's highest frequency at the fast corner (1384 MHz) plus 20%.

The noise budget runs at each corner's own temperature with the ring at 600 MHz and N = 12. Its random jitter and figure of merit are estimates from simulated sensitivities and device noise, never from a noiseless transient. The converter vctl gives 97% of the jitter variance at every corner, the bias 2%, Rp 0.7% and the ring's own devices 0.5%. The ring alone, with its own noise and power, has a figure of merit of -153 dB, and the figure in the table counts the converter's noise and power with it.

Out of reach
------------

Random jitter is the one binding row that the design misses. The noise budget gives 69.4 ps at slow, 63.5 ps at typ and 59.2 ps at fast against 15 ps, and the converter vctl, whose device noise referred to vint is 270 nV/√Hz at 1 MHz, gives 97% of it. The loop's bandwidth of about 2.2 MHz leaves that noise unsuppressed where it peaks. Three changes of the converter were simulated at slow with the same budget, in by-hand runs of its noise decks and its vctl and osc benches (note noise-converter-attempts): devices twice as long and wide at the same currents gave 64.7 ps, twice the current in the signal path 51.7 ps and source-degenerated mirrors on top of that 48.4 ps, and the last two draw more than the converter's 0.4 mW. Each step gained 0.6 to 2 dB against the 15 dB still needed, so this converter can't meet the row within its power. The stretch row for the oscillator's figure of merit is missed for the same reason (-130.0 dB at slow against -140 dB), while the ring alone reaches -153 dB.

One run time stays over its budget, the logic bench's CPU time (section Sign-off run). That row stands in the pending list of the sign-off configuration, as do the parts of the plan's later changes that are not built yet (the quieter converter, with its pumps, filter and trim target, and the integral pump across the window) and the eight open findings of the design review of the monitor, the logic flow and the noise budget (Design review, sections Monitor, logic flow and noise budget, and Changes to the plan after the landings). Of those findings, M-1 lets LOCK rise again while a 1% error lasts, F-1 lets the flow bench accept slack from a design whose clock port is missing, and N-1 leaves the budget's factors of 2 without a test.

Sign-off run
------------

The sign-off is ``.ci/run`` in a fresh clone with an empty HOME on an 8-core machine, where ``signoff`` runs every bench on one core of its own, as many at once as cores are free when CI starts. After the benches were shortened (note ci-time) it was run alone on the machine, and with the machine held busy beside it by a second job on four cores: four transistor loop benches at a time at the loop's spread settings, each one ngspice process. The first run beside that job (commit 5b86a13) still started eight benches, so each got about half a core, and the model bench ran past its 30-minute time-out at every corner. Since then CI takes only the free cores. Every other run below ended with SIGNOFF OPEN for ``signoff/rajtik.toml``, every open item in ``signoff/pending``, and SIGNOFF PASS for ``signoff/ring.toml``, and ``.ci/run`` exited 0, with the same 561 figures as the run of commit c070e0c in section Results. A command bench's time is the one that it prints, its wall time on its own core, except the logic bench's, which is its CPU time.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 8 15 15 7 8 9

   * - Run
     - Benches at once
     - Wall (min)
     - CPU (min)
     - loop typ, slow, fast (min)
     - model typ, slow, fast (min)
     - flow (min)
     - logic (CPU s)
     - faults (s)
   * - budget
     -
     - 45
     - 150
     - 20
     - 15
     - 10
     - 120
     -
   * - c070e0c, alone
     - 8
     - 26.5
     - 173
     - 18.0, 16.5, 19.4
     - 14.7, 14.5, 15.1
     - 7.1
     - 160
     - 159
   * - 5b86a13, beside the job
     - 8
     - 48.2
     - 172
     - 36.1, 34.2, 36.7
     - time-out at 30
     - 7.7
     - 169
     - 149
   * - e74e873, beside the job
     - 4
     - 38.5
     - 145
     - 14.3, 13.1, 15.2
     - 12.5, 12.2, 12.7
     - 6.0
     - 134
     - 135
   * - e74e873, alone
     - 8
     - 21.5
     - 143
     - 14.6, 13.2, 15.6
     - 12.3, 12.1, 12.6
     - 5.9
     - 130
     - 139

The model bench spends about 6 minutes a corner on its fit (the ring deck 4.3 minutes), 3.5 on its 36 Icarus runs and 5 on the noise decks (nearly all of it in the free and kicked ring transients), and the loop bench about 13 minutes on its closed-loop run of 0.96 µs at 50 steps a cycle (run of c070e0c). The logic bench's four Icarus runs of the model are 97% of its time. The same deck ran at different speeds at different times on this machine: the loop bench's phase run took 55 to 68 s with four benches at once and nothing else running, and 35 to 47 s with four benches beside the four-core job an hour later. The logic bench misses its budget in every run, and stays in ``signoff/pending``. In the runs of commit e74e873, alone and beside the job, every other bench and the whole run met their budgets. The run of commit c070e0c, with the same benches and the same figures, missed the model bench's at fast by 0.1 minutes and the CPU time by 23 minutes. Each of the four planted faults was caught: the cpi fault by ``cpi_up`` (2.57 µA at fast), the logic fault by ``logic_bench`` (3 failures), the lpf fault by ``lpf_ripple_pole`` (0.77 to 1.18 MHz against 6 to 15 MHz, in 39 s) and the ring's layout fault by LVS.

Power and area
--------------

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Power at 600 MHz (mW)
     - typ
     - slow
     - fast
     - Bench
   * - whole PLL at N = 12, buffer included
     - 2.89
     -
     -
     - loop
   * - ring, band nearest 600 MHz at vmid
     - 1.61
     - 1.36
     - 2.01
     - osc
   * - converter vctl
     - 0.37
     -
     -
     - osc
   * - output buffer with the lane driver's input
     - 0.51
     - 0.43
     - 0.61
     - obuf
   * - d2s, three div2 and the counter
     - 0.10
     - 0.08
     - 0.12
     - div
   * - bias and ladder
     - 0.08
     - 0.08
     - 0.10
     - bias
   * - cmpl and cmph at REF/8
     - 0.008
     - 0.007
     - 0.010
     - cmp

Every figure is from the transistor benches of the CI run named under Results, on the extracted ring where the bench holds it. The specification's limit is 14 mW at typ, buffer included, and it sets power at typ only. The ring core is drawn in 115.4 by 27.0 µm (3115 µm², ``ring.area_um2`` of ``signoff run signoff/ring.toml`` in the same CI run) and carries 756 fF of extracted wiring. The routed logic holds 5645 cells without fillers in 75 263 µm² of cells, 47% of its core (flow bench of the same run). The other analog blocks are not drawn, so the macro has no total area yet.

Plots
-----

.. figure:: img/tuning.png

   Tuning curves of the eight bands against vint at the typical corner, extracted ring (``doc/tuning.sp``, ``make plots``).

.. figure:: img/lock.png

   Phase error at every REF edge after a 1 ns step of REF, closed transistor loop at N = 12, typical corner, extracted ring. From the typical loop bench of the CI run named under Results (``make doc/img/lock.png LOOP_DATA=build/signoff/rajtik/spec/loop/typ/closed.dat``).

.. figure:: img/phase_noise.png

   Phase noise by source at the worst corner, from the noise budget (model with simulated sensitivities and device noise). From the slow model bench of the CI run named under Results (``make doc/img/phase_noise.png NOISE_DATA=build/signoff/rajtik/spec/model/slow/noise_spectra.txt``). The converter's curve lies under the total.

.. figure:: img/ring_layout.png

   The drawn ring core, 115.4 by 27.0 µm (``doc/layout.py`` from the GDS that ``layout/ring.tcl`` draws).
