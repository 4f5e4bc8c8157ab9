# Rajtik

Rajtik is the forwarded-clock PLL of a die-to-die link macro on IHP SG13G2 at 1.2 V ±5% and -40 to 125 °C. It multiplies a 50 MHz reference to 400, 500 or 600 MHz (N = 8, 10 or 12), drives the lane driver's differential input, and gives a monitor tap at an eighth of the output. The loop is a dual-path charge-pump PLL around a four-stage differential ring with a cross-coupled NMOS pair in each stage and eight overlapping bands. Every analog block is a transistor circuit of kit devices, drawn as an xschem schematic, and the loop is closed on those transistors in ngspice. The ring core is also laid out in Magic, and every bench that holds the ring simulates its extracted netlist.

```
 REF ──►┌─────┐ up/dn ┌─────┐ vint ┌──────────┐ vcn,vcp ┌──────┐ P2/N2 ┌──────┐
        │ pfd ├──────►│ cpi ├─────►│          ├────────►│ ring ├──────►│ obuf ├──► CKP/CKN
 FB ───►│     ├──┐    └─────┘      │   vctl   │         └──┬───┘       └──────┘
        └─────┘  │    ┌─────┐      │          │            │ P0/N0
                 └───►│ cpp ├─────►│  vprop   │         ┌──▼──┐  ┌──────┐  ┌─────┐
                      └─────┘      └──────────┘         │ d2s ├─►│ div2 ├─►│ cnt ├──► FB
                  lpf: C1 on vint, Rp and C2 on vprop   └─────┘  └──┬───┘  └─────┘
   cmpl, cmph: vint against vtl and vth at CMPCK                    └─► div2 ─► div2 ──► TAP
   bias: beta multiplier, rppd ladder (vtl, vmid, vth), pump reference

             ┌──────────── rajtik_logic, REF domain ─────────────┐
 TAP, FB ───►│ TAP and FB counters, Gray code into REF           ├──► EN, PDEN, HOLD, PRESET[1:0]
 WLO, WHI ──►│ sequencer: bias, preset, band search, trim,       ├──► FUP, FDN, TRIM[3:0]
 REF ───────►│ acquire, lock, slip and window watch              ├──► BAND[2:0], DIV[1:0], CMPCK
 registers ◄►│ register port                                     ├──► LOCK and status
             └───────────────────────────────────────────────────┘
```

The integral pump charges C1 (12 pF) and sets the band's operating point. The proportional pump drives a 7 kΩ Thevenin resistance at vmid with 2.4 pF of ripple filtering. In vctl, two amplifiers hold the ends of an rppd at vprop and vmid, and four times its current is added to the oscillator current, so Kvp is twice Kvi over process and temperature. Both pumps scale as 15 + TRIM units. Each ring stage is starved by a base of six units plus band segments of one, two and four units on both rails. The tuning follows a current that is a ladder voltage over an rppd, so it scales with VDD and the resistor corner rather than with a threshold voltage.

The logic (`rtl/`, described in `doc/calibration.rst` and `rtl/README.rst`) brings the loop from reset to lock: it settles the bias, presets vint to vmid, searches the band on TAP counts, trims both pumps from the forced proportional step, and then watches the lock, cycle slips and the integral window. Every block also has a real-number SystemVerilog model (`model/`), fitted at each corner from short transistor benches at -40, 27 and 125 °C, which the model bench runs with the logic in the loop.

## Results

Every figure below comes from one `signoff run signoff/rajtik.toml` in the clean-clone `.ci/run` of commit 41df735 on 8 cores, except the two rows marked `make loop-modes`. The Source column says what was simulated: *extracted* is the drawn ring's capacitance-only extraction with the other blocks as xschem schematics with their estimated wire loads, with nothing behavioural in it; *schematic* is a bench without the ring; *model* is the real-number SystemVerilog model with the logic in the loop, fitted at that corner from short transistor runs of the same netlists (extracted ring included); *logic* is the RTL alone or on the committed typical model. Figures at a corner are the worse of -40 and 125 °C unless the row says otherwise.

| Row | Limit | typ | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| lowest band at the window's bottom (MHz) | ≤ 400 | 216.0 | 192.5 | 236.1 | extracted | osc |
| highest band at the window's top (MHz) | ≥ 600 | 880.6 | 712.7 | 1068 | extracted | osc |
| least overlap of adjacent bands (%) | ≥ 5 | 69.5 | 63.0 | 76.8 | extracted | osc |
| band 0 at vtl, band 7 at vth (MHz) | ≤ 400, ≥ 600 | 238.5 / 837.0 | 211.5 / 679.0 | 262.2 / 1012 | extracted | osc |
| highest frequency, band 7 with vint and vprop at VDD (MHz) | dividers counted at 1.25 times it | 1112 | 878 | 1384 | extracted | osc, divover (every pulse counted at each temperature end) |
| Kvi, Kvp at vmid in the band nearest 600 MHz (MHz/V) | 700 to 1000, 1200 to 2400 | 795, 1599 | 738, 1443 | 848, 1730 | extracted | osc |
| ring power near 600 MHz (mW) | ≤ 2.6 | 1.61 | 1.36 | 2.01 | extracted | osc |
| frequency drift at fixed vint, -40 to 125 °C (%) | ≤ 10 | 3.8 | 5.8 | 2.4 | extracted | drift |
| Kvp/Kvi of the converter, -40, 27 and 125 °C | 1.8 to 2.2 | 1.96 to 2.04 | 1.96 to 2.05 | 1.96 to 2.04 | schematic | vctl |
| duty cycle at each output, 20 mismatch samples (%) | 46 to 54 | 48.9 to 49.8 | 49.1 to 50.0 | 48.8 to 49.6 | extracted | obuf, driven by ring and vctl |
| comparator offset, 3 sigma of 20 mismatch samples (mV) | within ±10 | cmpl 6.1, cmph 8.1 | | | schematic | cmpoff (typical corner only) |
| largest phase error, last ten REF cycles (ps) | ≤ 100 | 43.8 | 20.9 | 50.3 | extracted | loop, N = 12 |
| mean frequency error, last ten REF cycles (ppm) | ≤ 100 | -5.8 | 18.1 | 21.5 | extracted | loop, N = 12 |
| reference spur at 600 MHz (dBc) | ≤ -32 | -58.6 | -63.0 | -48.8 | extracted | loop, N = 12 |
| power at 600 MHz, buffer included (mW) | ≤ 14 at typ | 2.89 | 2.39 | 3.47 | extracted | loop, N = 12 |
| loop at N = 8: phase error (ps), frequency error (ppm), spur (dBc), power (mW) | ≤ 100, ≤ 100 | 49.9, -8.1, -53.6, 2.24 | | | extracted | `make loop-modes` |
| loop at N = 10: phase error (ps), frequency error (ppm), spur (dBc), power (mW) | ≤ 100, ≤ 100 | 55.6, 58.5, -50.1, 2.56 | | | extracted | `make loop-modes` |
| model against transistors, 1 ns phase step (% of the step) | ≤ 20 | 5.4 | 8.3 | 6.8 | model and extracted | loop |
| closed-loop bandwidth after trim, every mode and temperature (MHz) | 1.75 to 3.25 | 2.06 to 2.22 | 2.15 to 2.34 | 2.02 to 2.24 | model | model |
| jitter-transfer peaking after trim, every mode and temperature (dB) | ≤ 1.5 | 0.85 to 1.04 | 0.67 to 0.92 | 0.98 to 1.20 | model | model |
| vint's least distance from a window edge, ramps -40 to 125 °C and back (%) | ≥ 10 | 31.3 | 25.0 | 36.7 | model | model |
| losses of lock and band changes during the ramps | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model | model |
| cold start to lock with search and trim (µs) | ≤ 25 (stretch) | 21.9 | 24.4 | 21.9 | model | model |
| starts with vint at VDD that never lock; failed model checks | 0; 0 | 0; 0 | 0; 0 | 0; 0 | model | model |
| failed checks of the logic bench; outputs unknown after reset | 0; 0 | 0; 0 | | | logic | logic (no corner) |

The bands were not changed for the drawn ring. The extracted ring runs at about 0.7 of the schematic with estimated wire loads, and that centres the plan: at N = 12 the loop bench chose band 5 with vint preset to 0.622 V at typ, band 7 at 0.577 V at slow and band 4 at 0.619 V at fast, all within 0.03 of VDD of vmid, and at typ it chose band 1 at 0.649 V for N = 8 and band 3 at 0.632 V for N = 10. The trim took codes 1 to 6 at N = 8 and never reached an end code. The two `make loop-modes` runs used the deck, the extracted ring and the models of commit 41df735, run outside CI beside the CI run (28.1 and 31.5 minutes, both at once); their spur is the largest sideband, at 50 MHz for N = 8 and 6.25 MHz for N = 10. The spur is read with the comparators clocked at REF/8 from the last three REF/8 periods of a 0.96 µs run; at fast the loop is still settling in that window, so that figure reads a few dB high (note loop-settle-length). The model rows at each corner take every mode (N = 8, 10, 12) and temperature after trim, and the ramps from each end after a search at that end with the target at the search's decision boundary; the cold start is the longest over modes and temperatures. The comparator offsets pass at 20 mismatch samples; an earlier 60-sample run of cmph gave 10.05 mV, so its margin is thin.

The CI run took 84 minutes on 8 cores, sign-off of both configurations and the four planted faults included (the faults' runs 34 minutes), with the two `make loop-modes` runs beside it for its first 30 minutes. It ended with SIGNOFF OPEN for `rajtik` (86 of 92 items, every failure in `signoff/pending`) and SIGNOFF PASS for `ring`, and each planted fault was caught: the lpf fault raised the peaking to 5.4 to 8.3 dB, and the ring's layout fault failed LVS. The loop bench took 35.1, 31.1 and 37.1 minutes at typ, slow and fast (closed-loop run 21 to 25 minutes), against its budget of 25, and the model bench 22.3, 21.8 and 22.8 (fit 16 to 17 minutes), against its budget of 10. Both grew with the extracted ring, whose fingers are separate devices, and both stand in `signoff/pending` (model_bench_time, ci_time). The logic bench took about 30 seconds, synthesis included (0 latches, 49 977 µm² of kit cells, typical library).

![tuning curves](doc/img/tuning.png)

The tuning curves are from `doc/tuning.sp` at the typical corner on the extracted ring of commit 2aa185a, whose layout commit 41df735 keeps (`make plots`). The lock transient below is from the typical loop run of the CI run named above (`make doc/img/lock.png LOOP_DATA=build/signoff/rajtik/spec/loop/typ/closed.dat`, extracted ring): the 1 ns REF step at 0 and the phase error at every REF edge after it.

![lock transient](doc/img/lock.png)

Not built yet, so without a figure and in `signoff/pending`: the noise budget (random jitter and the oscillator's figure of merit), the frequency monitor, the OpenROAD flow of the logic, and the datasheet.

## Drawn ring

`layout/ring.tcl` draws the ring core with Magic (`make build/layout/ring.gds`, written under `build/`). The four stages sit in one row, all in one orientation, with the pmos starving devices under the VDD rail, the nmos starving devices over the VSS rail and the input and cross-coupled pairs between them. Each stage half is one column. The gate tracks vcp, PB2 to PB0 and vcn, NB2 to NB0 run in Metal3 along all four stages, between the starving devices and the pairs, and the band switches with their inverters sit at the left end. The eight phases run in Metal5 over the whole row as side-by-side pairs (P0 N0, P1 N1, P2 N2, P3 N3), with a grounded line outside each outer phase, so every phase carries the same wire whichever stage drives it. At the right end every phase gets dummy gates, so that each carries one d2s input (nmos 0.5 um, pmos 1 um) and one obuf-like input (five fingers, nmos 2.5 um, pmos 5 um), real or dummy. The rails are Metal1 to Metal4 over a row of substrate or well taps. The ring is 115.4 by 27.0 µm (3115 µm²), and its extraction holds 756 fF of wiring capacitance (figures `ring.area_um2` and `ring.wiring_fF` of `signoff run signoff/ring.toml` in the CI run named under Results).

The ring's own configuration (`signoff/ring.toml`) checks it with the kit's KLayout DRC deck, Magic and Netgen LVS and a capacitance-only extraction, and holds the extracted ring to row `ring_top` at every corner and both temperature ends. The planted fault `ring_band_gate_wrong_line` moves the gate stub of the two-unit pmos band segment to the PB2 track, which LVS must catch.

![ring layout](doc/img/ring_layout.png)

The plot is drawn from the GDS by `doc/layout.py` (`make doc/img/ring_layout.png`, KLayout with the kit's layer properties).

## Use

The project needs the `signoff` command, ngspice, xschem, Magic, Icarus Verilog, Yosys with its built-in `read_slang`, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off: only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make netlists` | writes `build/netlist/NAME.spice` for the thirteen leaf cells from `xschem/` |
| `make build/layout/ring.gds` | draws the ring core with `layout/ring.tcl` in Magic and stops on any Magic DRC error |
| `make build/extracted/ring.spice` | the ring's extracted netlist, through `signoff extract` |
| `make loop` | the closed loop at 600 MHz on transistors with the model comparison, typical corner, through `signoff sim` (about 30 minutes on one core with the extracted ring) |
| `make loop-modes` | the transistor loop at N = 8 and N = 10, typical corner, outside CI |
| `make test` | the Python tests (`python3 -m pytest -q tests`), which also compile the models in Icarus |
| `make signoff` | `signoff run signoff/rajtik.toml`, every bench at every corner |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives, written to `doc/crossings.rst` |
| `make plots` | the tuning curves (`doc/tuning.sp`, extracted ring) and the lock transient (`make loop-run`), written to `doc/img/` by `doc/plots.py`, and the ring's layout plot by `doc/layout.py` (needs the `klayout` Python module, as in `$PYTHON_EXE`) |

`make loop` and `make test` do their own set-up on a fresh clone (netlists, the kit's `.spiceinit`, `$HOME/.xschem`). `.ci/run` installs what it needs, builds the netlists and the ring's layout, runs `make test` and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, pfd, cpi, cpp, lpf, vctl, ring (with `ring_stage`), d2s, div2, cnt, cmpl, cmph, obuf |
| `spice/rajtik_pll.spice` | top level, joining the leaves |
| `spice/wl_NAME.spice` | estimated wire load of each leaf that is not drawn (the ring has none) |
| `layout/ring.tcl` | the Magic script that draws the ring core |
| `rtl/` | the calibration logic, one module a file (`rtl/README.rst`) |
| `model/` | real-number models of the leaves, `rajtik_pll.sv` joining them, `fit.py` and the committed typical parameters `rajtik_params.svh` that it generates |
| `benches/` | one ngspice deck per block, `ring_loads.spice` (the ring's real next stages), the command benches `loop.py`, `model.py` and `logic.py` with their testbenches, and the crossing corners |
| `rajtik/` | measurement code: waveforms, duty cycle, band table, reference spur, lock figures, closed-loop response, model runs and the fit |
| `aid/stand_ins.spice` | behavioural stand-ins with the leaves' ports, used only as a design aid (`python3 benches/loop.py --aid all`) |
| `signoff/` | `rajtik.toml` (cells, benches, project rows, faults), `ring.toml` (the ring's analog configuration), the locked limits and `pending` |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | calibration and model, design review, crossings, design notes, plots and their generator |

## Loop bench

`benches/loop.py` runs as the command bench `loop`. Short open-loop runs of the oscillator and its loads (the same netlist, with the detector, counter and comparators left out) search the band at vmid as the logic does, and a second run gives the slope that places vint at the target. A run of the whole deck from those presets then finds the phase of FB, and the closed-loop run enables the detector with REF exactly 1 ns late and runs for 0.96 µs, with the comparators clocked at REF/8. The method is trap with 50 steps an oscillator cycle. The phase and frequency errors are taken from the last ten reference cycles, and the spur from the last three periods of REF/8 (480 ns). At the fast corner the loop is still settling in that window, so the spur there reads a few dB high (note loop-settle-length). The phase error at every REF edge is written to `phase_error.dat`. The bench then fits the model at the corner's temperature, starts it from the same band, vint, vprop, TRIM and FB phase with its tuning table anchored to the measured open-loop frequency, applies the same step, and prints the largest difference of the two phase-error sequences as a share of the step. `--divide 8` or `--divide 10` runs the other modes. Run by hand (`make loop-run`, `make loop-modes`), it takes the typical corner, the schematics from `build/netlist/` and the drawn ring's extraction from `build/extracted/`.

## Model bench

`benches/model.py` runs as the command bench `model` at each corner. It fits the models from short transistor benches at -40, 27 and 125 °C (`model/fit.py`), then runs them in Icarus with the logic in the loop at N = 8, 10 and 12: a cold start, a 200 ps REF step after trim at each temperature from which bandwidth and peaking follow (the loop equations' values are printed beside them), a ramp of 165 °C in 200 µs each way after a search at its starting end, both with the target at the search's decision boundary and unscaled, and a start with vint at VDD. A die warms over milliseconds, so the ramp is far slower than the loop (note model-bench-ramp). A step response still ringing at the end of its 8 µs record is run once more with 32 µs (note model-bench-unsettled).

## References

The ring stage, with its cross-coupled NMOS pair and digitally switched band segments, follows Mai Thanh Hai and Nguyen Huu Tho, "A 0.1 to 1.65 GHz voltage controlled oscillator (VCO) in 180 nm CMOS process", TNU Journal of Science and Technology, 2022, doi:10.34238/tnu-jst.6523 (in Vietnamese with an English abstract), section 2.2.
