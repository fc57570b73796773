* supply-ramp stand-in with a known settling time
* =============================================================================
* startup_rc.sp    ramp through a 1 us RC, then one 256 mV pulse
* =============================================================================

* Z follows a 0.3 V ramp that ends at 11 us through 1 us and so lags it by
* 30 mV, back within 5 mV after ln(6) us. ZDEAD stays at 0 V, as a bias that
* never starts would leave it, while its operating point says 0.3 V.
Vs    s     0  DC 0.3 PWL(0 0 1u 0 11u 0.3)
R1    s     a  100k
C1    a     0  10p
Vp    b     0  DC 0 PWL(0 0 28u 0 28.001u 0.256 28.031u 0.256 28.032u 0)
Ez    z     0  VALUE={v(a) + v(b)}
Vdead dead  0  DC 0.3 PWL(0 0 30u 0)
Ed    zdead 0  VALUE={v(dead) + v(b)}

.control
set num_threads=1
op
write startup_rc_op.raw v(z) v(zdead)
tran 5n 28.5u 0 5n
write startup_rc.raw v(z) v(zdead)
.endc
.end
