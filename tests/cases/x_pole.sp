* RC node X behind three fixed poles, at 2 and 16 kOhm
* =============================================================================
* x_pole.sp    known X capacitance of 300 fF for the X pole estimate
* =============================================================================

.param rin=20 finput=25meg fquench=36meg fmirror=250meg
.param cx=300f follower=0.955 rout=100
.include x_pole.inc

.control
set num_threads=1
ac dec 40 10k 1g
write x_pole_2k.raw v(z) v(x)
alter rx 16k
ac dec 40 10k 1g
write x_pole_16k.raw v(z) v(x)
.endc
.end
