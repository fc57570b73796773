.. ============================================================================
.. failures.rst    design failures of the front end, with cause and fix
.. ============================================================================

==========================
sahtia design failures
==========================

1. Notes
========

Each note gives the symptom, its cause and the fix. Figures before a fix come from ngspice runs of the schematic made while designing, as plain decks or ``signoff sim`` at the corner named. Figures after a fix come from ``signoff run signoff/sahtia.toml`` on the schematic unless the note says otherwise.

1.1 Mirror gate-source voltage over budget
------------------------------------------

Symptom. The plan sizes the Y-to-X mirror for a VSG of 1.12 V or less at 152 uA at slow_cold. No pfet_01v8 of a matching size reaches it.

Cause. The kit's pfet_01v8 has a threshold near 1.0 V at tt for L of 0.5 um and more (0.70 V only at L = 0.15 um), and higher at ss and cold. The budget assumed a lower threshold.

Fix. The mirror pair is W = 200 um, L = 0.7 um (W/L of 285, WL of 140 um2), which gives a VSG of 1.09 V at 120 uA at tt and 1.16 V at slow_cold. The mirror input then sits at 0.71 V at tt and 0.55 V at slow_cold, and the common-gate drain-source margin at two photons is printed by the two_photon bench.

1.2 Common-gate gate above the boost output range
-------------------------------------------------

Symptom. The common-gate gate rests at 1.07 V at tt and 1.17 V at slow_cold, against 0.95 to 1.00 V in the plan.

Cause. nfet_01v8 at L = 0.15 um has a threshold of 0.72 V (reverse short-channel effect), plus the body effect of Y at 0.30 V.

Fix. The boost input pair is L = 0.35 um (threshold 0.97 V), so its tail sits near 1.39 V and the output device keeps 0.3 V of drain-source voltage at tt. The boost tail keeps 0.22 V at slow_cold.

1.3 Boost gain too low with minimum-length loads
------------------------------------------------

Symptom. The Y input resistance was 46 Ohm and the bandwidth at 16 kOhm 10.3 MHz at tt, with only the ideal gain resistor at X.

Cause. Load devices at L = 0.15 um gave a boost gain of 11, half the plan's 20.

Fix. Load devices at L = 0.35 um give a DC loop gain of 26 dB and 22 Ohm at Y. The boost loop keeps 50 degrees at 60 pF at tt.

1.4 Open IREF pin
-----------------

Symptom. Every bias line sat at 0 V in the first bias_tree run.

Cause. The reference diode was drawn on NB while the pin was a separate net, so IREF drove nothing.

Fix. The pin reaches the NB diode through 1 kOhm.

1.5 Feedback from Z to Y through a shared bias line
---------------------------------------------------

Symptom. With the whole chain, the Y input impedance at 1 MHz came out as -140 Ohm, with a resonance near 3 MHz, and the boost loop's crossing at 320 pF fell from 21 MHz to 4 MHz.

Cause. The output stage's sink shared the NB line with the Y sink. Z swings by R_gain times the input current, its sink's drain capacitance kicked NB (then fed through 10 kOhm), and NB moved the Y sink current, which closed a loop from Z back to Y. The boost tail kicked PB in the same way.

Fix. The bias tree gives the boost tail (PBT) and the follower (PBF, NBF) lines of their own, NB is driven from the reference diode directly, and every line has 2 to 4 pF of MIM decoupling. Y then shows 21.7 Ohm and the loop crosses at 21 MHz with 82 degrees at 320 pF.

1.6 Bandwidth ratio short at slow_cold
--------------------------------------

Symptom. Bandwidth at 16 kOhm over bandwidth at 2 kOhm was 0.685 at slow_cold (0.762 at tt), against 0.7.

Cause. X carried about 0.5 pF. The gain bank's 55 um switches, their half-size dummies (whose channels are on at code 11) and the PMOS halves put about 90 fF on each tap, spread along the string.

Fix. The switches are NMOS alone at 27.5 um with 13.75 um dummies, because the PMOS half measured 20 MOhm at taps near 0.5 V. The string absorbs the higher on-resistance. The ratio is then 0.755 at slow_cold, 0.823 at tt and 0.900 at fast_hot, and the code-change glitch at Z in the train stays near 1 mV.

1.7 Transimpedance low by alpha times beta
------------------------------------------

Symptom. V(Z)/I(Y) was 4.1 to 5.6% below nominal at tt and 17.9% below at fast_hot, code 11.

Cause. alpha times beta is 0.944 to 0.959 at tt. Most of the loss is the follower's gain, which drain-induced barrier lowering of the L = 0.15 um device holds near 0.94.

Fix. The string lengths are trimmed at tt so that each code sits on its nominal value, as the plan intends for the string. The error at tt is now under 0.1% at every code.

1.8 Switch spikes left by half-size dummies
-------------------------------------------

Symptom. With half-size dummies driven by plain complementary edges, a code change still put about 26 mV on X (X fed from 100 kOhm with 0.2 pF, plain decks at each corner). Without dummies it was 50 to 53 mV.

Cause. The dummies cancel the net charge only. The switch channel forms near the top of its rising gate edge (tap voltage plus threshold, about 1.3 V), while the dummy's channel goes at the start of its falling edge, so the two charges are apart in time.

Fix. The decoder raises every output at once and lowers it after a short inverter delay, so each dummy releases its charge while its switch takes charge. The spike on X fell to 5 to 9 mV, and the code-change glitch at Z in the pulse train is 1.2 mV at tt. The timing depends on the decoder's device lengths, so it must be checked again on the extracted layout.

1.9 Follower loop with too much gain
------------------------------------

Symptom. The FVF's small-step overshoot reached 17 to 42% (phase margin 31 to 50 degrees) in plain decks at the three corners.

Cause. Node A sees about 40 kOhm with the kit's devices, not about 1 kOhm, so the loop gain is 83 to 115 rather than 4, and the in-loop shift (25 kOhm into the shunt gate) puts a pole near 141 MHz.

Fix. 0.2 pF of MIM capacitance bypasses each shift resistor (X to XS, and A to the shunt gate). The loop then crosses at 168 to 224 MHz with 73 to 80 degrees, and follower_step reads 0% overshoot at every corner.

1.10 Shift-source headroom
--------------------------

Symptom. The plan lets the shifted node XS reach 1.56 V at slow_cold, but the shift source's output resistance falls off well below that.

Cause. The L = 4 um source at 0.5 uA per um has a saturation voltage of 0.19 to 0.23 V, not 0.15 V.

Fix. The first shift is 0.39 V (19.5 kOhm at 20 uA), which holds XS under 1.49 V at the two-photon peak. The two_photon bench prints the source's drain-source voltage, 288 mV at slow_cold.

1.11 Bandwidth short at slow_hot
--------------------------------

Symptom. With slow_hot (ss, 1.71 V, 85 C, resistors high) added to the corners, the first cut gave 8.04 MHz at code 11 and 48.3 Ohm at Y, against 17.4 Ohm at slow_cold (``signoff run signoff/sahtia.toml`` on the first cut's schematic). The boost loop gain was 19.3 dB there and 27.3 dB at slow_cold.

Cause. The boost output device sat near triode. Its drain-source voltage is the PMOS pair's source-gate voltage less the common-gate gate-source voltage, and the PMOS threshold falls faster with temperature than the common-gate voltage does. An operating point at slow_hot (``signoff sim`` of a scratch deck) gave 0.21 V against a 0.175 V saturation voltage, and a gm/gds of 12.9 against 40 at slow_cold. Every bias scales from IREF alike, so no bias change alone could lower Y hot without lowering it cold.

Fix. The input pair is L = 0.7 um at W = 90 um, which adds about 70 mV of threshold (0.838 V to 0.905 V of source-gate less saturation voltage at 130 uA, slow_hot). The common-gate branch gets a current that rises with temperature (note 1.13). The pair's output device then keeps 0.31 V against 0.22 V at slow_hot, and Y is 28.8 Ohm at slow_hot and 18.7 Ohm at tt on the extracted core.

1.12 Boost loop margin lost as Y fell
-------------------------------------

Symptom. With the longer pair, Y fell to 10.4 Ohm at slow_cold and the boost loop kept only 30.6 degrees at 60 pF there (``signoff sim`` of boost_loop on the schematic).

Cause. The crossing at 60 pF sits near 1/(2 pi R_Y C_det), so a lower Y moves it toward the boost output pole. The longer pair also put more drain capacitance on the boost output.

Fix. The load devices are L = 0.18 um, which cuts the boost gain to about 23 dB cold, and the tail carries 420 uA, which raises the output pole. The extracted core keeps 54.7 degrees at 60 pF at tt, its worst corner.

1.13 Boost current with a broken PMOS branch, then an X offset
--------------------------------------------------------------

Symptom. The first beta multiplier left its PMOS gate line at VDD, so the extra source into the mirror input was off and X rested at 1.58 V. The next version ran 25 uA per unit instead of 10 uA, and put X 75 mV below its rest at fast_hot, code 11 (operating points from ``signoff sim`` of a scratch deck).

Cause. The PMOS diode of the first version had no device to pull its current down, which was a wiring error. In the second, the Y copy of the NMOS unit ran at a saturation voltage of 0.28 V with only 0.22 to 0.28 V across it, so it entered triode and drew less than the PMOS copy gave back at the mirror input. The difference flowed through the gain resistor.

Fix. The beta multiplier is a plain NMOS unit (W/L of 8 at L = 3 um), four NMOS units over one 5 kOhm res_high_po, and a 1:1 PMOS mirror. The Y copy is six units (W = 144 um, L = 3 um), with a saturation voltage of 0.10 to 0.15 V. X now rests within 14 mV of its level without the extra current, at every corner and code. The boost current is 69 uA at tt, 68 uA at slow_hot and 96 uA at fast_hot.

1.14 Start-up of the boost current
----------------------------------

Symptom. A beta multiplier has a stable state with no current. Z does not show it, because with no extra current the mirror still carries 120 uA, so the startup rows passed with the branch forced off.

Cause. The startup bench judged Z alone.

Fix. The bias tree has a start-up device that pulls the PMOS gate line down while the NMOS line is low. The startup bench prints the NMOS gate line after the supply ramp against its running level, and the row ``startup_boost_bias`` holds it within 5 mV. A planted fault that moves the start-up device onto the wrong line reads -644 mV there.

1.15 Input noise near its limit
-------------------------------

Symptom. The input-referred noise rose from 0.62 uA to 0.91 uA at fast_hot after the boost amplifier was changed (``signoff run`` on the schematic).

Cause. A ``.noise`` run with the contribution of every device showed 93% of the output noise power from the flicker noise of the two boost load devices, which are now 0.18 um long.

Fix. The load devices were widened from 10 um to 14 um, which also sets the gain. The noise is 0.885 uA at fast_hot on the extracted core. It is not lowered further, because a longer load costs boost loop margin.

1.16 Transimpedance high at slow_hot after extraction
-----------------------------------------------------

Symptom. The first extracted core gave +23.7% at slow_hot, code 00, and +5.0% at tt, against -1.8% on the schematic.

Cause. The gain bank draws its first 2 kOhm segment as two 2.85 um wide pieces in series, so that the row keeps one segment length. Each piece has its own contact ends, which added about 157 Ohm that the schematic did not have.

Fix. The schematic carries the two pieces (XR1A and XR1B), and every length was trimmed again on the extracted core. Each code now sits 1.9% below nominal at tt, which centres the window between slow_hot (+15.7% at worst) and fast_hot (-15.1% at worst).

1.17 Probes of inner nodes lost in the extracted core
-----------------------------------------------------

Symptom. The transimpedance and two_photon benches stopped with an ngspice error on the extracted core.

Cause. They probed nets inside a block (``xcore.xsinks.xs``), and the flat extracted core names such a net with an underscore, so the path no longer exists.

Fix. The X sink source, the shifted X and the follower's node A are named in ``vcii_core`` itself (XSINK, XSHIFT, FA), so one name serves the schematic and the extracted core.

1.18 Boost loop margin lost in extraction
-----------------------------------------

Symptom. The boost loop fell from 57.0 degrees on the schematic to 50.9 degrees on the extracted core at tt, 60 pF.

Cause. The boost output carries about 19 fF of wiring, most of it between the drain and source stripes of the interdigitated pair.

Fix. The tail current was raised to 420 uA and the loads widened to 14 um. The schematic then gives 61.0 degrees and the extracted core 54.7 degrees.

1.19 Bandwidth at slow_hot under the 12 MHz aim
-----------------------------------------------

Symptom. The extracted core gives 11.28 MHz at slow_hot, code 11, against the row's 10 MHz and an aim of 12 MHz for margin.

Cause. The beta multiplier's current rises as mobility falls, but its resistor is high at the slow corners, so at slow_hot the two cancel (68 uA against 69 uA at tt). Lowering Y hot by more current everywhere would lower it at tt too, where the boost loop is at its worst.

Fix. None yet. The row holds with 1.3 MHz to spare, and the case is kept in this note.

1.20 X offset above its budget
------------------------------

Symptom. The X rest level at code 11 has a sigma of 28 to 33 mV over 30 mismatch samples at slow_cold and slow_hot (``make mismatch``, extracted core), against the plan's 15 mV.

Cause. The kit's pfet_01v8 mismatch is about twice the plan's Pelgrom estimate at the mirror's bias, where gm/I is near 12 per volt. A schematic run with the mirror pair at four times its area (W = 400 um, L = 1.4 um) brought the sigma from 27.7 mV to 22.1 mV at slow_hot, so the mirror pair alone gives about 19 mV. The sinks and the boost-current copies give most of the rest.

Fix. None. Every mismatch sample keeps the transimpedance within 20% (17.0% at worst, slow_hot, code 00, and 17.6% after the gain logic and bias changes of note 1.26, with a sigma of 34 to 37 mV at X) and the two-photon ratio within 1.91 to 2.00, and the follower keeps its saturation at the two-photon peak. A mirror of four times the area at the same W/L would put four times the gate capacitance on the mirror input, whose pole near 90 MHz is already in the bandwidth budget. Note 1.35 takes the offset down to the 20 mV row.

1.21 Code-change glitch grown
-----------------------------

Symptom. The largest code-change glitch at Z in the pulse train is 2.76 mV at tt on the schematic and 2.75 mV on the extracted core (``signoff run``, chain_train), against 1.2 mV in the first cut. It is the third change of the train.

Cause. Not traced yet. The decoder's edge delays were set against the first cut, and the gain string, the X capacitance and the boost loop have changed since.

Fix. None yet. No row judges the glitch, and the four codes hold in the train. The edges must be timed again when the decode is synthesised and the switch driver is drawn.

1.22 Margin for extraction at X and at the common-gate gate
-----------------------------------------------------------

Symptom. The first cut lost the bandwidth ratio at slow_cold with 60 fF more at X (0.737 to 0.680) and boost loop margin with 18 fF more at the common-gate gate (50.2 to 46.4 degrees at 60 pF).

Cause. X carried about 0.43 pF, and the boost output pole sat close to the loop's crossing at 60 pF.

Fix. After the changes above, ``bandwidth_ratio``, ``boost_loop`` and ``bandwidth`` were run with ``signoff sim --schematic`` on a copy of the circuit with 60 fF added at X and 20 fF at the common-gate gate. That run was made after the core was drawn, on the circuit as drawn, and outside CI. The table below compares it with the schematic without the added capacitance and with the extracted core.

.. list-table:: Margin for extraction
   :header-rows: 1

   * - Figure
     - Schematic
     - Schematic, 60 fF at X, 20 fF at the gate
     - Extracted core
   * - bandwidth ratio, slow_cold
     - 0.849
     - 0.791
     - 0.772
   * - bandwidth ratio, slow_hot
     - 0.878
     - 0.830
     - 0.813
   * - boost loop, 60 pF, tt
     - 61.0 deg
     - 56.3 deg
     - 54.7 deg
   * - boost loop, 60 pF, slow_cold
     - 65.0 deg
     - 60.5 deg
     - 58.8 deg
   * - boost loop, 60 pF, slow_hot
     - 73.5 deg
     - 69.7 deg
     - 68.4 deg
   * - bandwidth, code 11, slow_hot
     - 12.56 MHz
     - 12.02 MHz
     - 11.28 MHz

The extracted core lands below the run with added capacitance, so the drawn core adds more than 60 fF at X and 20 fF at the gate in effect.

1.23 Follower gate on X
-----------------------

Symptom. The first cut held a bandwidth ratio of 0.737 at slow_cold, with about 0.43 pF at X.

Cause. The follower M1 (300 um) hung on X through the 0.2 pF bypass capacitor from X to its gate, and M1 runs in weak inversion, where its width buys no gm.

Fix. M1 is 150 um (15 fingers in deep n-well), which costs about 25 mV of gate-source voltage. The bandwidth_ratio bench now prints an X capacitance estimated from the X pole at code 11, 313 fF on the schematic and 425 fF on the extracted core at slow_cold.

1.24 Devices the generators cannot draw
---------------------------------------

Symptom. The first cut used res_high_po at w = 1 um and MIM capacitors of 32 to 50 um a side, which the kit's Magic generators do not draw.

Cause. The first cut was sized on the models alone.

Fix. The shift resistor, the shift-current resistor, the cascode reference and the boost reference are 5 kOhm units (w = 1.41 um, l = 20.5 um), so the resistors whose ratio sets a voltage share one width and unit. The 100 kOhm filter stays at 0.35 um, and every MIM capacitor is tiled at 30 um a side.

1.25 X sink cascode at high resistors and 85 C
----------------------------------------------

Symptom. The X sink cascode's source sat at 10 uA times 30 kOhm of res_high_po, 0.34 V at slow_hot, which left it 0.16 V against a saturation voltage of 0.15 to 0.18 V.

Cause. The reference followed the resistor corner, which is high at the slow corners.

Fix. The reference is five 5 kOhm units, 0.25 V at tt, and the boost reference for Y moved to 0.25 V with it, so the Y and X sinks keep equal drain voltages. The transimpedance bench prints the cascode's drain-source voltage, 211 mV at slow_hot, code 11, on the extracted core.

1.26 Code-change glitch held by the rest level
----------------------------------------------

Symptom. With the routed decode, chain_train printed a glitch of 2.76 mV at tt (6.86 mV at fast_hot) against 1.2 mV in the first cut, and no timing of the switch driver moved it. Eleven driver variants were swept (switch delay L from 0.2 to 0.5 um, dummy delay L from 0.15 to 0.35 um, driver pull-up and pull-down sizes).

Cause. The glitch counts from the level before the edge. About 0.35 uA of DC current left X at tt (1.1 uA at fast_hot), so Z settled 0.69, 1.38 and 2.75 mV lower at the three changes, as the string added 2, 4 and 8 kOhm. An operating point of the schematic split it into two parts. The X sink took 0.17 to 0.22 uA more than the Y sink at every corner, because its cascode holds its drain 5 to 7 mV above Y. The PT copy that gives the boost current back at the mirror input gave 0.01 to 0.91 uA more than the NT copy took at Y, because the two copies and their references in the beta multiplier sit at different drain voltages.

Fix. XMBC in the beta multiplier is 0.7% wider than XMBD (16.11 against 16 um), so the NT copy takes a little more than the PT copy gives back. The DC current at X falls to +0.09 uA at tt, -0.01 at slow_cold, +0.22 at slow_hot and -0.44 uA at fast_hot (schematic operating point, 16.13 um gave +0.17 uA at tt). On the extracted core the glitch is 0.89 mV at tt, 1.52 at slow_cold, 1.81 at slow_hot and 2.82 mV at fast_hot. The switch delay stays at L = 0.25 um. chain_train also prints the settled step (``step_mv_*``) and the spike beyond the old and new levels (``excess_mv_*``).

1.27 Verilog-A inductor as a branch-current derivative
------------------------------------------------------

Symptom. The model's alpha pole had no effect in AC, Z followed X flat to 100 MHz, and the model bandwidth came out 18% high.

Cause. With ``ly*ddt(I(yport))`` beside other ``ddt`` terms, OpenVAF lost the reactive part of another contribution.

Fix. Both inductances are flux nodes, so only node voltages are differentiated, and inner nodes are scaled by 1 kOhm so that a 16 uA pulse stays far above the voltage tolerance. A test runs the compiled model and checks its bandwidth against the analytic product.

1.28 Follower transfer and Z port in the model
----------------------------------------------

Symptom. A one-pole fit gave alpha at DC of 0.90 against 0.955, and a bare R plus L at Z (about 0.5 uH) resonated with the 6 pF load near 90 MHz.

Cause. The follower's magnitude falls fast to about 40 MHz and then recovers, and its closed-loop output inductance is damped by its open-loop resistance.

Fix. Alpha is taken at the lowest frequency and its pole is fitted to the magnitude below 30 MHz. The Z inductance carries a shunt resistance, the follower's open-loop resistance of about 100 Ohm.

1.29 Unknown outputs counted on a concatenation
-----------------------------------------------

Symptom. The power-up test printed 10 unknown outputs with every output known.

Cause. Icarus 13 returns 1 for ``$isunknown`` of a bare concatenation of variables.

Fix. The outputs are gathered on one net first, and the test counts on that net.

1.30 Fanout count before a check report
---------------------------------------

Symptom. The flow's report script ended with signal 11 in ``sta::CheckFanouts::check``.

Cause. In OpenROAD 26Q2, ``sta::max_fanout_violation_count`` crashes when no check-type report has run.

Fix. ``report_check_types -max_slew -max_capacitance -max_fanout -violators`` runs first.

1.31 Command bench without the bias tree
----------------------------------------

Symptom. The model bench's deck had no bias tree when its ``cell`` key named only ``vcii_core``, and the routed gain logic arrived as an ``.include`` line.

Cause. A command bench's netlist holds only the cells that its ``cell`` key lists.

Fix. The bench lists every library cell, and it fails with a message when ``[library] cells`` names a cell that its netlist lacks, following includes.

1.32 Supply ripple through the common-gate drain
------------------------------------------------

Symptom. On the extracted core, 10 mV of VDD ripple at 10 MHz stood for 1.02 uA of input current at tt and 1.44 uA at fast_hot, the same at every code, against 0.12 to 0.16 uA at 1 MHz.

Cause. The ripple entered as voltage on Y, 42 uV for 10 mV at 10 MHz on the schematic at tt, and the detector's 20 mS at 10 MHz turned it into current. The mirror input D sits a fixed VSG below VDD, so it followed VDD at 0.98 V/V, and the common-gate device at L = 0.15 um (gds 0.19 mS, gm times ro of 14) turned that into 1.9 uA of current for 10 mV. The boost loop holds Y against it at low frequency, and above about 1 MHz the detector takes a growing share. A run of the schematic deck at tt, with each candidate node held in turn at its operating point by a DC source, split the 4.2 mV/V at Y at 10 MHz into 3.1 mV/V through the common-gate drain, 0.40 through the boost tail, 0.42 through VRY and 0.16 through the NT line.

Fix. An NMOS cascode (W = 96 um, L = 0.3 um) between the common-gate drain CS and D, biased from a new line NCG, a replica diode over 40 kOhm with 4 pF of MOS gate capacitance. D kicks NCG through the cascode's gate capacitance, so the line needs that capacitance (96 mV/V on NCG at 10 MHz without it). CS now moves 60 mV/V, and the common-gate path falls from 3.1 to 0.24 mV/V at Y.

1.33 Boost tail ripple onto VRY at slow_cold
--------------------------------------------

Symptom. With the cascode, the schematic gave 0.25 uA per 10 mV at tt but 0.73 uA at slow_cold, 10 MHz.

Cause. At ss and -10 C the boost tail source had 0.18 V across it against a saturation voltage of 0.14 V, and its gate line PBT followed VDD at only 0.96 V/V, so the tail node rippled at 103 mV/V. The input pair's gate capacitance carried about 3% of that onto VRY, whose 10.8 pF is its only load at 10 MHz, and the loop copies VRY to Y. Holding either the tail source or VRY quiet in the schematic deck took Y from 1.74 to 0.43 mV/V.

Fix. The tail source is L = 0.5 um (0.11 V of saturation voltage), PBT carries 10 pF of PMOS gate capacitance to VDD beside its MIM tile, and VRY has 21.6 pF behind 50 kOhm, the same corner and start-up time as before with half the impedance at 10 MHz. A shorter input pair (L = 0.5 um) also cut the tail ripple but lost the boost gain at slow_hot (bandwidth 9.7 MHz), and was not kept.

1.34 Boost load noise against the boost loop margin
---------------------------------------------------

Symptom. About 95% of the input noise at tt came from the boost amplifier's NMOS load (W = 14 um, L = 0.18 um), 91% of it flicker noise.

Cause. The load's input-referred flicker noise falls with the square of its length at a fixed current, but its output resistance rises with the length, which raises the boost gain and lowers the output pole below the loop's crossing at 60 pF. The following attempts on the schematic give the worst noise over the four corners against the 60 pF margin at slow_cold and tt.

.. list-table:: Boost load attempts, schematic
   :header-rows: 1

   * - Load W/L (um), pair L (um), tail
     - Noise (uA)
     - Margin, slow_cold and tt (deg)
     - Bandwidth at slow_hot, code 11 (MHz)
   * - 14/0.18, 0.7, 420 uA (before)
     - 0.863
     - 61.5, 58.4
     - 11.8
   * - 20/0.25, 0.6, 420 uA
     - 0.685
     - 42.8, 49.4
     - 12.7
   * - 28/0.36, 0.5, 420 uA
     - 0.590
     - 43.2, 51.1
     - 10.9
   * - 17/0.22, 0.6, 420 uA
     - 0.729
     - 52.3, 61.9
     - 12.0
   * - 20/0.25, 0.6, 420 uA, 4 kOhm and 1 pF from G to VSS
     - 0.676
     - 63.0, 63.5 (320 pF: 48.8, 51.6)
     - 14.4
   * - 28/0.36, 0.7, 420 uA, 5 kOhm and 10 pF from G to VSS
     - 0.566
     - 91.2, 92.4
     - 8.1
   * - 17/0.22, 0.6, 590 uA (kept)
     - 0.707
     - 58.3, 68.8
     - 14.5

The small lead-lag network at G moved the worst margin to 320 pF and doubled the recovery time, and the large one put a doublet near 1 MHz that held recovery at 180 to 220 ns. A larger tail raises the output pole with its current, and this tail comes from a wider NB device on the PBT line (14 uA for 590 uA), so it does not follow the beta multiplier.

Fix. Load W = 17 um, L = 0.22 um, pair L = 0.6 um and a 590 uA tail. Power at tt rises to 2.6 mW on the schematic.

1.35 X offset above the new 20 mV row
-------------------------------------

Symptom. The X offset sigma at code 11 was 32.1 mV at tt over 30 extracted samples, and 28.9 mV over 300 schematic samples.

Cause. A DC run of the schematic deck with each device's gate shifted in turn by its own Pelgrom sigma (3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8, over the square root of W L) split the 26.1 mV at tt into the mirror pair (18.1 mV), the boost-current copies (13.7 mV, most of it the small unit devices XMBC and XMBA of the beta multiplier), the sinks (11.1 mV), the shift current's copies (4.8 mV), the two PB copies that set the Y level and the X sink's drain level (3.9 mV) and the boost amplifier's offset (2.6 mV). The same shifts drawn at random reproduce 24 mismatch samples within 2 mV each, so the sum is linear. The parts that the plan left out were the two level references and the boost amplifier, which move the Y and X sinks' drains apart, and the mirror's gm/I of 18 per volt at slow_cold, higher than the plan assumed.

Fix. Four attempts, each run with the same breakdown at slow_cold.

.. list-table:: X offset attempts, schematic, slow_cold
   :header-rows: 1

   * - Attempt
     - Sigma from the breakdown (mV)
     - Cost
   * - Mirror at 280 um2, sinks at 540 um2, copies 1:1 with units the size of the copies
     - 23.0
     - none seen
   * - Y level and X sink drain level from one current, shift sinks at 90 um2
     - 22.2 (the two references drop out)
     - none seen
   * - Mirror sources degenerated by 470 Ohm
     - not kept
     - cascode at 42 mV at the two-photon peak, ratio 1.88
   * - Mirror and sinks at 80 uA with the boost copies carrying 115 uA, PMOS copies at L = 4 um
     - 17.7 (15.0 at tt)
     - none seen
   * - Mirror at 1.5 times the area
     - not kept
     - 0.6 MHz of bandwidth at slow_hot

The mirror pair is still the largest part (15.2 mV at slow_cold). A larger or more degenerated mirror costs the bandwidth or the cascode's headroom, which is set at slow_cold by the mirror's VSG. The row holds at tt and slow_cold on the extracted core (16.7 and 19.9 mV over its 30 samples). At the crossing ff_high_passives_cold, where the resistors are high and the devices fast, ``make crossings`` read 20.3 mV, and that case stands in ``signoff/pending``.

1.36 X capacitance estimate 20 to 29% high
------------------------------------------

Symptom. ``bandwidth_ratio --x-cap`` printed 404 to 446 fF on the extracted core against the model's fitted 335 to 358 fF.

Cause. It took the X pole from the bandwidth ratio as though only one other pole shaped the response, and used the low-frequency transimpedance as the X resistance. On a test deck with fixed poles and 300 fF at X the old estimate read 380 fF (+27%). From the Z responses alone only the time constant can be found, because raising the current gain and C_X by one factor while lowering R_X by it leaves every response unchanged.

Fix. The estimator fits the ratio of the two codes' responses, in which the common poles cancel, for the X time constant, and takes the X resistance from the X node (the bench saves it). It recovers 300.0 and 450.0 fF on two test decks, and read within 1 to 3% of the model's X capacitance on the extracted core as it was before the changes of notes 1.32 to 1.35. On the changed core the ratio of the 16 kOhm and 2 kOhm responses rises 5% between 1 and 10 MHz before it falls (8.02 to 8.43 at tt), which no single X pole gives, so the estimator refuses it (18% off its best fit) and the bandwidth_ratio row no longer asks for it. The X capacitance is now the model bench's fit of the X port at each code (``cx_code11_ff``).

1.37 Garbled raw files read as good
-----------------------------------

Symptom. A two_photon raw file with the first half of its binary body zeroed gave ``ratio = 4.91`` and exit 0.

Cause. spicelib decodes a body without checking its length against the header's counts, and the measurement refused only a decreasing axis.

Fix. The reader checks the header's point and variable counts against the body's length (binary) or its lines (ASCII), and the axis for a finite, strictly increasing run, before spicelib decodes. spicelib returns the absolute value of a time vector, so the time axis's sign and order are checked on the body's own first column. Every command has tests with a zeroed, a truncated and a short body.

1.38 Follower row that could not fail
-------------------------------------

Symptom. ``follower_stability`` read 0% at every corner, because the peak of Z was the last point of its window, and its bench drove the follower's schematic alone.

Cause. The window ended before Z had settled. Stepping Y instead would not help, because the input pole and the mirror pole filter the step, so a follower at 45 degrees would read only 2 to 4%.

Fix. ``follower_step`` now steps 5 uA into the X port of the whole front end at code 00 with a 1 ns edge through 10 MOhm, on the extracted core, and reads Z over 1.3 us with the final value from the last 10%. Z settles from below, so the row reads 0.001 to 0.34% (``signoff run``), and the bench prints the peak's time and the step size so that a monotonic settling is seen as such. In a copy with XCX removed from the schematic and the layout, the same bench read 11.3% at tt and 13.2% at fast_hot, with the peak 7.3 ns after the step (``signoff sim signoff/sahtia.toml follower_step --corner tt,fast_hot`` on the extracted copy), so the figure moves when the follower loses its margin. The row still holds without XCX, so no planted fault removes it.

1.39 Servo actuator out of range with ambient light
---------------------------------------------------

Symptom. With 20 uA drawn from Y at code 11 and tt, the first cut of the servo left X 140 mV high, its capacitor at 1.50 V and the actuator at 20.9 uA (``signoff sim signoff/sahtia.toml servo_dc --schematic``).

Cause. The PMOS mirror that sources the actuator current into Y was W 8 um at L 4 um, too weak for 29 uA, so its gate sat at 0.21 V and the degenerated NMOS ran in triode with the integrator pinned at its top.

Fix. The mirror is W 40 um at L 2 um. The capacitor now sits at 0.91 to 1.12 V with 20 uA drawn and the X change between 0 and 20 uA is 1.6 to 2.3 mV at the four corners.

1.40 Servo unity-gain frequency below its window
------------------------------------------------

Symptom. With 16 pF of integrating capacitance the servo loop crossed at 0.24 to 0.31 kHz, under the 0.35 kHz floor (``servo_loop``, schematic, codes 00 and 11).

Cause. The hand estimate took the degenerated actuator's transconductance as 1/13 kOhm at both currents, and the integrator's weak-inversion gm/I at its 27 C value.

Fix. The capacitor is 8 pF in two PMOS accumulation devices. The loop now crosses at 0.44 to 0.75 kHz with 88 to 93 degrees of margin at codes 00 and 11, with 0 and 20 uA drawn, at the four corners.

1.41 Drawn servo sense device and the X offset draw
---------------------------------------------------

Symptom. With the servo's sense device XMSX drawn in the core under the lower end of the X strap (DRC clean, LVS 50 devices and 27 ports, X wiring 0.5 fF higher), ``signoff run signoff/sahtia.toml`` failed x_offset at slow_cold with 20.79 mV against 20 mV, and read 17.43 mV at tt, against 19.9 and 16.7 mV on the core without it. SERVO was open, so the device was off.

Cause. The extracted core has one device more, so the fixed-seed mismatch run draws other samples for the same devices. The X offset at slow_cold had only 0.1 mV of margin (note 1.35), and a new draw moved it by 0.9 mV. No run separated the draw from any electrical effect of the off device.

Fix. None yet. The drawing is taken out again and the device stays in the servo's schematic on the core's X port, which ``signoff/pending`` lists. The X offset margin without the servo must grow before the core changes again. After note 1.45 gave the X offset margin, the device was drawn again beside the X strap's lower end under the gain bank, with the ports XF and NSX at the lower edge, and the row read 8.46 mV at slow_cold.

1.42 Servo offset growing with the ambient current
--------------------------------------------------

Symptom. With SERVO high the systematic X offset was 2.4 mV at tt with no ambient light and 4.4 mV with 20 uA drawn, and the datasheet's mode-change bench (``servo_modes``) showed a 12 mV step at X when the fast acquire ended, and a 23 mV step when the code returned from 00 to 11, each decaying over about 0.4 ms (``signoff sim signoff/sahtia.toml servo_modes --corner tt --schematic``).

Cause. The integrator's NMOS mirror load had an output conductance ten times the input pair's (1.6e-10 against 1.3e-11 S at tt), so the transconductor's gain was about 150 and its input moved by the change of VC over 150 as the actuator took more current. The servo holds the voltage at X, so that offset over 2 kOhm is a current that reads eight times larger at 16 kOhm after a code change. The acquire current stopped at once, and the load's gate charge, about 1.4 pF moving by about 120 mV, passed to the integrating capacitor.

Fix. Each load device sits under a device of 30 times its W/L on the same gate (a self cascode), and the acquire current fades out over about 0.1 ms through a PMOS whose gate is the timer ramp. The offset is 0.39 mV at tt with no ambient light and 0.59 mV with 20 uA, the acquire-end step 5 mV and the code-change step 8 mV (same bench, same corner). A different cascode, with a diode that lifts the load's gate, was tried in parallel and not kept, because the self cascode needs no bias.

1.43 Servo correction range short of 30 uA
------------------------------------------

Symptom. The DC sweep of ``servo_curves`` at 16 kOhm kept X within 5 mV of VREF only up to 25.5 uA at slow_cold and 26.5 uA at slow_hot, against the plan's 30 uA.

Cause. At slow_cold the actuator mirror's diode at W/L 20 needed 1.29 V of source-gate voltage at 33 uA, which left the actuator NMOS 0.09 V of drain-source voltage, in triode. With the mirror at W/L 80, slow_hot ran out instead, because VC then had to rise past 1.25 V, where the transconductor's output meets its tail at 1.29 V.

Fix. The mirror is W/L 80 at the same 80 um2, the actuator NMOS is twice as wide and its degeneration is 7.5 kOhm. The loop gain rose by that, so the integrating capacitor is 10 pF. The range then reaches 48 uA at slow_cold and 44 uA at slow_hot (schematic), and every servo row still holds at the four corners, with the crossover between 0.44 and 0.78 kHz.

1.44 Servo rectifies a photon train
-----------------------------------

Symptom. Under single photons every 100 ns at 16 kOhm, tt, on the schematic, the mean of X settled 59.1 mV, and X before each pulse 22.1 mV, from X under the same mean drawn as DC, against 5 mV (``make servo-train``, the servo run record).

Cause. In weak inversion the sense device XMSX carries no more than about its replica's 12.5 nA however far a pulse lifts X above XF, but a current that grows exponentially as X falls below XF. Its mean current is zero only with XF near the bottom of X's waveform, so the servo holds the lower part of the waveform and the mean of X rises. A servo that held the mean exactly would in turn leave the level between pulses 81 mV below that under DC, so the record gives both levels.

Fix. None yet. A linear sense resistor of 1 MOhm costs the X capacitance that finding 36 of the design review rules out, and one of 100 kOhm takes 14% of the signal current at 16 kOhm. The case stands in ``signoff/pending``.

1.45 X offset margin
--------------------

Symptom. The X offset row met 20 mV by 0.1 mV at slow_cold (19.88 mV over its 30 samples), and 300 extracted samples gave 17.77 mV, so whether the row passed depended on the draw (note 1.41).

Cause. The mirror pair gave 15.24 of 17.77 mV in a breakdown that shifts each device's gate by its own Pelgrom sigma at slow_cold. A change that raises the mirror's source-gate voltage takes headroom from the common-gate cascode, 129 mV at rest at slow_cold, and the supply rejection at slow_cold follows that headroom.

Fix. Three attempts, each judged by the same breakdown on the schematic, then the kept one on the extracted core.

.. list-table:: X offset attempts, slow_cold
   :header-rows: 1

   * - Attempt
     - Sigma from the breakdown (mV)
     - Cost
   * - Pair at W 280, L 1.5
     - 14.39
     - cascode at rest 129 to 92 mV, supply rejection at slow_cold 26% higher, so about 0.54 uA extracted against 0.5
   * - Pair at W 420, L 1.5
     - 13.73
     - bandwidth at fast_hot, code 00, 4.6% lower, recovery at slow_hot 20% longer
   * - Pair at W 420, L 1, about 180 Ohm of res_high_po in each source (kept)
     - 13.06
     - bandwidth 1.6% lower, recovery 11% longer, supply rejection 2% higher

The wider pair's lower source-gate voltage pays for the resistors' drop. Over 300 extracted samples the sigma at slow_cold is 13.40 mV with the sense device drawn, against 17.77 mV before (``signoff sim signoff/sahtia.toml transimpedance --corner slow_cold --samples 300 --at gain=3``). The row's own 30 samples read 8.46 mV at slow_cold and 7.69 mV at tt, a low draw of the same run. The worst bandwidth is 11.42 MHz (fast_hot, code 00), recovery 81.6 ns at slow_hot and the two-photon cascode drain-source voltage at slow_cold 109 mV, from ``signoff run signoff/sahtia.toml --only spec`` on the extracted core. The sense device XMSX was then drawn again (note 1.41), beside the X strap's lower end under the gain bank.
