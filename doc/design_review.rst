.. ============================================================================
.. design_review.rst    review findings of the front end and their cover
.. ============================================================================

=======================
sahtia design review
=======================

1. Findings
===========

The architecture was reviewed before design by reviewers who had only the specification and the plan. Each finding below gives the failing case, its severity, the fix and the row or run that covers it. Met means that the row holds at tt, slow_cold, slow_hot and fast_hot in ``signoff run signoff/sahtia.toml`` on the extracted core, with the bias tree and the switch driver as schematics and the gain logic as its routed netlist of kit cells. A row that is not met stands in ``signoff/pending`` with its best figure, and not built means that the part does not exist yet.

The first table holds the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - 1
     - Photon current into Y with an NMOS common gate and PMOS mirror drives X below 0 V at two photons, 16 kOhm.
     - serious
     - Cathode readout. The detector draws current out of Y, so X and Z rise.
     - two_photon, chain. Met.
   * - 2
     - Level-shift current flowing into X lifts the X rest level to 0.82 V at 16 kOhm.
     - serious
     - The shift current is taken out again at X by a cascoded sink copied from the same branch. The X rest level is printed at each code.
     - transimpedance (``x_rest_mv``, 494 mV at code 11, tt), two_photon, chain_train. Met.
   * - 3
     - An unfiltered 0.30 V boost reference adds 1.3 to 1.8 uA rms of input noise.
     - serious
     - The reference is filtered on chip by 100 kOhm of res_high_po and 10 pF of MIM capacitance.
     - noise. Met, 0.885 uA at worst (fast_hot).
   * - 4
     - A common-gate device at L = 0.5 um leaves the input pole too low for 10 MHz at 16 kOhm.
     - serious
     - Common gate at L = 0.15 um. The quench pole is in the bandwidth budget.
     - bandwidth, y_impedance, bandwidth_1280p. Met, 11.28 MHz at worst (slow_hot), Y at 28.8 Ohm at slow_hot.
   * - 5
     - A boost output pole near 100 MHz leaves 43 to 46 degrees at 60 pF, slow_cold.
     - serious
     - A 420 uA tail and short load devices. The gate under 50 fF was out of reach (finding 25).
     - boost_loop_stability at 60, 320 and 1280 pF. Met, 54.7 degrees at worst (tt, 60 pF).
   * - 6
     - Small pairs give 36 to 40 mV sigma of X offset, and the two-photon swing overruns the shift node.
     - serious
     - Pairs sized for 0.5% matching (PMOS 140 um2, NMOS 135 um2), shift of 0.4 V, headroom redone for 0.56 V of swing.
     - two_photon_mismatch, two_photon at slow_cold. Met.
   * - 7
     - The FVF follower leaves saturation at the two-photon peak at fast_hot, and a slow in-loop shift leaves 21 to 33 degrees.
     - serious
     - An in-loop shift of 0.25 V or more, 250 uA in the FVF. The kit's devices give a loop gain near 100, not 4, so the in-loop shift (0.5 V) and the X-to-XS shift are bypassed by 0.2 pF each.
     - follower_stability, two_photon at fast_hot, recovery. Met, 0% overshoot.
   * - 8
     - The mirror input falls below what the common gate needs at two photons, slow_cold.
     - moderate
     - The plan's VSG of 1.12 V is out of reach with pfet_01v8 (threshold near 1.0 V), so the mirror is W/L = 285 for 1.16 V at slow_cold. The common-gate drain-source voltage is printed.
     - two_photon (``cg_vds_min_mv``, 275 mV at slow_cold). Met.
   * - 9
     - A gain change while pulses arrive puts a 40 to 70 mV switch spike on X.
     - moderate
     - Half-size dummy switches on the complement, with decoder edges timed to the dummies. Pulses keep 50 ns from a pin edge, and the glitch is printed.
     - chain_train with the routed decode (``glitch_mv_*``, ``step_mv_*``, ``excess_mv_*``). Met, 0.89 mV at tt against 1.2 mV in the first cut, and 2.82 mV at worst (fast_hot), most of it the settled step of Z that X's residual DC current makes through the added string (failure 1.26).
   * - 10
     - Floating gain pins leave the decoder at mid-rail with an undefined gain.
     - moderate
     - Weak pull-downs select code 00. They are transistors in the switch driver, beside the timed edges.
     - chain, logic_bench and logic_reset (the reset test drives the pins x, z and half-driven before they are known). Met.
   * - 11
     - A short shift source costs 2 to 9% of alpha and loads X.
     - moderate
     - Shift source with L of 4 um, residual in the alpha times beta budget.
     - transimpedance at each corner and code. Met, +15.7% and -15.1% at worst.
   * - 12
     - The input-pole floor for 10 MHz at 16 kOhm was computed too low.
     - moderate
     - Budget corrected to 1.2 times the X pole.
     - bandwidth, bandwidth_ratio. Met, ratio 0.772 at worst (slow_cold).

The second table holds the cases of the second review, which were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - S1
     - No configuration gates DRC and LVS of the drawn core, so a drawn well-spacing error in vcii_core would pass every row of kind models.
     - serious
     - A configuration of kind analog for vcii_core that carries every circuit row at every corner. Kind models keeps the Verilog-A model and the blocks that stay schematic.
     - ``signoff/vcii_core.toml`` (kind analog) gates DRC, LVS and ``core_bandwidth`` on the drawn core, and every row of ``signoff/sahtia.toml`` runs on its extracted netlist. Met.
   * - S2
     - The start-up row alone passes a circuit that never starts, because Z stays constant when the shift-current generator stays off.
     - serious
     - The startup bench measures settling against the running operating point of the same corner, and fires one photon after the ramp. Two rows of the project's own configuration judge the final level and the pulse.
     - startup, startup_level, startup_pulse. Met, and a measurement test runs a stand-in that never starts, which must read 300 mV off its level.

The third table holds the findings of the review of the first cut before layout (13 to 20) and of the review of the changed plan against its budgets (21 to 25). Figures in the last column come from ``signoff run`` on the extracted core unless the cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - 13
     - At ss, 1.71 V, 85 C with high resistors the first cut gave 8.0 MHz at code 11 and 48 Ohm at Y.
     - serious
     - slow_hot is a fourth CI corner. The boost pair at L = 0.7 um keeps its output device saturated hot, and a boost current from a beta multiplier raises the common-gate gm (failures 1.11, 1.13).
     - bandwidth, bandwidth_ratio, y_resistance at slow_hot, crossings. Met, 11.28 MHz and 28.8 Ohm at slow_hot. The 12 MHz aim is missed (failure 1.19).
   * - 14
     - The bandwidth ratio falls to 0.680 at slow_cold with 60 fF more at X.
     - serious
     - Narrower follower (150 um), X one metal2 strap across the mirror, sinks, string and follower, the core drawn as one cell. A schematic run with 60 fF more at X and 20 fF more at the common-gate gate gave 0.791 at slow_cold (0.849 without), and the extracted core gives 0.772.
     - bandwidth_ratio on the extracted core, ``x_cap_ff`` printed. Met.
   * - 15
     - The boost loop falls from 50.2 to 46.4 degrees at 60 pF, slow_cold, with 18 fF more at the common-gate gate.
     - serious
     - The common-gate device sits straight under the boost output, joined by a 1 um metal2 piece. The tail carries 420 uA. The schematic run with the added capacitance gave 56.3 degrees at tt and 60.5 degrees at slow_cold at 60 pF.
     - boost_loop_stability on the extracted core. Met, 54.7 degrees at tt and 58.8 degrees at slow_cold, 60 pF. A planted layout fault that loads the boost output with the pair's dummies is caught there.
   * - 16
     - res_high_po at w = 1 um and MIM capacitors over 30 um a side cannot be drawn by the kit's generators.
     - serious
     - Every resistor is 0.35, 1.41 or 2.85 um wide, the shift resistor and the shift-current resistor are 5 kOhm units of w = 1.41 um, l = 20.5 um, and large MIM capacitors are tiled at 30 um.
     - DRC and LVS of vcii_core. Met.
   * - 17
     - The X sink cascode keeps 0.16 V at high resistors and 85 C against a 0.15 to 0.18 V saturation voltage.
     - moderate
     - The cascode reference drops 0.25 V in place of 0.30 V, which also moves Y and the boost reference to 0.25 V.
     - transimpedance prints ``x_cascode_vds_mv``, 211 mV at slow_hot, code 11, against 112 mV of saturation voltage. Met.
   * - 18
     - 10 mV at 10 MHz on VDD appears as 0.66 to 0.77 uA at the input.
     - moderate
     - The supply_rejection bench reports Z over VDD and the equivalent input current at every corner. No filtered supply was added.
     - supply_rejection, reported in the README. The extracted core gives 1.02 uA at tt and 1.44 uA at fast_hot, more than the first cut.
   * - 19
     - The Y and X sinks sat in two blocks and could not form one common-centroid array.
     - moderate
     - Both sinks and the X sink cascode are one cell, sink_pair, drawn as one ABBA array with dummies beside the mirror.
     - two_photon_mismatch, transimpedance_sigma on the extracted core, ``make mismatch``. Met.
   * - 20
     - Each switch drive is NAND(select, delayed select), logically one inverter, so a synthesised decode drops the delay and the spike at X returns toward 26 mV.
     - moderate
     - The decode is synthesised from ``rtl/gain_decode.sv`` and routed by the stock flow, and its netlist of kit cells drives a transistor switch driver that keeps the timed edges and the pin pull-downs. The switch delay is L = 0.25 um, from a sweep of the spike at each corner.
     - chain_train with the routed netlist, at four corners. Met, the spike beyond the rest-level step is 0.56 mV at tt and 1.51 mV at worst (slow_hot). flow_violations, flow_setup_slack and flow_hold_slack met (0 violations, 3.73 ns and 0.28 ns).
   * - 21
     - Every bias scales from IREF, so Y hot over Y cold stays near 2.8, and 25 Ohm hot would leave 35 degrees cold.
     - serious
     - The boost output device was found in triode at 85 C. The longer pair fixes it, and a beta multiplier with its own start-up adds common-gate current that rises with temperature. Y is 18.7 Ohm at tt, 20.2 Ohm at slow_cold and 28.8 Ohm at slow_hot.
     - y_resistance and boost_loop_stability at four corners, startup_boost_bias. Met. A planted fault that moves the start-up device reads -644 mV.
   * - 22
     - A lower Y raises the 2 kOhm bandwidth and leaves the ratio near 0.66.
     - serious
     - Follower M1 at 150 um in place of 300 um. The tap switches keep their size.
     - bandwidth_ratio, ``x_cap_ff`` printed (406 to 450 fF estimated from the X pole). Met, 0.772 at slow_cold.
   * - 23
     - More common-gate current through the mirror costs headroom and doubles the X offset.
     - serious
     - The boost current is taken from Y and given back at the mirror input by its own PMOS copy, so the mirror and the X sink keep 120 uA.
     - two_photon (``cg_vds_min_mv``, 275 mV at slow_cold), ``make mismatch``. Met. The X offset sigma is 34 to 37 mV against a 15 mV budget (failure 1.20).
   * - 24
     - At slow_hot the transimpedance window is +17% nominal plus 3 sigma of mismatch.
     - serious
     - The first segment is two 2.85 um pieces, and the string is trimmed 1.9% below nominal at tt to centre the window.
     - ``make mismatch``, every one of 30 samples at slow_hot within 20% (17.6% at worst). Met.
   * - 25
     - The common-gate gate holds about 85 fF in its devices, above the 50 fF budget.
     - moderate
     - The output pole is raised by current (420 uA tail) and the gate wire is a 1 um jog.
     - boost_loop_stability on the extracted core. Met, 54.7 degrees at worst.
