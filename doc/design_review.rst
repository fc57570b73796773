.. ============================================================================
.. design_review.rst    review findings of the front end and their cover
.. ============================================================================

=======================
sahtia design review
=======================

1. Findings
===========

The architecture was reviewed before design by reviewers who had only the specification and the plan. Each finding below gives the failing case, its severity, the fix and the row or run that covers it. Met means that the row holds at tt, slow_cold and fast_hot in the schematic run of ``signoff run signoff/sahtia.toml``. A row that is not met stands in ``signoff/pending`` with its best figure, and not built means that the part does not exist yet.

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
     - transimpedance (``x_rest_mv``, 499.8 mV at code 11, tt), two_photon, chain_train. Met.
   * - 3
     - An unfiltered 0.30 V boost reference adds 1.3 to 1.8 uA rms of input noise.
     - serious
     - The reference is filtered on chip by 100 kOhm of res_high_po and 10 pF of MIM capacitance.
     - noise. Met, 0.62 uA at worst.
   * - 4
     - A common-gate device at L = 0.5 um leaves the input pole too low for 10 MHz at 16 kOhm.
     - serious
     - Common gate at L = 0.15 um. The quench pole is in the bandwidth budget.
     - bandwidth, y_impedance, bandwidth_1280p. Met, 11.95 MHz at worst, Y at 32 Ohm at fast_hot.
   * - 5
     - A boost output pole near 100 MHz leaves 43 to 46 degrees at 60 pF, slow_cold.
     - serious
     - 300 uA tail, short load devices and a common-gate gate under 50 fF.
     - boost_loop_stability at 60, 320 and 1280 pF. Met, 50 degrees at worst.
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
     - two_photon (``cg_vds_min_mv``, 216 mV at slow_cold against a 75 mV saturation voltage). Met.
   * - 9
     - A gain change while pulses arrive puts a 40 to 70 mV switch spike on X.
     - moderate
     - Half-size dummy switches on the complement, with decoder edges timed to the dummies. Pulses keep 50 ns from a pin edge, and the glitch is printed.
     - chain_train (``glitch_mv_*``, 1.2 mV at worst at tt). Met.
   * - 10
     - Floating gain pins leave the decoder at mid-rail with an undefined gain.
     - moderate
     - Weak pull-downs select code 00.
     - chain (met); logic bench not built.
   * - 11
     - A short shift source costs 2 to 9% of alpha and loads X.
     - moderate
     - Shift source with L of 4 um, residual in the alpha times beta budget.
     - transimpedance at each corner and code. Met, -13.1% at worst.
   * - 12
     - The input-pole floor for 10 MHz at 16 kOhm was computed too low.
     - moderate
     - Budget corrected to 1.2 times the X pole.
     - bandwidth, bandwidth_ratio. Met, ratio 0.737 at worst.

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
     - Not built. The drawn core and its configuration stand in ``signoff/pending``.
   * - S2
     - The start-up row alone passes a circuit that never starts, because Z stays constant when the shift-current generator stays off.
     - serious
     - The startup bench measures settling against the running operating point of the same corner, and fires one photon after the ramp. Two rows of the project's own configuration judge the final level and the pulse.
     - startup, startup_level, startup_pulse. Met, and a measurement test runs a stand-in that never starts, which must read 300 mV off its level.
