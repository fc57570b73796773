* ASCII copies of two binary raw files
* =============================================================================
* ascii_copies.sp    rc_pulse and one_pole_ac rewritten as ASCII
* =============================================================================

* The deck has no circuit, so it quits before batch mode asks for an analysis.
.control
set num_threads=1
set filetype=ascii
load rc_pulse.raw
write rc_pulse_ascii.raw v(z) v(zn)
load one_pole_ac.raw
write one_pole_ac_ascii.raw v(z)
quit 0
.endc
.end
