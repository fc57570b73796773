* power.sp    idle supply power of the whole circuit
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    0
Vg0   g0s  0    0
I1    f1   0    dc 0
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

.control
set num_threads=1
save vdd#branch vdd
tran 1n 2u
let p = -v(vdd)*vdd#branch
meas tran pavg avg p from=1u to=2u
let mw = pavg*1000
echo "mw = $&mw"
.endc
.end
