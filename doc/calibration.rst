Calibration logic and behavioural model
========================================

The logic runs in the REF domain (50 MHz, 20 ns) and brings the loop from reset to lock in four phases: bias settling, band search, gain trim and lock. It then watches the loop until the next start. TAP (oscillator/8) and FB (oscillator/N) are counted in their own clock domains by binary counters that are copied to Gray code, synchronised into REF by two flip-flops and decoded there. Every count below is the difference of two such samples, so a count can be one off in either direction.

Sequence
--------

The sequence starts when ``CTRL.enable`` is set and ``CTRL.start`` is written with 1. A start is accepted in idle, in the stop state that follows ``BAND_FAIL`` and while locked, and runs the whole sequence again. The mode (N) is taken from ``CTRL.mode`` at the start and held until the next one. Clearing ``enable`` returns the logic to idle at once, with PDEN low and HOLD and PRESET high, from any state.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Phase
     - Analog controls
     - Action
   * - idle
     - EN low, PDEN low, HOLD high, PRESET vmid, FUP and FDN low
     - waits for a start
   * - bias
     - EN high, otherwise as idle
     - waits ``WAIT_BIAS`` (default 64 cycles, 1.28 us)
   * - preset
     - PRESET vmid, HOLD high, BAND 4
     - waits ``WAIT_PRESET`` (default 152 cycles, 3.04 us) for C1 to reach vmid through the ladder
   * - search
     - PRESET vmid, HOLD high
     - three bits, then the neighbour, then the end-band recount
   * - trim
     - PRESET vmid, HOLD high, TRIM 6, FUP then FDN
     - two counts of 128 cycles and the code computation
   * - acquire
     - PRESET off, HOLD low, PDEN high
     - waits for four good lock windows in a row
   * - locked
     - as acquire
     - lock and window watch, frequency monitor, band and trim frozen

Band search
-----------

The target counts are 4·N for a window of 32 cycles and 16·N for 128 cycles (48 and 192 at N = 12). Each trial sets BAND, waits ``WAIT_BAND`` (default 8 cycles) and counts TAP.

1. Binary part: code starts at 0. For bit 2, 1 and 0 the trial code is code with that bit set. The bit is kept when the 32-cycle count is at most 4·N, so the result is the highest code whose frequency at vmid is not above the target, within one count.
2. Neighbour: the chosen code c is counted over 128 cycles (C_c). If C_c is above 16·N, c − 1 is counted too, otherwise c + 1 (when it exists). Of the two, the one nearer to the target on a logarithmic scale is kept: the upper code u wins over the lower code l when (16·N)² > C_l·C_u. A logarithmic choice centres vint better than a linear one, because Kvi/f falls as vint rises.
3. End bands: if the result is code 7 and C_7 < 16·N, vint is preset to vth, the logic waits ``WAIT_PRESET_EDGE`` (default 100 cycles) and counts band 7 again. Band 7 is kept only when the target lies below its frequency at vth by the drift allowance of 10% (10·C_vth ≥ 11·16·N), and ``BAND_FAIL`` is set otherwise. Code 0 with C_0 > 16·N is counted again at vtl in the same way and kept only when 11·C_vtl ≤ 10·16·N. The allowance keeps the ramp reserve for a target that only an end band reaches. The trim then runs with vint held at that tap, because Kvp does not depend on vint.

``BAND_FAIL`` stops the sequence in a state that keeps PDEN low. The search takes about 8 us.

Gain trim
---------

With vint preset (to vmid, or to the end-band tap) and the integral pump held, TRIM is set to 6. FUP is asserted for ``WAIT_FORCE`` (default 8 cycles, against an Rp·C2 of 14 ns) and TAP is counted over 128 cycles (C_up). FDN then does the same (C_dn). The difference D6 = C_up − C_dn measures Kvp·Ip·Rp at code 6. The wanted difference is D* = 0.465·16·N counts (59.52, 74.4 and 89.28 at N = 8, 10 and 12), which is a proportional step of 2π·fc·N with fc = 1.85 MHz. Because both pumps scale as 15 + code, the code is the one of 0 to 15 that minimises \|(15 + code)·D6 − 21·D*\|. It is found by stepping through the sixteen codes, one a cycle. When the unrounded code lies outside −0.5 to 15.5, the nearest end code is used and ``TRIM_FAIL`` is set, and the sequence goes on to lock. The trim takes about 5.5 us.

Note that Kvp does not depend on vint to first order, since the proportional current is added to the current that sets the frequency, so the step measured at vmid holds where the loop locks. The converter forces vprop on a resistor network that matches the one of vint, so it stays linear well beyond the forced step of about ±170 mV at TRIM 6, and the model uses the fitted curve all the same.

Lock and watch
--------------

In acquire and locked, TAP is counted over back-to-back windows of 32 cycles. FB is counted in its own domain as well and sampled on the falling edge of REF, which in lock lies half a period away from the FB edges, so each window of a locked loop counts exactly 32 FB cycles. The logic keeps the running difference of REF and FB cycles from the first window of acquire. A window is good when its TAP count is within ±1 of 4·N, the difference has not changed during it, and neither WLO nor WHI is asserted. ``LOCK`` rises after four good windows in a row. While locked:

- a window whose TAP count is off by 2 or more sets ``LOSS_OF_LOCK`` (sticky) and clears ``LOCK``
- any change of the REF to FB difference is a cycle slip, which also sets ``LOSS_OF_LOCK``
- a monitor window whose count is off by 2 or more sets ``MON_FLAG`` (sticky) and ``LOSS_OF_LOCK``
- WLO or WHI, sampled after the comparator clock's falling edge and synchronised, sets ``VINT_WARN`` for as long as it lasts
- BAND and TRIM never change; only a new start runs the search again

The frequency monitor counts TAP over back-to-back windows of 256 cycles against 32·N (256, 320 and 384 at N = 8, 10 and 12) from the same synchronised count. It starts with the first ``LOCK`` after a start and keeps counting while the logic reacquires after a loss, until the next start or a disable. A 1% error moves a window by 2.56 to 3.84 counts, so it is flagged within two windows of its onset. ``MON_COUNT`` holds the count of the last complete window. A steady error below one count a window, 1/(32·N), is never flagged, and one above two counts, 2/(32·N), flags every window.

After a loss, ``LOCK`` rises again only when four good windows have followed it and a monitor window that began no earlier than the loss has ended within one count of 32·N. A 32-cycle window moves by only 0.32 to 0.48 counts at a 1% error, so without that rule ``LOCK`` would rise between flagged monitor windows for as long as the error lasts.

Loss of lock does not restart the sequence by itself. The comparator clock CMPCK is REF/8, made by the logic.

Registers
---------

A synchronous port in the REF domain (address 5 bits, data 8 bits, write strobe, read data registered). Unused addresses read 0. COUNT and MON_COUNT are read low byte first. The read of the low byte keeps the high byte of the same value for the read that follows, so a count that changes between the two reads is never mixed.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 64

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CTRL
     - rw
     - [0] enable, [1] start (reads 0), [3:2] mode (00 N = 8, 01 N = 10, 10 N = 12; 11 is reserved and a write of it leaves the mode unchanged and sets ``CFG_ERROR``), [4] band override, [5] trim override
   * - 0x01
     - BAND
     - rw
     - [2:0] band. Written only while idle and with band override set; otherwise the search's result
   * - 0x02
     - TRIM
     - rw
     - [3:0] trim code. Written only while idle and with trim override set
   * - 0x03
     - STATUS
     - r, w1c
     - [0] LOCK, [1] LOSS_OF_LOCK (sticky), [2] BAND_FAIL, [3] TRIM_FAIL, [4] VINT_WARN, [5] MON_FLAG (sticky), [6] busy, [7] CFG_ERROR (sticky)
   * - 0x04
     - STATE
     - r
     - [3:0] sequencer state
   * - 0x05, 0x06
     - COUNT
     - r
     - last count of the search or trim, 16 bits, low byte first
   * - 0x07, 0x08
     - MON_COUNT
     - r
     - monitor count over 256 cycles, 16 bits, low byte first
   * - 0x09
     - WAIT_BIAS
     - rw
     - cycles, default 64
   * - 0x0A
     - WAIT_PRESET
     - rw
     - units of 4 cycles, default 38 (152 cycles)
   * - 0x0B
     - WAIT_PRESET_EDGE
     - rw
     - units of 4 cycles, default 25 (100 cycles)
   * - 0x0C
     - WAIT_BAND
     - rw
     - cycles, default 8, at least 4
   * - 0x0D
     - WAIT_FORCE
     - rw
     - cycles, default 8

A start written during the bias, preset, search, trim or acquire phase is ignored and sets ``CFG_ERROR``, as does a write of the mode outside idle, which leaves the mode unchanged. A write to a read-only register, or to BAND or TRIM outside idle or without its override, is ignored. With band override set the search is skipped and BAND is used as written, and with trim override set the trim is skipped. ``WAIT_BAND`` is never taken below 4 cycles, so that a count never starts while the synchroniser still carries the previous band, and the other waits never below 1.

Reset
-----

RESET_N is asserted asynchronously in the REF, TAP and FB domains and released in each through two flip-flops of that domain. TAP and FB stop while EN is low, so their counters may hold any value after reset, and every count is therefore the difference of two samples modulo the counter's width. The first two windows after the oscillator starts are discarded. Every output is defined one REF cycle after reset is asserted, with FUP, FDN and PDEN low.

Behavioural model
-----------------

Each leaf cell has a real-number SystemVerilog model with the leaf's ports, analog nodes as ``real``. They are joined in ``rajtik_pll`` exactly as in the SPICE top level. The models are event-driven and exact between events:

- ring with vctl: the oscillator toggles its phases every half period, with the frequency f(band, vint, vprop, T) interpolated from a fitted table. The table holds the frequency at vmid for all eight bands, the tuning curve over vint in bands 0, 3 and 7 (seven points from 0.30 to 0.70 VDD and the rails), which the other bands take by interpolation in band, and the proportional gain and its saturation at each end. For the comparison with the transistor loop the table is anchored to the frequencies that the loop bench measures open loop in the chosen band, and the model starts from the same band, TRIM, vint, vprop and divider phase.
- pfd: tri-state, UP and DN rise on their edges and both reset after the fitted both-on time, with a fitted static offset.
- cpi and cpp: currents Ii and Ip from IREF and TRIM, the fitted up/down mismatch, HOLD and PRESET (vint relaxes to the preset tap with the fitted time constant), FUP and FDN.
- lpf: C1 on vint, vprop relaxes to vmid through Rp with C2, integrated exactly for each piecewise-constant pump current.
- d2s, div2, cnt: edge copies with a fitted delay, dividing by 2 and by 4, 5 or 6.
- cmpl, cmph: sample on CMPCK with a fitted offset, result held until the next clock.
- bias: ladder fractions, IREF and a start-up delay after EN.
- obuf: edges with a fitted delay and duty.

Every parameter is fitted at the corner's process and supply from short block benches at -40, 27 and 125 °C, the three temperatures of one block in one ngspice process, and taken at other temperatures by quadratic interpolation through the three points. The temperature is a real value that the testbench may change during a run. Assertions check that vint and vprop stay inside the rails and the pumps' compliance, that the frequency stays inside the fitted range, that no digital pin is unknown after reset, and that the band does not change while locked.

The model bench runs, at each corner and N = 8, 10 and 12: a cold start to lock with the logic in the loop; the closed-loop response to a small REF phase step after trim, from which bandwidth and peaking are computed (impulse response from the step, Fourier transform); and two temperature ramps (-40 to 125 °C and back, 165 °C in 200 us), each after a search at its starting end with the oscillator scaled so that the target sits at the search's decision boundary (DR-2). It reports the least distance of vint from a window edge, the loss-of-lock events and the band changes.
