* one-pole RC at 25 MHz, AC sweep
* =============================================================================
* one_pole_fast_ac.sp    one-pole RC at 25 MHz, AC sweep
* =============================================================================

.param fpole=25e6
.param rpole=1k

V1 a 0 DC 0 AC 1
R1 a z {rpole}
C1 z 0 {1/(2*3.14159265358979*rpole*fpole)}

.control
set num_threads=1
ac dec 20 1k 1g
write one_pole_fast_ac.raw v(z)
.endc
.end
