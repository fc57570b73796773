* bandwidth_ratio.sp    bandwidth at 16 kOhm over bandwidth at 2 kOhm
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    0
Vg0   g0s  0    0
I1    f1   0    dc 0 ac 1
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

.control
set num_threads=1
save z vdd
ac dec 40 10k 1g
write bw_2k.raw v(z)
op
let supply = v(vdd)
alter vg1 dc = $&supply
alter vg0 dc = $&supply
ac dec 40 10k 1g
write bw_16k.raw v(z)
.endc
.end
