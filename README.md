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
| pmos_mirror | spice/pmos_mirror.spice | low-voltage cascode PMOS mirror, W 420 um pair with about 180 Ohm of res_high_po in each source |
| sink_pair | spice/sink_pair.spice | matched Y and X sinks in one two-row common-centroid array, X sink cascode |
| gain_bank | spice/gain_bank.spice | res_high_po string with NMOS tap switches and half-size dummies |
| fvf_buffer | spice/fvf_buffer.spice | level shift of X and a flipped voltage follower with an in-loop shift |
| vcii_core | spice/vcii_core.spice | parent of the six cells above and of the servo's sense device XMSX beside the X strap, drawn as one layout |
| bias_tree | spice/bias_tree.spice | decoupled bias lines from IREF, shift current VREF over a res_high_po, filtered 0.25 V boost reference and the X sink cascode line from one current, the cascode line NCG, beta multiplier with start-up whose units are the size of their copies |
| gain_decode | rtl/gain_decode.sv | decode of G1 G0 into three tap selects, synthesised and routed by the stock flow; `make logic` writes its routed netlist as SPICE of kit cells into build/logic/ |
| switch_driver | spice/switch_driver.spice | weak pin pull-downs, and the timed edges that line up each dummy's charge with its switch's |
| baseline_servo | spice/baseline_servo.spice | servo mode: weak-inversion integrator on XF with a self-cascode load and a tail scaled by the gain code, fast acquire that fades out about 0.7 ms after SERVO rises, degenerated actuator that sources the DC current into Y beside a fixed 8 uA sink |
| sahtia_top | spice/sahtia_top.spice | top cell, the core with the bias tree, the gain logic, the switch driver and the servo |

## 2. Ports

The top cell `sahtia_top` has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply, -10 to 85 C |
| Y | input | 0.24 V rest at tt | detector cathode, current drawn out |
| Z | output | 0.27 V rest at tt, rising | drives 6 pF and the next stage |
| VREF | input | 0.5 V from 10 Ohm | return of the gain bank and reference of the shift current. The source resistance adds to the gain resistor, and the rows hold with the 10 Ohm source of the testbenches. |
| IREF | input | 20 uA into the pin | reference current of the bias tree |
| G1, G0 | input | CMOS 1.8 V, weak pull-down | gain code 00 2 k, 01 4 k, 10 8 k, 11 16 k |
| SERVO | input | CMOS 1.8 V, 50 nA pull-down | high holds the mean of X at VREF, open or low leaves the servo off |

## 3. Results

The table below gives the worst figure of each row over the four CI corners, tt (tt, 1.80 V, 27 C), slow_cold (ss, 1.71 V, -10 C, resistors and capacitors high), slow_hot (ss, 1.71 V, 85 C, high) and fast_hot (ff, 1.89 V, 85 C, low). The extracted column comes from `signoff run signoff/sahtia.toml` (SIGNOFF PASS) on the drawn and extracted `vcii_core`, with the bias tree and the switch driver as schematics with junction areas and estimated wire loads, and the gain logic as its routed netlist of kit cells. The schematic column comes from `signoff sim signoff/sahtia.toml` with `--schematic` and every deck bench (`make datasheet`), so every block was its schematic. It was made before the mirror change of `doc/failures.rst` (note 1.45) and was not run again since, so the extracted column alone is of this netlist. A mismatch row draws other samples on the schematic than on the extracted core, whose devices are split into fingers. The model rows judge the Verilog-A model fitted to the extracted core, and the logic rows judge the RTL and the routed decode. The datasheet, `doc/datasheet.rst`, gives every row at every corner with a model column.

| Row | Limit | Schematic, worst (corner) | Extracted, worst (corner) |
|---|---|---|---|
| transimpedance error, codes 00 to 11 | within 20% | +15.8% (slow_hot, code 00) | +15.7% (slow_hot, code 00), -15.0% (fast_hot) |
| bandwidth, 320 pF, 6 pF load | 10 MHz or more | 11.61 MHz (fast_hot, code 00) | 11.42 MHz (fast_hot, code 00) |
| bandwidth at 16 k over 2 k | 0.7 or more | 1.003 (slow_cold) | 0.870 (slow_cold) |
| input noise, 1 kHz to 10 MHz, 16 k | 1.0 uA or less | 0.706 uA (fast_hot) | 0.708 uA (fast_hot) |
| two photons over one, 16 k | 1.8 to 2.2 | 1.919 (slow_hot) | 1.946 (slow_hot) |
| the same over 10 mismatch samples at each corner | 1.8 to 2.2 | 1.905 (slow_hot) | 1.939 (slow_hot) |
| recovery to 1%, 16 k | 120 ns or less | 59.4 ns (slow_hot) | 81.6 ns (slow_hot) |
| idle power, tt | 3 mW or less | 2.68 mW | 2.68 mW |
| pulse train, codes that hold, tt | 4 | 4 | 4 |
| single photons, codes within 0.6 to 1.2 of R x 16 uA | 4 | 4 (each corner) | 4 (each corner) |
| boost loop phase margin, 60, 320, 1280 pF | 45 deg or more | 57.9 deg (slow_cold, 60 pF) | 51.3 deg (slow_cold, 60 pF) |
| follower overshoot, step into X, 6 pF | 20% or less | 0.41% (fast_hot) | 0.40% (fast_hot) |
| shift-current loop phase margin (own row) | 45 deg or more | 67.5 deg (slow_cold) | 67.8 deg (slow_cold) |
| start-up after a 10 us ramp | 10 us or less | 7.55 us (slow_hot) | 7.56 us (slow_hot) |
| Z after the ramp against the running level (own row) | within 5 mV | 0.056 mV (slow_hot) | 0.057 mV (slow_hot) |
| first photon after the ramp over R x 16 uA (own row) | 0.6 to 1.2 | 1.128 (slow_cold) | 1.094 (slow_cold) |
| boost-current gate line after the ramp (own row) | within 5 mV | 0.0005 mV | 0.0005 mV |
| supply ripple of 10 mV as input current, 1 and 10 MHz, every code (own row) | 0.5 uA or less | 0.349 uA (slow_cold, code 00) | 0.431 uA (slow_cold, code 00) |
| X offset sigma, 16 k, 30 samples, tt and slow_cold, servo off (own row) | 20 mV or less | 11.4 mV (slow_cold) | 8.46 mV (slow_cold), a low draw, and 13.4 mV (slow_cold) over 300 samples (section 3.1) |
| model bandwidth against the transistors, 8 k, 320 pF | within 10% | not run | +6.2% (slow_cold) |
| model Z resistance (own row) | 30 Ohm or less | not run | 20.3 Ohm (fast_hot) |
| decoder testbench failures | 0 | 0 (RTL) | 0 (RTL) |
| unknown outputs after power-up, Icarus | 0 | 0 (RTL) | 0 (RTL) |
| flow violations, slow and fast | 0 | 0 | 0 |
| setup and hold slack, slow and fast, 5% derate | 0 ns or more | 3.73 ns and 0.28 ns | 3.73 ns and 0.28 ns |
| bandwidth at 1280 pF (stretch) | 3 MHz or more | 3.23 MHz (fast_hot, code 00) | 3.28 MHz (fast_hot, code 00) |
| transimpedance sigma/mean, 30 samples, tt (stretch) | 1.5% or less | 0.58% (code 00) | 0.56% (code 01) |
| Y input resistance at 1 MHz, code 11 (stretch, reported) | 40 Ohm or less | 32.3 Ohm (fast_hot) | 31.1 Ohm (fast_hot) |
| input noise margin (stretch, own row) | 0.75 uA or less | 0.706 uA (fast_hot) | 0.708 uA (fast_hot) |

Rows marked own are the project's own rows in `signoff/sahtia.toml`, beside the locked ones. `signoff run signoff/vcii_core.toml` on the drawn core gives zero DRC errors in the KLayout and Magic decks, an LVS match (54 devices and 27 ports after merging), 11.42 MHz for `core_bandwidth` at fast_hot, code 00, and SIGNOFF PASS. The core measures 19,578 um2 (`vcii_core.area_um2`, 199 by 99 um) with 1,946 fF of extracted wiring.

### 3.1 Printed figures and limits of the benches

The same extracted run printed the figures below, which no row judges.

| Figure | Value | Bench |
|---|---|---|
| common-gate drain-source voltage at the two-photon peak | 148 mV at slow_cold, 130 mV at fast_hot | two_photon |
| common-gate cascode drain-source voltage at the two-photon peak | 119 mV at slow_cold | two_photon |
| shift source drain-source voltage at the two-photon peak | 255 mV at slow_cold | two_photon |
| follower node A against its gate, least | 147 mV below at tt | two_photon |
| X sink cascode drain-source voltage, code 11 | 224 mV at slow_hot | transimpedance |
| X rest level, code 11 | 480 to 515 mV | transimpedance |
| X capacitance at code 11 from the model's X port fit | 365 to 397 fF | model |
| code-change glitch at Z in the pulse train, tt | 0.64 mV | chain_train |
| Y input resistance at 1 MHz, code 11 | 13.0 Ohm at tt, 9.1 at slow_cold, 23.5 at slow_hot, 31.1 at fast_hot | y_impedance |
| supply ripple at Y for 10 mV at 10 MHz, code 11 | 6.7 uV at tt, 12.9 uV at slow_cold | supply_rejection |

The supply ripple entered as voltage on Y. The mirror input follows VDD, and before the common gate had its cascode the common gate's output conductance passed that ripple to Y, which the detector's 20 mS at 10 MHz turned into 1.02 uA (tt) to 1.44 uA (fast_hot) of input current for 10 mV. At slow_cold a second path ran from the boost tail, close to triode there, through the input pair's gates onto VRY. The datasheet's section 8 gives the ripple along the path at each corner (`signoff sim signoff/sahtia.toml supply_rejection --at gain=3`), and `doc/failures.rst` (notes 1.32 and 1.33) the runs that found it.

The follower row runs `follower_step`, which steps 5 uA into the X port of the whole front end at code 00 through 10 MOhm with a 1 ns edge, on the extracted core, and reads Z over 1.3 us with the final value from the last 10%. Z settles from below at tt and slow_cold, so the figure there is near zero. In a copy with XCX removed from the schematic and the layout, it read 11.3% at tt and 13.2% at fast_hot on the extracted core, with the peak 7.3 ns after the step. With 15 pF at Z in place of 6 pF it reads 2.7% at fast_hot (datasheet, section 10).

The crossings of the specification's ranges and the mismatch runs at slow_cold and slow_hot are recorded in `doc/crossings.rst`, made by `make crossings` and `make mismatch` outside CI before the mirror change of `doc/failures.rst` (note 1.45), and not run again since. Every row held at the seven crossings except the X offset at ff_high_passives_cold, 20.3 mV against 20 mV, which stands in `signoff/pending`. With the mirror change the X offset sigma at code 11 is 7.69 mV at tt and 8.46 mV at slow_cold over the row's 30 samples in the CI run, a low draw, and 13.4 mV at slow_cold over 300 extracted samples (`signoff sim signoff/sahtia.toml transimpedance --corner slow_cold --samples 300 --at gain=3`). The datasheet's section 9 gives the headroom at slow_cold with three sigmas of the earlier 19.9 mV.

The five planted faults are caught at every corner that their rows run: the start-up device on the wrong line (startup_boost_bias), the boost pair's dummies strapped to its output in the layout (boost_loop_stability, 40.7 deg at slow_cold, 60 pF), the follower's bias diode drawn at two units (model_z_resistance), the gain code bits swapped in the RTL (logic_bench) and the servo tail's last bypass on the code 01 select (servo_loop_unity_gain, 0.234 kHz at fast_hot, code 00). A sixth, a mirror half its width in the schematic, is caught by LVS in `signoff/vcii_core.toml`.

### 3.2 Model and gain logic

The Verilog-A model's bandwidth at 8 kOhm and 320 pF agrees with the extracted transistors within 6.4% at every corner (+3.1% at tt, +6.4% at slow_cold, +1.7% at slow_hot, -1.6% at fast_hot). The model fits its Y impedance below 30 MHz, where the bandwidth is set. Its input noise terms are fitted to the extracted transistors' input noise at 16 kOhm and 320 pF, and the model then gives the integrated input noise within 0.9% of the transistors' with a 1280 pF detector and 11 to 15% high with 60 pF, because one detector cannot separate the shunt noise from the series noise's flicker part. Its fitted parameters, the detector sweep from 60 to 1280 pF at every code and corner, and the pulse trains at 5 Mpulse/s are recorded in `doc/model_runs.rst` by `make model-sweep` and `make model-train`. At 1280 pF the model gives 3.44 MHz at worst (fast_hot, code 11). The model is linear, so its two-photon ratio in the pulse trains is 2 by construction.

The gain decode passes its testbench (96 checks in every order of code changes, 0 failures) and the power-up test in Icarus (0 unknown outputs). The stock flow routes it on sky130hd with no violation, and its worst slacks over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty with a 5% derate are 3.73 ns of setup and 0.28 ns of hold against a 50 ns virtual link clock. `chain` and `chain_train` simulate the routed netlist of kit cells, with the wire capacitance of its SPEF, driving the transistor switch driver.

The plots in `doc/` are generated by `make plots` (doc/plots.py and doc/layout_png.py) on the extracted core at tt: the transimpedance of each code (doc/transimpedance_tt.png), single and two-photon pulses (doc/two_photon_tt.png), the input noise spectrum (doc/noise_tt.png), the pulse train through the four codes (doc/chain_train_tt.png) and the drawn core (doc/vcii_core_layout.png, from the GDS that `make layout` builds). The model's plots come from `make model-sweep` and `make model-train`.

![drawn core](doc/vcii_core_layout.png)

### 3.3 Servo mode

With SERVO high an integrator holds X at VREF by sourcing the DC current into Y that ambient light and the pairs' mismatch draw, so the common gate, the mirror and X keep their rest currents. The integrator reads X through the sense device XMSX, drawn in the core beside the X strap. The table gives the servo rows from the CI run of `signoff run signoff/sahtia.toml` (SIGNOFF PASS) on the drawn and extracted core, with the servo, the bias tree and the switch driver as schematics, at the four CI corners or the rows' own corners.

| Row | Limit | Extracted, worst (corner) |
|---|---|---|
| two photons over one, 20 uA drawn, 16 k (servo_ambient_ratio) | 1.8 to 2.2 | 1.952 (slow_cold) |
| single photon over R x 16 uA, 20 uA drawn, every code (servo_ambient_peak) | 0.6 to 1.2 | 0.722 (fast_hot) and 1.102 (slow_cold, code 10) |
| change of X between 0 and 20 uA drawn, codes 00 and 11 (servo_baseline) | within 5 mV | 0.339 mV (slow_cold, code 11) |
| X offset sigma, 16 k, 30 samples, tt and slow_cold (servo_offset) | 2 mV or less | 1.06 mV (slow_cold), 1.04 mV (tt) |
| unity-gain frequency, codes 00 and 11, 0 and 20 uA (servo_loop_unity_gain) | 0.35 to 1 kHz | 0.443 kHz (fast_hot, code 00, 0 uA) to 0.777 kHz |
| phase margin, the same cases (servo_loop_phase) | 60 deg or more | 87.4 deg (slow_hot, code 11, 20 uA) |
| X within 5 mV of VREF after SERVO rises, code 11, 0 and 20 uA (servo_settle) | 2 ms or less | 711 us (fast_hot, 20 uA) |
| X within 5 mV of VREF after a supply ramp with SERVO high (servo_startup) | 2 ms or less | 706 us (fast_hot, 20 uA) |
| first photon after that, over R x 16 uA (servo_startup_pulse) | 0.6 to 1.2 | 0.724 (fast_hot) and 1.093 (slow_cold) |
| input noise, 16 k, 320 pF (servo_noise) | 1.0 uA or less | 0.709 uA (fast_hot) |
| transimpedance at 100 kHz, every code (servo_transimpedance) | within 20% | +16.1% (slow_hot, code 00) |
| power added at tt (servo_power) | 0.15 mW or less | 0.037 mW |

The settling figure is set by the end of the fast acquire, which fades out between about 0.6 and 0.8 ms after SERVO rises and moves X by about 5 mV. The servo's systematic X offset is 0.20 to 0.38 mV at codes 00 and 11 at the four corners (`servo_dc`, `x_offset_mv`, same run). In the same run the two millisecond benches took 97 to 139 s of ngspice analysis time a run, 1,790 s for their 16 runs, and CI took 20.7 minutes on 8 cores with 103 minutes of CPU.

Three records stand outside CI in `doc/servo_runs.rst`, each made by a make target before the mirror change of `doc/failures.rst` (note 1.45).

| Record | Target | Result |
|---|---|---|
| 10 MHz single photons at 16 k, tt, schematic, against the same mean as DC | `make servo-train` | mean of X 59.1 mV and X before each pulse 22.1 mV away, against 5 mV, not met |
| 20 uA drawn at every corner and code, servo off and on, extracted core | `make servo-ambient` | off, X 34 to 398 mV above VREF and two photons over one 1.41 to 1.91 at code 11; on, 1.95 to 2.00 over the codes |
| settling at code 00, 0 and 20 uA, extracted core | `make servo-settle-code00` | 117 to 146 us |

The sense device rectifies the train, because in weak inversion it saturates when X is above XF and not below, so the servo holds the lower part of X's waveform (`doc/failures.rst`, note 1.44). That case stands in `signoff/pending`, as does the model's integrator. The datasheet's section 13 gives X against the ambient current with the servo on and off, the correction range, the low-frequency corner and the mode changes (`make datasheet-servo`).

## 4. Use

The project needs these tools on the machine: ngspice 45, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. It builds the layout, runs every bench at every corner, checks DRC and LVS of the drawn core, and judges each figure against the specification's locked limits in `signoff/sahtia.limits.toml` and `signoff/vcii_core.limits.toml`. Only a run that ends SIGNOFF PASS is signed off. A row or part of a configuration that stands in `signoff/pending` makes a clean run end SIGNOFF OPEN, and a case that no configuration judges, such as a crossing, stands there under a key of its own, which `make test` prints before the runs.

Build the stimuli, draw the core into `build/vcii_core.gds`, route the gain logic and write its netlist into `build/logic/`, and compile the model into `build/model/`:

    make all

Simulate the whole circuit at typical and print its results:

    make sim

Run the tests, which run pytest and then `signoff run` whole on each configuration in `signoff/`:

    make test

Runs too long for CI are make targets whose results are committed: `make model-sweep` and `make model-train` (the model's detector sweep and pulse trains, `doc/model_runs.rst`), `make crossings` and `make mismatch` (`doc/crossings.rst`), `make plots` and `make datasheet` (`doc/datasheet.rst`, generated from the sign-off's `spec/values.csv` by `doc/datasheet.py`), `make datasheet-servo` (the datasheet's servo section alone, with its plots) and `make servo-train`, `make servo-ambient` and `make servo-settle-code00` (`doc/servo_runs.rst`).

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
