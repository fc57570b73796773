* Pulse train on a settling level
* =============================================================================
* train_rc.sp    pulse train against DC, with a known settling
* =============================================================================

* X is 16 kOhm times the current above REF, plus a level that settles by
* 54 mV with 30 us. The same mean flows as DC for the first microsecond.
.param start=1u period=100n tau=30u

* -----------------------------------------------------------------------------
* Currents
* -----------------------------------------------------------------------------
Vref  ref  0    0.5
Idc   0    x1   PWL(0 4.96u 1u 4.96u 1.001u 0)
Icell 0    x1   PULSE(0 16u 1u 1n 1n 30n 100n)
R1    x1   ref  16k

* -----------------------------------------------------------------------------
* Settling level and control node
* -----------------------------------------------------------------------------
Vlev  x    x1   EXP(0 54m 1u 30u 1 30u)
Vc    vc   0    EXP(0.8 0.77 1u 30u 1 30u)

.control
set num_threads=1
save x ref vc @idc[current] @icell[current]
tran 1n 120u 0 1n
write train_rc.raw
.endc
.end
