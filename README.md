# Rajtik

Rajtik is the forwarded-clock PLL of a die-to-die link macro on IHP SG13G2 at 1.2 V ±5% and -40 to 125 °C. It multiplies a 50 MHz reference to 400, 500 or 600 MHz (N = 8, 10 or 12), drives the lane driver's differential input, and gives a monitor tap at an eighth of the output. The loop is a dual-path charge-pump PLL around a four-stage differential ring with a cross-coupled NMOS pair in each stage and eight overlapping bands. Every analog block is a transistor circuit of kit devices, drawn as an xschem schematic, and the loop is closed on those transistors in ngspice.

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

Every figure below is from the schematic with estimated wire loads (no block is drawn yet) and comes from the named bench through `signoff run signoff/rajtik.toml`. The loop row is the whole transistor deck, with nothing behavioural in it.

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| lowest band at the window's bottom (MHz) | ≤ 400 | 300.5 | 278.1 | 324.9 | osc, worse of -40 and 125 °C |
| highest band at the window's top (MHz) | ≥ 600 | 1268.6 | 1048.3 | 1500.9 | osc, worse of -40 and 125 °C |
| least overlap of adjacent bands (%) | ≥ 5 | 74.1 | 67.8 | 80.9 | osc, worse of -40 and 125 °C |
| band 0 at vtl, band 7 at vth (MHz) | ≤ 400, ≥ 600 | 333.4 / 1205.7 | 306.9 / 998.7 | 361.2 / 1423.2 | osc, worse of -40 and 125 °C |
| highest frequency, band 7 with vint and vprop at VDD (MHz) | dividers tested at 3000 | 1611 | 1297 | 1962 | osc, higher of -40 and 125 °C |
| frequency drift at fixed vint, -40 to 125 °C (%) | ≤ 10 | 3.3 | 5.6 | 1.8 | drift |
| duty cycle at each output, 20 mismatch samples (%) | 46 to 54 | 48.5 to 49.7 | 48.6 to 50.0 | 48.4 to 49.5 | obuf, driven by ring and vctl |
| largest phase error, last ten REF cycles (ps) | ≤ 100 | 17.2 | 7.1 | 24.9 | loop |
| mean frequency error, last ten REF cycles (ppm) | ≤ 100 | 40.5 | 23.7 | 9.4 | loop |
| reference spur at 600 MHz (dBc) | ≤ -32 | -53.9 | -61.9 | -52.2 | loop, comparators clocked at REF/8 |
| power at 600 MHz, buffer included (mW) | ≤ 14 | 2.45 | 2.02 | 3.01 | loop (limit at typ only) |
| model against transistors, phase step (%) | ≤ 20 | none | none | none | needs the model |

All figures come from one `signoff run signoff/rajtik.toml` of this revision. The loop chose band 2 with vint preset to 0.586 V at typ, band 3 at 0.547 V at slow and band 1 at 0.636 V at fast. At typ the whole loop bench took 21.1 minutes on one core with the other benches running beside it (18.7 minutes in an earlier run of the same deck on a quieter machine), of which the closed-loop run was 19.1 minutes. The project's own rows for each block (bias, detector, pumps, converter, dividers, comparators, buffer) are in `signoff/rajtik.toml`. All of them are met except the comparators' offset (about 15 mV at 3 sigma against 10 mV), which stands in `signoff/pending`.

![tuning curves](doc/img/tuning.png)

The tuning curves are from `doc/tuning.sp` at the typical corner (`make plots`, schematic). The lock transient below is from the typical loop run of the same sign-off run (`make doc/img/lock.png LOOP_DATA=build/signoff/rajtik/spec/loop/typ/closed.dat`, schematic).

![lock transient](doc/img/lock.png)

The model, the logic, the noise budget, the layout and the monitor are not built yet, so bandwidth, peaking, random jitter, the temperature ramps, cold start and the logic and flow rows have no figure. They stand in `signoff/pending` with every other unmet row.

## Use

The project needs the `signoff` command, ngspice, xschem, Icarus Verilog, Yosys with its built-in `read_slang`, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off: only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make netlists` | writes `build/netlist/NAME.spice` for the thirteen leaf cells from `xschem/` |
| `make loop` | the closed loop at 600 MHz on transistors with the model comparison, typical corner, through `signoff sim` (about 20 minutes on one core) |
| `make loop-modes` | the transistor loop at N = 8 and N = 10, typical corner, outside CI |
| `make test` | the Python tests (`python3 -m pytest -q tests`), which also compile the models in Icarus |
| `make signoff` | `signoff run signoff/rajtik.toml`, every bench at every corner |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives, written to `doc/crossings.rst` |
| `make plots` | the tuning curves (`doc/tuning.sp`) and the lock transient (`make loop-run`), written to `doc/img/` by `doc/plots.py` |

`make loop` and `make test` do their own set-up on a fresh clone (netlists, the kit's `.spiceinit`, `$HOME/.xschem`). `.ci/run` installs what it needs, builds the netlists, runs `make test` and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, pfd, cpi, cpp, lpf, vctl, ring (with `ring_stage`), d2s, div2, cnt, cmpl, cmph, obuf |
| `spice/rajtik_pll.spice` | top level, joining the leaves |
| `spice/wl_NAME.spice` | estimated wire load of each leaf, dropped once that leaf is drawn |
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

`benches/model.py` runs as the command bench `model` at each corner. It fits the models from short transistor benches at -40, 27 and 125 °C (`model/fit.py`), then runs them in Icarus with the logic in the loop at N = 8, 10 and 12: a cold start, a 200 ps REF step after trim at each temperature from which bandwidth and peaking follow (the loop equations' values are printed beside them), a ramp of 165 °C in 200 µs each way after a search at its starting end, both with the target at the search's decision boundary and unscaled, and a start with vint at VDD. A die warms over milliseconds, so the ramp is far slower than the loop (note model-bench-ramp).

## References

The ring stage, with its cross-coupled NMOS pair and digitally switched band segments, follows Mai Thanh Hai and Nguyen Huu Tho, "A 0.1 to 1.65 GHz voltage controlled oscillator (VCO) in 180 nm CMOS process", TNU Journal of Science and Technology, 2022, doi:10.34238/tnu-jst.6523 (in Vietnamese with an English abstract), section 2.2.
