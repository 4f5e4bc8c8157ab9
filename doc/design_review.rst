Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by arithmetic. A second reading of the plan added three cases (R-1 to R-3). Each finding below keeps its failing case, its severity, the fix taken and the bench or run that covers it now. Where nothing covers a finding yet, the table says so, and the gap stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Slow corner at N = 12: band 7 at the middle of the window runs at 552 MHz, so a search at vmid sets BAND_FAIL although the loop could lock near the top of the window.
     - high
     - Bands are sized at the comparator lines (band 0 at vtl at most 400 MHz, band 7 at vth at least 600 MHz) with a base of 6 units. A search that ends at code 0 or 7 counts again with vint preset to vtl or vth.
     - osc bench rows ``osc_band0_vtl`` and ``osc_band7_vth`` at both temperature ends. The model's cold start and the logic case with band 7 at 590 MHz are not built yet (pending).
   * - DR-2
     - N = 8 with the search at the fast temperature end: a 12% slowdown takes vint to 5% of the window from its edge.
     - high
     - Each band spans a ratio of at least 2 across the window, the drift at fixed vint is held to 10%, and the neighbour comparison counts 128 cycles.
     - drift bench row ``drift``. The model's ramps (row ``ramp_reserve``) are not built yet (pending).
   * - DR-3
     - A mid-rail rest of vprop adds so much floor that the band ratio falls to 1.31, and a low rest drives vprop below the pump's compliance during trim.
     - high
     - vprop rests at vmid through two equal rppd, and a degenerated pair adds 2 (vprop - vmid) / R with its tail bounding the push.
     - cpp bench at TRIM 0, 6 and 15 (row ``cpp_compliance``), the converter's response to the forced steps and to vprop at either rail (rows ``cpp_vctl_up``, ``cpp_vctl_down``, ``vctl_push_top``, ``vctl_push_bottom``), and the osc bench's Kvp (row ``osc_kvp``). The model's use of the fitted curve is not built yet.
   * - DR-4
     - Sixteen codes cannot span 0.5 to 2 in steps of 8% or less, and the count error then moves the bandwidth out of its row.
     - high
     - Both pumps scale as 15 + code units, one forced pair of counts at code 6 measures the gain, and the nearest code is computed.
     - cpi and cpp benches at TRIM 0 and 15 (rows ``cpi_trim_low``, ``cpi_trim_high``, ``cpp_trim_low``, ``cpp_trim_high``). The bandwidth after trim, the logic case and the code-table test are not built yet (pending).
   * - DR-5
     - Comparators clocked at REF/8 with 50% duty put sidebands of -28 dBc at 600 plus or minus 6.25 MHz.
     - high
     - Each comparator evaluates on a pulse of 2 ns or less made inside the cell and holds its result in an SR latch.
     - cmp bench rows ``cmp_kick`` and ``cmp_pulse``, and the loop's spur figure with the comparators clocked as in lock (row ``reference_spur``).
   * - DR-6
     - A divider that drops pulses above 600 MHz makes the loop drive vint to the rail and stay there.
     - high
     - Every divider works up to the oscillator's highest frequency at its corner plus 20%.
     - osc bench row ``osc_highest`` (at most 2.5 GHz) and the div bench with d2s driven at 3 GHz (rows ``div_over_div2`` and ``div_over_counter``). The model start with vint at VDD is not built yet.
   * - DR-7
     - The kit flip-flop's reset path gives at least 0.45 ns of both-on time at the slow corner, above the 0.15 to 0.3 ns budget.
     - low
     - The budget is 0.3 to 0.7 ns, carried into the offset, spur and pump noise.
     - pfd bench row ``pfd_bothon`` at every corner, with the pump switches as its load.
   * - DR-8
     - The plan's own figures summed to 225 CPU-minutes and a 25-minute transistor loop.
     - medium
     - The transistor loop runs 1.5 us from a 1 ns phase error and starts from the preset search.
     - The bench times measured for the README. The transistor loop takes about 21 minutes on one core at typical.
   * - R-1
     - Every stage can settle at P = N with the stages at 1, 0, 1, 0, because four inversions are even. Only the cross-coupled pair breaks it, and its pull falls behind the starved current in the high bands.
     - high
     - The cross-coupled pair is sized for band 7 at the highest control current.
     - osc bench row ``osc_start``, a run from that state with a few mV of imbalance in band 7 with vint at VDD, at every corner and both temperature ends.
   * - R-2
     - A duty bench driven from an ideal 50% source hides the ring's own duty error.
     - medium
     - The duty bench drives the buffer from the transistor ring and its converter, with mismatch in all three.
     - obuf bench (row ``duty_cycle``, 20 samples at every corner).
   * - R-3
     - d2s has no speed requirement, though a fast part asks 909 MHz of it on the first search trial.
     - high
     - d2s is held to the dividers' limit, the highest oscillator frequency plus 20%.
     - div bench rows ``div_over_div2`` and ``div_over_counter``, which drive d2s at 3 GHz from a source with less swing than the ring gives (0.2 to 1.0 V).
