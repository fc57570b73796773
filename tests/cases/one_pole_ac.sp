* one-pole RC, AC sweep
* =============================================================================
* one_pole_ac.sp    one-pole RC at 12.5 MHz, AC sweep
* =============================================================================

.param fpole=12.5e6
.param rpole=1k

V1 a 0 DC 0 AC 1
R1 a z {rpole}
C1 z 0 {1/(2*3.14159265358979*rpole*fpole)}

.control
set num_threads=1
ac dec 20 1k 1g
write one_pole_ac.raw v(z)
.endc
.end
