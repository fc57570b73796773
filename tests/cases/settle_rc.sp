* settling stand-in with known answers
* =============================================================================
* settle_rc.sp    100 us decays toward a 0.5 V reference
* =============================================================================

* From 100 us, X falls from 100 mV above VREF through 100 us, so it is
* within 5 mV after ln(20) x 100 us = 299.57 us. XLOW rises from 100 mV
* below. XOVER is X with a 20 mV bump from 500 to 540 us, which leaves the
* band once more. XNEVER ends 20 mV above VREF, and XLEAVE steps 20 mV out
* of the band at 560 us and stays there.
Vref  vref   0  0.5
Vhi   shi    0  PWL(0 0.6 100u 0.6 100.001u 0.5)
Rhi   shi    x  100k
Chi   x      0  1n
Vlo   slo    0  PWL(0 0.4 100u 0.4 100.001u 0.5)
Rlo   slo    xlow 100k
Clo   xlow   0  1n
Vnv   snv    0  PWL(0 0.6 100u 0.6 100.001u 0.52)
Rnv   snv    xnever 100k
Cnv   xnever 0  1n
Vb    bump   0  PWL(0 0 500u 0 510u 20m 520u 20m 540u 0)
Eov   xover  0  VALUE={v(x) + v(bump)}
Vlv   leave  0  PWL(0 0 560u 0 560.001u 20m)
Elv   xleave 0  VALUE={v(x) + v(leave)}

.control
set num_threads=1
tran 2u 700u 0 2u
write settle_rc.raw v(x) v(vref) v(xlow) v(xover) v(xnever) v(xleave)
.endc
.end
