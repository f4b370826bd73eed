# Trimmable 868 MHz downconversion mixer

This IP is a double-balanced downconversion mixer for the direct-conversion 868 MHz receiver of an automotive keyless-entry chip, on IHP SG13G2 at 2.5 V. An sg13_lv transconductor with resistive degeneration drives an npn13G2 switching quad with rppd loads, and a limiting sg13_hv buffer drives the quad from the LO. A 6-bit binary rppd trim array on one load adds a controllable mismatch that cancels the part of the mixer's own imbalance that lies on its line. Each quad device is eight repeated npn13G2 instances, which keeps the quad's own contribution to the differential IM2 small. The method follows the balancing-factor analysis of "Characterization of IIP2 and DC-Offsets in Transconductance Mixers" (Kivekäs, Pärssinen, Halonen), Sections II and IV.

```
  RFP, RFN ──► mixer_gm ──── EP, EN ────► mixer_core ──── IFP, IFN ──► 1 pF each
                 ▲ VGCM, VBT               ▲ BP, BN   ▲ TRIM5..TRIM0
  LOP, LON ──► mixer_lo_buffer ────────────┘
                 ▲ VLOCM, VBTL, VBQ
  IREF ──────► mixer_bias ──── VBN, VBP, VGCM, VLOCM
    └──────────► mixer_replica ──── VBQ, VBT, VBTL
```

The replica sets the quad's base level to VBE plus 0.46 times the collector level, so the quad's collector-emitter voltage takes about half of the spread of the supply and the load drop. It also releases the bias of the transconductor's tails (VBT) and of the LO buffer's tail (VBTL). Both stay at 1% of their current until a copy of the replica's diode conducts, that is until VBQ has charged to its level, and then ramp up while VBQ comes down with them, so the quad carries over 10 µA an instance only with less than 1.4 V across it, over the supply ramp, a late reference and a 400 ns pause of it. A dropout of IREF of 30 ns still breaks this at 125 °C, at tt and fast_hot (listed in `signoff/pending`). When IREF is absent, a clamp in the replica holds the quad bases at VSS and turns the tails off within nanoseconds.

The LO buffer is two stages: a preamplifier and a limiting pair with a cascoded tail, so the amplitude at the quad bases stays within 3% over -3 to +3 dBm of LO.

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 9b36c90 on 2026-12-25, with an empty HOME and no shared folder beside it (exit 0, SIGNOFF OPEN for mixer and SIGNOFF PASS for mixer_core, 10 min 41 s on 8 cores), at the locked corners tt (27 °C, 2.5 V), slow_cold (ss, -40 °C, 2.375 V) and fast_hot (ff, 125 °C, 2.625 V). Every bench simulates the switching core from its extracted layout (capacitance only, see `doc/layout.rst`) and the other blocks from their schematics. signoff's table labels these rows "on the schematic", although each run's netlist holds the extracted core. The model rows come from the Verilog-A model (`doc/model.rst`), whose parameters the model bench measures on the same netlists at the same corner. `doc/layout.rst` gives the schematic figure beside the extracted one for each row that the specification judges on the extracted core, `doc/crossings.rst` gives the shortest benches at the crossings of the supply, temperature and process ranges, and `doc/datasheet.rst` is the datasheet.

![Drawn switching core](doc/mixer_core.png)

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Conversion gain, -40 dBm | at least 8 dB | 10.70 dB | fast_hot | extracted core |
| Conversion gain, -20 dBm per tone (function) | at least 8 dB | 10.65 dB | fast_hot | extracted core |
| Single-ended IIP2, no mismatch | at least +18 dBm | +30.6 dBm | slow_cold | extracted core |
| IIP3 | at least -5 dBm | +7.0 dBm | fast_hot | extracted core |
| Peak npn13G2 VCE, -20 dBm per tone | at most 1.3 V | 1.014 V | fast_hot | extracted core |
| Trim step | at most 0.05% | 0.0440% | tt | extracted core (also in the core's own configuration) |
| Trim range up and down | at least ±1% | +1.274%, -1.150% | slow_cold | extracted core |
| Supply current | at most 8 mA | 5.62 mA | tt | extracted core |
| IIP2 after trim, 5th percentile of 200 samples, code chosen at tt and held | at least +55 dBm | +88.8 dBm | fast_hot | model |
| Model gain against the transistors | within 1 dB | 0.075 dB | fast_hot | model against extracted core |
| Output offset sigma before trim (stretch) | at most 5 mV | 1.55 mV | tt, 30 samples | extracted core |
| DSB noise figure, an estimate from .noise (stretch) | at most 12 dB | 17.4 dB, missed | fast_hot | extracted core |

The project adds rows of its own on the headroom of the sg13_lv devices and of the quad through every transition of the bias, on the LO amplitude over the LO range, on the trim step at both ends of the temperature range, on the trim's reach and improvement, on the model's trim vector, and on the switching pairs' offset sigma that the trim's range must cover (a balance sigma of at most 0.45%, so that a range of 1% covers 2.2 sigma, is a pair offset sigma of 2.0 mV at the LO amplitude of 0.40 V). Two planted faults (`tests/faults/`) were caught in the CI run above. `quad_units_lumped` lumps each quad device's eight instances into one with m=8, which shares one mismatch draw; it read 3.36 mV on the pair offset row. `tails_on_reference` biases the tails from the reference again, so that they come up before VBQ; it read 1.581 V on the power-up VCE row at fast_hot and 125 °C.

| Own row | Limit | Worst | Where |
|---|---|---|---|
| Largest sg13_lv terminal-pair voltage, supply ramped from 0 V, LO at -3 and +3 dBm, -40 and 125 °C | at most 1.32 V | 1.280 V | fast_hot, -3 dBm, -40 °C |
| The same with IREF absent | at most 1.32 V | 0.477 V | slow_cold, 125 °C |
| The same with IREF 300 ns after the supply | at most 1.32 V | 1.246 V | fast_hot, -40 °C |
| The same with IREF away for 30 or 400 ns, supply up | at most 1.32 V | 1.318 V | fast_hot, 125 °C |
| The same with -20 dBm per tone | at most 1.32 V | 1.215 V | fast_hot |
| Largest npn13G2 VCE while the device carries over 10 µA an instance, supply ramped from 0 V, LO at +3 dBm, -40 and 125 °C | at most 1.4 V | 1.365 V | fast_hot, 125 °C |
| The same with IREF 300 ns after the supply | at most 1.4 V | 1.382 V | fast_hot, 125 °C |
| The same with IREF away for 400 ns, supply up | at most 1.4 V | 1.378 V | fast_hot, 125 °C |
| The same with IREF away for 30 ns, supply up | at most 1.4 V | 2.029 V, missed (1.426 V, missed, at tt) | fast_hot, 125 °C |
| LO amplitude at the quad bases, -3 dBm of LO against 0 dBm | at least 0.95 | 0.973 | fast_hot |
| LO amplitude at the quad bases, +3 dBm of LO against 0 dBm | at most 1.05 | 1.020 | fast_hot |
| Trim step at -40 and 125 °C | at most 0.05% | 0.0447% | fast_hot, -40 °C |
| Trim reach: half the change of the differential IM2 from code 0 to code 63, no mismatch, transistors (`benches/twotone_pair.sp`) | at least 0.6 µV | 1.476 µV | fast_hot |
| Model's half span of the trim against the transistors' | within 2 dB | 1.54 dB | fast_hot |
| Improvement of the 5th-percentile IIP2 by the trim, model, code chosen and held at tt | at least 10 dB | 30.9 dB | tt |
| The same with the code held at every corner (stretch row and goal) | at least 10 dB | 8.30 dB, missed | slow_cold |
| Sigma of a switching pair's VBE offset, 40 mismatch copies of the extracted core in the model bench's block runs (sigmas only) | at most 2.0 mV | 1.374 mV | tt |
| The same referred to an LO amplitude of 0.40 V, LO at -3 dBm | at most 2.0 mV | 1.386 mV | tt |

The 30 ns dropout of IREF is the one transition that the bias does not survive: VBQ recharges from the clamp while the tails sit at their hold level, which leakage at 125 °C raises to about 10 µA an instance. It stays in `signoff/pending` with the three attempts that did not close it (`doc/failures.rst`), and the datasheet asks that IREF not drop out while the supply is up.

The trim reach limit is twice the sigma of the quad's share of the natural differential IM2 at tt (0.30 µV), so that the trim's half span covers about 95% of samples. The paired deck holds two copies of the mixer at codes 0 and 63 in one netlist, so their numerical errors cancel in the difference. With both copies at code 32 it reads zero, but only because the two copies are then identical, so that reading bounds nothing. Its error at reltol 1e-4 is read instead from variants of the deck (step limit, copies swapped) and from codes 0 to 32 plus 32 to 63 against 0 to 63: 0.03 to 0.09 µV and up to 4.3°, against 1.127 µV at reltol 1e-6 at tt (`doc/im2_records.rst`, scratch runs on 2026-12-24 on the circuit before the two-stage LO buffer, whose half span read 1.129 µV at tt against 1.978 µV in the CI run above; the error was not read again on the present circuit).

### The model

The model (`model/mixer_model.va`, `make model`) holds the transconductor, a tanh switch per pair with its own VBE offset, both loads with their mismatch and the trim table, and the common-mode path of the second-order current. The model's IIP2 figures come from the differential IM2 at 3 MHz of each instance, on a fixed 10 ps grid, where one symmetric instance reads 0.001 µV. The model bench (`model/bench.tcl`) measures every parameter on the transistor blocks at the corner and at tt, draws 200 seeded samples from the measured sigmas, chooses each sample's code at tt and holds it at the corner, all in one ngspice session.

| Model figure (model bench, run above) | tt | slow_cold | fast_hot |
|---|---|---|---|
| IIP2 after trim, 5th percentile | +111.7 dBm | +91.3 dBm | +88.8 dBm |
| IIP2 with every code at 32, 5th percentile | +80.8 dBm | +83.0 dBm | +78.1 dBm |
| Improvement by the trim | 30.9 dB | 8.3 dB | 10.8 dB |
| Model gain, transistor gain (-20 dBm per tone) | 11.70, 11.77 dB | 12.51, 12.59 dB | 10.58, 10.66 dB |
| Half span of the trim, model and transistors | 2.092, 1.978 µV | 2.336, 2.477 µV | 1.762, 1.476 µV |
| Sigma of a pair's VBE offset, of the load ratio, of the transconductance ratio | 1.37 mV, 0.066%, 0.012% | 1.07 mV, 0.066%, 0.012% | 1.82 mV, 0.066%, 0.010% |

Note that the specification's limit holds without the trim (+78.1 dBm at worst with every code at 32). Two findings limit what the model says about the trim. The code chosen at tt loses most of its effect at the other corners, because the switches' VBE offsets scale with absolute temperature while the trim's resistor ratio does not. And every natural IM2 mechanism in the model lies on the trim's line, while the transistor samples show their natural IM2 about 20° off it, so the model's trimmed figure at tt is optimistic. Both are in `signoff/pending` and `doc/failures.rst`, and `make model-compare` records the comparison with the transistors (`doc/model.rst`).

### Differential IM2 and the trim

The figures in this section are schematic records made before the core was drawn (the extracted core's are in `doc/im2_records.rst`). Each comes from the fine two-tone deck (`benches/twotone_fine.sp`), which runs the RF drive upright and inverted at reltol 1e-6 and takes the mean. Its floor on the symmetric circuit is 0.030 µV at tt, 0.037 µV at slow_cold and 0.073 µV at fast_hot, 23 to 31 dB under the trim's half span. At -20 dBm per tone a differential IIP2 of +55 dBm is a differential IM2 of about 21 µV.

| Figure (schematic, tt, `make trim-im2` on 2026-12-24) | Value |
|---|---|
| Trim's half span (codes 0 and 63 against code 32) | 1.11 µV, along 20°/200° |
| Differential IIP2 at code 32, 12 seeded samples, median (lowest) | +91.5 dBm (+80.2 dBm) |
| Differential IIP2 at the code the deck chose, median | +96.4 dBm (simulated; the deck chose from a leaky phasor, see the design failures) |
| Improvement at the deck's codes, median | 4.2 dB (simulated) |
| Improvement at the best codes, median (lowest) | 9.8 dB (4.4 dB), projected from the phasors, not simulated |

The trim cancels only the part of the natural IM2 that lies on its own line. With eight instances per quad device the natural IM2 is small (median +91.5 dBm before trim), but it lies along 0°/180°, about 20° from the trim's line, so the improvement falls short of the 15 dB that was aimed for. The records, the budget by device parameter and the attempts are in `doc/im2_records.rst` and `doc/failures.rst`.

Rows that miss, and parts not built yet, are listed in `signoff/pending`, which CI prints.

### No logic

The mixer holds no logic. Its six trim pins are static levels that you set once at test, and nothing in the mixer is clocked, sequenced or reset. It therefore has no logic bench, no reset test and no OpenROAD flow.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.5 V ±5% |
| VSS | ground | substrate and ground |
| RFP, RFN | input | RF from 50 Ω through a DC block, 50 Ω differential termination on chip |
| LOP, LON | input | 868 MHz LO from 50 Ω through a DC block, 100 Ω differential termination, -3 to +3 dBm |
| IFP, IFN | output | IF into the next baseband stage, 1 pF each |
| IREF | input | 50 µA into the pin, which sits at 1.16 to 1.50 V over the corners |
| TRIM5 to TRIM0 | input | static trim code, 0 V or VDD; code 32 balances the loads and a higher code raises the IFP load |

## Getting started

You need the tools of this machine: ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6, GNU make, OpenVAF (`openvaf`, which compiles the model), a Python with KLayout's module (`$PYTHON_EXE`), and `signoff`, the sign-off command, which the project needs and does not contain. signoff also brings the extraction (Magic) and the comparison (netgen). `make datasheet` also installs matplotlib from PyPI into a virtual environment under `build/`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Compile the model, draw the switching core, extract it and prepare the netlist that the benches simulate:

    make all

Measure LU.b and the wide-metal spacing on the drawn core, and plot it:

    make rules
    make plots

Run the two-tone bench at the typical corner, which prints its figures:

    make twotone

Run the tests of the measurement scripts and then `signoff run` on every configuration in `signoff/`:

    make test

Four longer sweeps run outside CI and write their tables under `build/`. `make model-compare` runs the paired deck at reltol 1e-5 and the model bench at every corner and writes the comparison of the model with the transistors to `build/model_compare/report.md` (about an hour on 8 cores). `make datasheet` runs the datasheet's sweeps and draws its curves into `doc/` (14 min on 8 cores from an empty `build/datasheet` on 2026-12-25). `make trim-im2` records the trim vector at every corner and searches the best code of seeded mismatch samples at tt on the fine deck (`SAMPLES=N` sets their number, about an hour for 12 on 8 cores). `make crossings` runs the trim, gain, idle and two-tone benches at the crossings of the supply, temperature and process ranges (`JOBS=N` sets the parallel runs, about an hour and a half on 8 cores).

`.ci/run` installs the packages it needs, runs `make test`, and prints the time of each bench and of the whole run.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and mixer.spice, the top level that wires them |
| benches/ | the ngspice decks and tones.tcl, the tone measurement |
| model/ | mixer_model.va (the Verilog-A model) and bench.tcl (the model bench) |
| signoff/ | mixer.limits.toml and mixer_core.limits.toml (the locked copies), mixer.toml (the whole mixer), mixer_core.toml (the drawn core), pending |
| sweeps/ | the configurations and scripts of the sweeps outside CI |
| layout/ | core.py (draws the core), lump_units.py (prepares its extraction for the benches), rules.py (LU.b and wide-metal spacing), plot.py |
| tests/ | tests of the measurement, sweep and layout scripts, and the planted faults under tests/faults/ |
| doc/ | datasheet.rst and its plots, model.rst, layout.rst (the drawn core), design_review.rst, failures.rst, im2_records.rst (the differential IM2 records) and crossings.rst |
