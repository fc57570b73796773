* =============================================================================
* toy_front_end.spice    behavioural gain-switched front end for tests
* =============================================================================

* Z = 2 kOhm x 2^code x (cell currents), through a 10 ns pole. The gain pins
* couple into Z through small capacitors to give a glitch at each code change.
.subckt toy_front_end f1 f2 g1src g0src z
Rs1 f1 0 1k
Rs2 f2 0 1k
Bgain zx 0 V = -(v(f1) + v(f2)) * 2 * (1 + v(g0src)/{vdd}) * (1 + 3*v(g1src)/{vdd})
Rz  zx    z 1k
Cz  z     0 10p
Cg0 g0src z 50f
Cg1 g1src z 150f
.ends
