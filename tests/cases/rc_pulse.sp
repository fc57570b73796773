* RC pulse responses, single and double
* =============================================================================
* rc_pulse.sp    photon pulses into a 20 ns RC
* =============================================================================

* Z sees one cell at 100 ns and two at 400 ns, ZN the same current drawn out
.param rload=2k
.param cload=10p

* -----------------------------------------------------------------------------
* Photon cells
* -----------------------------------------------------------------------------
Icell1 0 z PWL(0 0 100n 0 101n 16u 131n 16u 132n 0 400n 0 401n 16u 431n 16u 432n 0)
Icell2 0 z PWL(0 0 400n 0 401n 16u 431n 16u 432n 0)
Ifall1 zn 0 PWL(0 0 100n 0 101n 16u 131n 16u 132n 0 400n 0 401n 16u 431n 16u 432n 0)
Ifall2 zn 0 PWL(0 0 400n 0 401n 16u 431n 16u 432n 0)

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
Rz  z  0 {rload}
Cz  z  0 {cload}
Rzn zn 0 {rload}
Czn zn 0 {cload}

.control
set num_threads=1
tran 0.5n 700n 0 0.5n
write rc_pulse.raw v(z) v(zn)
.endc
.end
