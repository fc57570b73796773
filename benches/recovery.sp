* recovery.sp    return of Z after one photon, 16 kOhm
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {vdd}
Vg0   g0s  0    {vdd}
I1    f1   0    PULSE(0 16u 300n 1n 1n 30n 1)
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

.control
set num_threads=1
save z
tran 0.2n 800n
write recovery.raw v(z)
.endc
.end
