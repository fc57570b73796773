* chain schedule through the toy front end
* =============================================================================
* chain.sp    chain stimulus through a behavioural front end
* =============================================================================

.param vdd=1.8
.include chain_stimulus.spice
.include toy_front_end.spice

Xfront f1 f2 g1src g0src z toy_front_end

.control
set num_threads=1
tran 1n 4.6u 0 1n
write chain.raw v(z)
.endc
.end
