# sahtia

sahtia is a transimpedance front end for the receiver of an optical wireless link that detects light with a silicon photomultiplier (SiPM). It is a second-generation voltage conveyor (VCII) on SKY130 at 1.8 V. The detector's photon current pulses enter the low-impedance port Y, a regulated common-gate stage and a cascoded PMOS mirror carry them to the high-impedance port X, and the selected gain resistor turns them into a voltage that a flipped voltage follower copies to Z. No loop encloses the gain resistor, so the bandwidth holds when the gain changes. The gain is 2, 4, 8 or 16 kOhm, set by two pins.

## 1. Block diagram

The detector is read at its cathode, so a photon draws current out of Y, and X and Z rise.

```
 SiPM --> Y [rgc_buffer + boost_amp] --> pmos_mirror --> X --+--> fvf_buffer --> Z  (6 pF, next stage)
            Y sink                        X sink            |
                                                            gain_bank 2/4/8/16 k --> VREF 0.5 V
 IREF --> bias_tree --> bias lines        G1 G0 --> gain_decoder --> gain_bank switches
```

| Cell | File | Contents |
|---|---|---|
| rgc_buffer | spice/rgc_buffer.spice | common-gate NMOS at L = 0.15 um and the Y sink |
| boost_amp | spice/boost_amp.spice | PMOS-input pair with NMOS mirror load, 300 uA |
| pmos_mirror | spice/pmos_mirror.spice | low-voltage cascode PMOS mirror and the cascoded X sink |
| gain_bank | spice/gain_bank.spice | res_high_po string with NMOS tap switches and half-size dummies |
| fvf_buffer | spice/fvf_buffer.spice | level shift of X and a flipped voltage follower with an in-loop shift |
| bias_tree | spice/bias_tree.spice | decoupled bias lines from IREF, shift current VREF over a res_high_po, filtered 0.30 V boost reference |
| gain_decoder | spice/gain_decoder.spice | static CMOS decoder with weak pull-downs on the pins |
| vcii_core | spice/vcii_core.spice | parent, wires every block but the bias tree and decoder |
| sahtia_top | spice/sahtia_top.spice | parent, the top cell |

## 2. Ports

The top cell `sahtia_top` has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply, -10 to 85 C |
| Y | input | 0.29 V rest at tt | detector cathode, current drawn out |
| Z | output | 0.30 V rest at tt, rising | drives 6 pF and the next stage |
| VREF | input | 0.5 V | return of the gain bank and reference of the shift current |
| IREF | input | 20 uA into the pin | reference current of the bias tree |
| G1, G0 | input | CMOS 1.8 V, weak pull-down | gain code 00 2 k, 01 4 k, 10 8 k, 11 16 k |

## 3. Results

The table below gives the figures of one `signoff run signoff/sahtia.toml` on the schematic netlists, with junction areas and estimated wire loads, at the corners tt (tt, 1.80 V, 27 C), slow_cold (ss, 1.71 V, -10 C, high resistors and capacitors) and fast_hot (ff, 1.89 V, 85 C, low). The worst column is the worst over the three corners, and every figure is from the schematic. Nothing has been drawn or extracted yet, and no figure comes from a model.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| transimpedance error, codes 00 to 11 | within 20% | -0.08 to -0.02% | -13.1% (fast_hot, code 11) |
| bandwidth, 320 pF, 6 pF load | 10 MHz or more | 13.9 MHz (code 11) | 11.95 MHz (fast_hot, code 11) |
| bandwidth at 16 k over 2 k | 0.7 or more | 0.807 | 0.737 (slow_cold) |
| input noise, 1 kHz to 10 MHz, 16 k | 1.0 uA or less | 0.58 uA | 0.62 uA (fast_hot) |
| two photons over one, 16 k | 1.8 to 2.2 | 1.991 | 1.975 (slow_cold) |
| the same over 10 mismatch samples | 1.8 to 2.2 | 1.987 to 1.998 | tt only |
| recovery to 1%, 16 k | 120 ns or less | 51 ns | 60 ns (fast_hot) |
| idle power | 3 mW or less at tt | 1.69 mW | tt only |
| pulse train, codes that hold | 4 | 4 | tt only |
| single photons, codes within 0.6 to 1.2 of R x 16 uA | 4 | 4 | 4 (each corner) |
| boost loop phase margin, 60, 320, 1280 pF | 45 deg or more | 57 deg (60 pF) | 50 deg (slow_cold, 60 pF) |
| follower overshoot, 6 pF | 20% or less | 0% | 0% (each corner) |
| shift-current loop phase margin (own row) | 45 deg or more | 72 deg | 68 deg (slow_cold) |
| start-up after a 10 us ramp | 10 us or less | 4.7 us | 6.3 us (slow_cold) |
| Z after the ramp against the running level (own row) | within 5 mV | 0.0004 mV | 0.006 mV (slow_cold) |
| first photon after the ramp over R x 16 uA (own row) | 0.6 to 1.2 | 0.92 | 0.76 (fast_hot) |
| bandwidth at 1280 pF (stretch) | 3 MHz or more | 5.5 MHz | 3.86 MHz (fast_hot) |
| transimpedance sigma/mean, 30 samples (stretch) | 1.5% or less | 1.27% (code 00) | tt only |
| Y input resistance at 1 MHz (reported) | 40 Ohm or less | 21.7 Ohm | 32.0 Ohm (fast_hot) |

Rows marked own are the project's own rows in `signoff/sahtia.toml`, beside the locked ones. The same run printed the headroom at the two-photon peak at 16 kOhm. The common-gate drain-source voltage falls to 216 mV at slow_cold (its saturation voltage is about 75 mV), the shift source keeps 288 mV at slow_cold, and the follower's drain node A stays 59 to 147 mV below its gate. At tt, the code changes of the pulse train put at most 1.2 mV on Z.

Not built yet, and so open in `signoff/pending`: the Verilog-A model and its agreement row, the decoder's RTL, bench, reset test and flow, the drawn and extracted core with its analog configuration, the datasheet, and three of the four planted faults. The block runs at the specification's crossings outside CI have not been run.

The plots in `doc/` are generated by `make plots` (doc/plots.py) from typical-corner runs of the schematic: the transimpedance of each code (doc/transimpedance_tt.png) and the pulse train through the four codes (doc/chain_train_tt.png).

## 4. Use

The project needs these tools on the machine: ngspice 45, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine, which runs every bench at every corner and judges each figure against the specification's locked limits in `signoff/sahtia.limits.toml`. Only a run that ends SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, a clean run ends SIGNOFF OPEN.

Simulate the whole circuit at typical and print its results:

    make sim

Run the tests, which run pytest and then `signoff run` whole on each configuration in `signoff/`:

    make test

`.ci/run` installs what the project uses (a virtual environment with the packages of `requirements.txt`: spicelib, numpy, scipy, matplotlib and pytest) and then calls `make all` and `make test`. Every package is taken as named from the registry.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| benches/ | plain ngspice decks, one a bench, with the detector model (detector.inc), the next stage (load.inc) and the harness; the two stimulus includes are generated by `make stimulus` |
| sahtia_meas/ | measurement package: bandwidth, peak ratio, recovery, the whole-circuit analyses and the stimulus schedules |
| tests/ | pytest tests, their self-made decks in tests/cases/ and the planted fault patches in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, plots |
