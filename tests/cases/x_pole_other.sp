* RC node X behind three other poles, at 2 and 16 kOhm
* =============================================================================
* x_pole_other.sp    known X capacitance of 450 fF, other pole positions
* =============================================================================

.param rin=30 finput=40meg fquench=20meg fmirror=120meg
.param cx=450f follower=0.955 rout=50
.include x_pole.inc

.control
set num_threads=1
ac dec 40 10k 1g
write x_pole_other_2k.raw v(z) v(x)
alter rx 16k
ac dec 40 10k 1g
write x_pole_other_16k.raw v(z) v(x)
.endc
.end
