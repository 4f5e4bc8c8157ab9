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

Every figure below comes from one `signoff run signoff/rajtik.toml` in a clean-clone `.ci/run` of commit a1321e5 on 8 cores (a second clean-clone run on commit c5c96f2, which changed only documents, gave every figure the same), except the two rows marked `make loop-modes`. The Source column says what was simulated: *schematic* is the transistor circuit of the xschem schematics with estimated wire loads (no block is drawn yet), with nothing behavioural in it; *model* is the real-number SystemVerilog model with the logic in the loop, fitted at that corner from short transistor runs of the same schematics; *logic* is the RTL alone or on the committed typical model. Figures at a corner are the worse of -40 and 125 °C unless the row says otherwise.

| Row | Limit | typ | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| lowest band at the window's bottom (MHz) | ≤ 400 | 304.0 | 282.8 | 323.8 | schematic | osc |
| highest band at the window's top (MHz) | ≥ 600 | 1264.9 | 1048.5 | 1490.9 | schematic | osc |
| least overlap of adjacent bands (%) | ≥ 5 | 70.2 | 63.2 | 77.8 | schematic | osc |
| band 0 at vtl, band 7 at vth (MHz) | ≤ 400, ≥ 600 | 336.3 / 1202.7 | 311.0 / 1000.0 | 359.7 / 1414.3 | schematic | osc |
| highest frequency, band 7 with vint and vprop at VDD (MHz) | dividers counted at 1.25 times it | 1592 | 1287 | 1934 | schematic | osc, divover (every pulse counted at each temperature end) |
| frequency drift at fixed vint, -40 to 125 °C (%) | ≤ 10 | 3.4 | 5.4 | 2.2 | schematic | drift |
| Kvp/Kvi of the converter, -40, 27 and 125 °C | 1.8 to 2.2 | 1.96 to 2.04 | 1.96 to 2.05 | 1.96 to 2.04 | schematic | vctl |
| duty cycle at each output, 20 mismatch samples (%) | 46 to 54 | 48.7 to 49.5 | 48.8 to 49.7 | 48.5 to 49.5 | schematic | obuf, driven by ring and vctl |
| comparator offset, 3 sigma of 20 mismatch samples (mV) | within ±10 | cmpl 6.1, cmph 8.1 | | | schematic | cmpoff (typical corner only) |
| largest phase error, last ten REF cycles (ps) | ≤ 100 | 39.4 | 14.2 | 52.3 | schematic | loop, N = 12 |
| mean frequency error, last ten REF cycles (ppm) | ≤ 100 | 3.2 | 1.2 | -2.3 | schematic | loop, N = 12 |
| reference spur at 600 MHz (dBc) | ≤ -32 | -52.9 | -66.8 | -47.3 | schematic | loop, N = 12 |
| power at 600 MHz, buffer included (mW) | ≤ 14 at typ | 2.44 | 2.01 | 3.00 | schematic | loop, N = 12 |
| loop at N = 8: phase error (ps), frequency error (ppm), spur (dBc), power (mW) | ≤ 100, ≤ 100 | 15.1, -36.6, -50.5, 1.87 | | | schematic | `make loop-modes` |
| loop at N = 10: phase error (ps), frequency error (ppm), spur (dBc), power (mW) | ≤ 100, ≤ 100 | 16.2, 7.2, -53.6, 2.16 | | | schematic | `make loop-modes` |
| model against transistors, 1 ns phase step (% of the step) | ≤ 20 | 8.2 | 8.2 | 11.2 | model and schematic | loop |
| closed-loop bandwidth after trim, every mode and temperature (MHz) | 1.75 to 3.25 | 1.99 to 2.26 | 2.20 to 2.41 | 1.97 to 2.39 | model | model |
| jitter-transfer peaking after trim, every mode and temperature (dB) | ≤ 1.5 | 0.84 to 1.05 | 0.68 to 0.90 | 0.93 to 1.23 | model | model |
| vint's least distance from a window edge, ramps -40 to 125 °C and back (%) | ≥ 10 | 28.9 | 25.7 | 20.1 | model | model |
| losses of lock and band changes during the ramps | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model | model |
| cold start to lock with search and trim (µs) | ≤ 25 (stretch) | 23.7 | 24.4 | 24.4 | model | model |
| starts with vint at VDD that never lock; failed model checks | 0; 0 | 0; 0 | 0; 0 | 0; 0 | model | model |
| failed checks of the logic bench; outputs unknown after reset | 0; 0 | 0; 0 | | | logic | logic (no corner) |

At N = 12 the loop bench chose band 2 with vint preset to 0.585 V at typ, band 3 at 0.543 V at slow and band 1 at 0.640 V at fast; at typ it chose band 0 at 0.508 V for N = 8 and band 1 at 0.552 V for N = 10. The two `make loop-modes` runs used the deck and models of the same commit, run outside CI (14.9 and 16.2 minutes, both at once); their spur is the largest sideband at 6.25 MHz, with the comparators clocked at REF/8. The spur is read with the comparators clocked at REF/8 from the last three REF/8 periods of a 0.96 µs run; at fast the loop is still settling in that window, so that figure reads a few dB high (note loop-settle-length). The model rows at each corner take every mode (N = 8, 10, 12) and temperature after trim, and the ramps from each end after a search at that end with the target at the search's decision boundary; the cold start is the longest over modes and temperatures. At fast with N = 8 the trim takes code 0 and raises TRIM_FAIL, because band 0 runs 1.23 times the target at vmid and the proportional step spans more than the trim's 2 to 1; the loop still locks with bandwidth and peaking inside their limits, and the case stands in `signoff/pending` (trim_range). The comparator offsets pass at 20 mismatch samples; a 60-sample run of cmph gave 10.05 mV, so its margin is thin.

The two CI runs took 44 and 46 minutes on 8 cores, sign-off of both configurations and the three planted faults included. The loop bench took 19.4, 18.1 and 21.2 minutes at typ, slow and fast in the first and 19.1, 17.0 and 21.1 in the second (closed-loop run 13 to 16 minutes, the model comparison about 3 minutes), against its budget of 25. The model bench took 11.6 to 11.9 minutes a corner in the first run (fit 6.3 to 6.5 minutes, Icarus 5.1 to 5.4) and 9.7 to 9.9 in the second (fit 5.1 to 5.3, Icarus 4.5 to 4.6), against its budget of 10; since it meets 10 only on a less busy machine, it stands in `signoff/pending` (model_bench_time, note model-bench-time). The logic bench took about 30 seconds, synthesis included (0 latches, 49 977 µm² of kit cells, typical library).

![tuning curves](doc/img/tuning.png)

The tuning curves are from `doc/tuning.sp` at the typical corner (`make plots`, schematic). The lock transient below is from the typical loop run of the CI run named above (`make doc/img/lock.png LOOP_DATA=build/signoff/rajtik/spec/loop/typ/closed.dat`, schematic): the 1 ns REF step at 0 and the phase error at every REF edge after it.

![lock transient](doc/img/lock.png)

Not built yet, so without a figure and in `signoff/pending`: the noise budget (random jitter and the oscillator's figure of merit), the frequency monitor, the OpenROAD flow of the logic, the drawn ring and its layout fault, and the datasheet.

## Drawn ring

`layout/ring.tcl` draws the ring core with Magic (`make build/layout/ring.gds`, written under `build/`). The four stages sit in one row, all in one orientation, with the pmos starving devices under the VDD rail, the nmos starving devices over the VSS rail and the input and cross-coupled pairs between them. Each stage half is one column. The gate tracks vcp, PB2 to PB0 and vcn, NB2 to NB0 run in Metal3 along all four stages, between the starving devices and the pairs, and the band switches with their inverters sit at the left end. The eight phases run in Metal5 over the whole row as side-by-side pairs (P0 N0, P1 N1, P2 N2, P3 N3), with a grounded line outside each outer phase, so every phase carries the same wire whichever stage drives it. At the right end every phase gets dummy gates, so that each carries one d2s input (nmos 0.5 um, pmos 1 um) and one obuf-like input (five fingers, nmos 2.5 um, pmos 5 um), real or dummy. The rails are Metal1 to Metal4 over a row of substrate or well taps.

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
| `make loop` | the closed loop at 600 MHz on transistors with the model comparison, typical corner, through `signoff sim` (about 20 minutes on one core) |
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

`benches/loop.py` runs as the command bench `loop`. Short open-loop runs of the oscillator and its loads (the same netlist, with the detector, counter and comparators left out) search the band at vmid as the logic does, and a second run gives the slope that places vint at the target. A run of the whole deck from those presets then finds the phase of FB, and the closed-loop run enables the detector with REF exactly 1 ns late and runs for 0.96 µs, with the comparators clocked at REF/8. The method is trap with 50 steps an oscillator cycle. The phase and frequency errors are taken from the last ten reference cycles, and the spur from the last three periods of REF/8 (480 ns). At the fast corner the loop is still settling in that window, so the spur there reads a few dB high (note loop-settle-length). The phase error at every REF edge is written to `phase_error.dat`. The bench then fits the model at the corner's temperature, starts it from the same band, vint, vprop, TRIM and FB phase with its tuning table anchored to the measured open-loop frequency, applies the same step, and prints the largest difference of the two phase-error sequences as a share of the step. `--divide 8` or `--divide 10` runs the other modes.

## Model bench

`benches/model.py` runs as the command bench `model` at each corner. It fits the models from short transistor benches at -40, 27 and 125 °C (`model/fit.py`), then runs them in Icarus with the logic in the loop at N = 8, 10 and 12: a cold start, a 200 ps REF step after trim at each temperature from which bandwidth and peaking follow (the loop equations' values are printed beside them), a ramp of 165 °C in 200 µs each way after a search at its starting end, both with the target at the search's decision boundary and unscaled, and a start with vint at VDD. A die warms over milliseconds, so the ramp is far slower than the loop (note model-bench-ramp). A step response still ringing at the end of its 8 µs record is run once more with 32 µs (note model-bench-unsettled).

## References

The ring stage, with its cross-coupled NMOS pair and digitally switched band segments, follows Mai Thanh Hai and Nguyen Huu Tho, "A 0.1 to 1.65 GHz voltage controlled oscillator (VCO) in 180 nm CMOS process", TNU Journal of Science and Technology, 2022, doi:10.34238/tnu-jst.6523 (in Vietnamese with an English abstract), section 2.2.
