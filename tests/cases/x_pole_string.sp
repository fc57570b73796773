* RC node X behind three fixed poles, its capacitance changing with the resistor
* =============================================================================
* x_pole_string.sp    300 fF at 16 kOhm, 200 fF at 2 kOhm
* =============================================================================

* A gain string is seen differently from each tap, so the capacitance at X
* differs between the codes.
.param rin=20 finput=25meg fquench=36meg fmirror=250meg
.param cx=200f follower=0.955 rout=100
.include x_pole.inc

.control
set num_threads=1
ac dec 40 10k 1g
write x_pole_string_2k.raw v(z) v(x)
alter rx 16k
alter cx 300f
ac dec 40 10k 1g
write x_pole_string_16k.raw v(z) v(x)
.endc
.end
