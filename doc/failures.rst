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
