# sahtia

sahtia is a transimpedance front end for the receiver of an optical wireless link that detects light with a silicon photomultiplier (SiPM). It is a second-generation voltage conveyor (VCII) on SKY130 at 1.8 V. The detector's photon current pulses enter the low-impedance port Y, a regulated and cascoded common-gate stage and a cascoded PMOS mirror carry them to the high-impedance port X, and the selected gain resistor turns them into a voltage that a flipped voltage follower copies to Z. No loop encloses the gain resistor, so the bandwidth holds when the gain changes. The gain is 2, 4, 8 or 16 kOhm, set by two pins.

## 1. Block diagram

The detector is read at its cathode, so a photon draws current out of Y, and X and Z rise.

```
 SiPM --> Y [rgc_buffer + boost_amp] --> pmos_mirror --> X --+--> fvf_buffer --> Z  (6 pF, next stage)
            sink_pair (Y sink)            sink_pair (X sink)  |
                                                              gain_bank 2/4/8/16 k --> VREF 0.5 V
 IREF --> bias_tree --> bias lines
 G1 G0 --> gain_decode (routed kit cells) --> switch_driver --> gain_bank switches
```

The common-gate current is the mirror's 80 uA plus a boost current of 115 uA from a beta multiplier in the bias tree, which rises with temperature as the common-gate gm falls. The boost current is drawn from Y and given back at the mirror input, so the mirror and the sinks carry only 80 uA, and their mismatch, which sets most of the X offset, scales with it. A cascode between the common gate and the mirror input keeps supply ripple on the mirror input from reaching Y. The cells are listed in the following table.

| Cell | File | Contents |
|---|---|---|
| rgc_buffer | spice/rgc_buffer.spice | common-gate NMOS at L = 0.15 um with its cascode on line NCG, the boost-current copies at Y and at the mirror input |
| boost_amp | spice/boost_amp.spice | PMOS-input pair at L = 0.6 um with an NMOS mirror load at L = 0.22 um, 590 uA tail at L = 0.5 um |
| pmos_mirror | spice/pmos_mirror.spice | low-voltage cascode PMOS mirror |
| sink_pair | spice/sink_pair.spice | matched Y and X sinks in one two-row common-centroid array, X sink cascode |
| gain_bank | spice/gain_bank.spice | res_high_po string with NMOS tap switches and half-size dummies |
| fvf_buffer | spice/fvf_buffer.spice | level shift of X and a flipped voltage follower with an in-loop shift |
| vcii_core | spice/vcii_core.spice | parent of the six cells above, drawn as one layout |
| bias_tree | spice/bias_tree.spice | decoupled bias lines from IREF, shift current VREF over a res_high_po, filtered 0.25 V boost reference and the X sink cascode line from one current, the cascode line NCG, beta multiplier with start-up whose units are the size of their copies |
| gain_decode | rtl/gain_decode.sv | decode of G1 G0 into three tap selects, synthesised and routed by the stock flow; `make logic` writes its routed netlist as SPICE of kit cells into build/logic/ |
| switch_driver | spice/switch_driver.spice | weak pin pull-downs, and the timed edges that line up each dummy's charge with its switch's |
| sahtia_top | spice/sahtia_top.spice | top cell, the core with the bias tree, the gain logic and the switch driver |

## 2. Ports

The top cell `sahtia_top` has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply, -10 to 85 C |
| Y | input | 0.24 V rest at tt | detector cathode, current drawn out |
| Z | output | 0.27 V rest at tt, rising | drives 6 pF and the next stage |
| VREF | input | 0.5 V | return of the gain bank and reference of the shift current |
| IREF | input | 20 uA into the pin | reference current of the bias tree |
| G1, G0 | input | CMOS 1.8 V, weak pull-down | gain code 00 2 k, 01 4 k, 10 8 k, 11 16 k |

## 3. Results

The table below gives the worst figure of each row over the four CI corners, tt (tt, 1.80 V, 27 C), slow_cold (ss, 1.71 V, -10 C, resistors and capacitors high), slow_hot (ss, 1.71 V, 85 C, high) and fast_hot (ff, 1.89 V, 85 C, low). The extracted column comes from `signoff run signoff/sahtia.toml` (SIGNOFF PASS) on the drawn and extracted `vcii_core`, with the bias tree and the switch driver as schematics with junction areas and estimated wire loads, and the gain logic as its routed netlist of kit cells. The schematic column comes from `signoff sim signoff/sahtia.toml` with `--schematic` and every deck bench (`make datasheet`), so every block was its schematic. The model rows judge the Verilog-A model fitted to the extracted core, and the logic rows judge the RTL and the routed decode. The datasheet, `doc/datasheet.rst`, gives every row at every corner with a model column. The follower row is judged on the follower alone, from its schematic (section 3.1).

| Row | Limit | Schematic, worst (corner) | Extracted, worst (corner) |
|---|---|---|---|
| transimpedance error, codes 00 to 11 | within 20% | +15.7% (slow_hot, code 00) | +15.7% (slow_hot, code 00), -15.1% (fast_hot, code 11) |
| bandwidth, 320 pF, 6 pF load | 10 MHz or more | 12.60 MHz (slow_hot, code 11) | 11.32 MHz (slow_hot, code 11) |
| bandwidth at 16 k over 2 k | 0.7 or more | 0.849 (slow_cold) | 0.772 (slow_cold) |
| input noise, 1 kHz to 10 MHz, 16 k | 1.0 uA or less | 0.884 uA (fast_hot) | 0.885 uA (fast_hot) |
| two photons over one, 16 k | 1.8 to 2.2 | 1.955 (slow_hot) | 1.971 (slow_hot) |
| the same over 10 mismatch samples, tt | 1.8 to 2.2 | 1.973 | 1.982 |
| recovery to 1%, 16 k | 120 ns or less | 56.8 ns (slow_hot) | 63.1 ns (slow_hot) |
| idle power, tt | 3 mW or less | 2.03 mW | 2.03 mW |
| pulse train, codes that hold, tt | 4 | 4 | 4 |
| single photons, codes within 0.6 to 1.2 of R x 16 uA | 4 | 4 (each corner) | 4 (each corner) |
| boost loop phase margin, 60, 320, 1280 pF | 45 deg or more | 60.9 deg (tt, 60 pF) | 54.6 deg (tt, 60 pF) |
| follower overshoot, 6 pF | 20% or less | 0% (each corner) | not extracted (3.1) |
| shift-current loop phase margin (own row) | 45 deg or more | 67.5 deg (slow_cold) | 67.8 deg (slow_cold) |
| start-up after a 10 us ramp | 10 us or less | 6.24 us (slow_hot) | 6.24 us (slow_hot) |
| Z after the ramp against the running level (own row) | within 5 mV | 0.010 mV (slow_hot) | 0.011 mV (slow_hot) |
| first photon after the ramp over R x 16 uA (own row) | 0.6 to 1.2 | 1.040 (slow_cold) | 0.787 (fast_hot) |
| boost-current gate line after the ramp (own row) | within 5 mV | 0.0003 mV | 0.0003 mV |
| model bandwidth against the transistors, 8 k, 320 pF | within 10% | not run | +3.3% (slow_hot) |
| model Z resistance (own row) | 30 Ohm or less | not run | 20.5 Ohm (fast_hot) |
| decoder testbench failures | 0 | 0 (RTL) | 0 (RTL) |
| unknown outputs after power-up, Icarus | 0 | 0 (RTL) | 0 (RTL) |
| flow violations, slow and fast | 0 | 0 | 0 |
| setup and hold slack, slow and fast, 5% derate | 0 ns or more | 3.73 ns and 0.28 ns | 3.73 ns and 0.28 ns |
| bandwidth at 1280 pF (stretch) | 3 MHz or more | 4.28 MHz (slow_hot) | 4.19 MHz (slow_hot) |
| transimpedance sigma/mean, 30 samples, tt (stretch) | 1.5% or less | 0.86% (code 00) | 0.82% (code 00) |
| Y input resistance at 1 MHz (stretch, reported) | 40 Ohm or less | 28.5 Ohm (slow_hot) | 28.7 Ohm (slow_hot) |

Rows marked own are the project's own rows in `signoff/sahtia.toml`, beside the locked ones. `signoff run signoff/vcii_core.toml` on the drawn core gives zero DRC errors in the KLayout and Magic decks, an LVS match (48 devices and 23 ports after merging), 11.32 MHz for `core_bandwidth` at slow_hot, code 11, and SIGNOFF PASS. The core measures 16,072 um2 (`vcii_core.area_um2`, 163 by 99 um) with 1,250 fF of extracted wiring.

### 3.1 Printed figures and limits of the benches

The same extracted run printed the figures below, which no row judges.

| Figure | Value | Bench |
|---|---|---|
| common-gate drain-source voltage at the two-photon peak | 275 mV at slow_cold | two_photon |
| shift source drain-source voltage at the two-photon peak | 293 mV at slow_cold | two_photon |
| follower node A against its gate, least | 166 mV below at fast_hot | two_photon |
| X sink cascode drain-source voltage, code 11 | 219 mV at slow_hot (saturation voltage 112 mV in a schematic operating point) | transimpedance |
| X rest level, code 11 | 494 to 504 mV | transimpedance |
| X capacitance estimated from the X pole | 404 to 446 fF (313 fF on the schematic at slow_cold) | bandwidth_ratio |
| code-change glitch at Z in the pulse train, tt | 0.89 mV (1.52, 1.81 and 2.82 mV at slow_cold, slow_hot and fast_hot from `signoff sim` of chain_train) | chain_train |
| Y input resistance at 1 MHz | 18.7 Ohm at tt, 20.1 at slow_cold, 28.7 at slow_hot, 23.9 at fast_hot | y_impedance |

The supply rejection has no limit. The `supply_rejection` bench drives VDD with an AC source and gives Z over VDD at 16 kOhm, and the input current that 10 mV of ripple stands for. The following figures come from `signoff sim signoff/sahtia.toml supply_rejection` at each corner on the extracted core, because `signoff run` runs only benches that a row judges.

| Corner | Z/VDD at 1 MHz | Z/VDD at 10 MHz | 10 mV at 1 MHz as input current | 10 mV at 10 MHz as input current |
|---|---|---|---|---|
| tt | -14.4 dB | +2.7 dB | 0.12 uA | 1.02 uA |
| slow_cold | -12.6 dB | +6.1 dB | 0.13 uA | 1.40 uA |
| slow_hot | -13.6 dB | +3.5 dB | 0.12 uA | 1.08 uA |
| fast_hot | -13.2 dB | +4.3 dB | 0.16 uA | 1.44 uA |

The follower row runs `follower_step`, which drives the follower alone from its schematic through 2 kOhm, because the core's X is no port of the drawn cell. The follower inside the extracted core is exercised by the two_photon, recovery and chain rows.

The crossings of the specification's ranges and the mismatch runs at slow_cold and slow_hot are recorded in `doc/crossings.rst`, made by `make crossings` and `make mismatch` outside CI, last run on this netlist (the routed gain logic and the trimmed beta multiplier). Every row held there, and every mismatch sample kept the transimpedance within 20% (17.6% at worst, slow_hot, code 00) and the two-photon ratio within 1.91 to 1.99. The X offset at code 11 has a sigma of 34 to 37 mV, more than twice the plan's budget (`doc/failures.rst`, note 1.20).

The four planted faults are caught at every corner that their rows run: the start-up device on the wrong line (startup_boost_bias, -644 mV), the boost pair's dummies strapped to its output in the layout (boost_loop_stability, 42.7 deg), the follower's bias diode drawn at two units (model_z_resistance, 36.4 Ohm at fast_hot) and the gain code bits swapped in the RTL (logic_bench, 48 failures). A fifth, a mirror half its width in the schematic, is caught by LVS in `signoff/vcii_core.toml`.

### 3.2 Model and gain logic

The Verilog-A model's bandwidth at 8 kOhm and 320 pF agrees with the extracted transistors within 3.3% at every corner (+1.0% at tt, +2.8% at slow_cold, +3.3% at slow_hot, -0.1% at fast_hot). Its fitted parameters, the detector sweep from 60 to 1280 pF at every code and corner, and the pulse trains at 5 Mpulse/s are recorded in `doc/model_runs.rst` by `make model-sweep` and `make model-train`. At 1280 pF the model gives 4.15 MHz at worst (slow_hot, code 11).

The gain decode passes its testbench (96 checks in every order of code changes, 0 failures) and the power-up test in Icarus (0 unknown outputs). The stock flow routes it on sky130hd with no violation, and its worst slacks over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5% derate are 3.73 ns of setup and 0.28 ns of hold against a 50 ns virtual link clock. `chain` and `chain_train` simulate the routed netlist of kit cells, with the wire capacitance of its SPEF, driving the transistor switch driver.

The plots in `doc/` are generated by `make plots` (doc/plots.py and doc/layout_png.py) on the extracted core at tt: the transimpedance of each code (doc/transimpedance_tt.png), single and two-photon pulses (doc/two_photon_tt.png), the input noise spectrum (doc/noise_tt.png), the pulse train through the four codes (doc/chain_train_tt.png) and the drawn core (doc/vcii_core_layout.png, from the GDS that `make layout` builds). The model's plots come from `make model-sweep` and `make model-train`.

![drawn core](doc/vcii_core_layout.png)

## 4. Use

The project needs these tools on the machine: ngspice 45, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. It builds the layout, runs every bench at every corner, checks DRC and LVS of the drawn core, and judges each figure against the specification's locked limits in `signoff/sahtia.limits.toml` and `signoff/vcii_core.limits.toml`. Only a run that ends SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, a clean run ends SIGNOFF OPEN.

Build the stimuli, draw the core into `build/vcii_core.gds`, route the gain logic and write its netlist into `build/logic/`, and compile the model into `build/model/`:

    make all

Simulate the whole circuit at typical and print its results:

    make sim

Run the tests, which run pytest and then `signoff run` whole on each configuration in `signoff/`:

    make test

Runs too long for CI are make targets whose results are committed: `make model-sweep` and `make model-train` (the model's detector sweep and pulse trains, `doc/model_runs.rst`), `make crossings` and `make mismatch` (`doc/crossings.rst`), `make plots` and `make datasheet` (`doc/datasheet.rst`, generated from the sign-off's `spec/values.csv` by `doc/datasheet.py`).

`.ci/run` installs what the project uses (a virtual environment with the packages of `requirements.txt`: spicelib, numpy, scipy, matplotlib and pytest) and then calls `make all` and `make test`. Every package is taken as named from the registry.

## 5. Layout of the repository

The repository holds the following folders.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| layout/ | vcii_core.tcl, the Magic script that draws the core from the kit's device generators |
| benches/ | plain ngspice decks, one a bench, with the detector model (detector.inc), the next stage (load.inc) and the harness; the two stimulus includes are generated by `make stimulus` |
| sahtia_meas/ | measurement package: bandwidth, peak ratio, recovery, the whole-circuit analyses and the stimulus schedules |
| rtl/ | the gain decode in SystemVerilog |
| flow/ | the stock OpenROAD flow script of the gain decode, its SDC and settings, and the writer of its SPICE netlist |
| model/ | vcii.va, the Verilog-A model of the conveyor |
| sahtia_model/ | the `model` bench (block benches, fit, comparison) and the model records of `make model-sweep` and `make model-train` |
| tests/ | pytest tests, their self-made inputs in tests/cases/, the logic testbenches in tests/logic/ and the planted fault patches in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the crossing corners and the runner of `make crossings` and `make mismatch` |
| doc/ | datasheet and its generator, design review table, design failures, crossing and model runs, plots |
