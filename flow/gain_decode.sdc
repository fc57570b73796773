# =============================================================================
# gain_decode.sdc    virtual link clock around the gain decode
# =============================================================================

current_design gain_decode

# -----------------------------------------------------------------------------
# Virtual clock
# -----------------------------------------------------------------------------
# The pins come from registers in the link's logic and the decode has no
# clock of its own. A photon pulse keeps 50 ns from a pin edge, so that is
# the period. The link's register and wiring take 20 ns of it on the way in,
# and the switch driver's edges and the tap settling get 25 ns on the way
# out. The minimum delays are zero because a pin may move right after the
# link's edge.

set period         50.0
set input_latest   20.0
set output_latest  25.0

create_clock -name link_clock -period $period

set_input_delay  -clock link_clock -max $input_latest  [all_inputs]
set_input_delay  -clock link_clock -min 0.0            [all_inputs]
set_output_delay -clock link_clock -max $output_latest [all_outputs]
set_output_delay -clock link_clock -min 0.0            [all_outputs]

# -----------------------------------------------------------------------------
# Pins and derate
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_timing_derate -late  1.05
set_timing_derate -early 0.95
