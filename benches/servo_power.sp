* servo_power.sp    supply power added by the servo
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {vdd}
Vg0   g0s  0    {vdd}
Vsv   svs  0    {vdd}
I1    f1   0    dc 0
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s svs f1 f2 harness_servo cdet={cdet}

.control
set num_threads=1
save vdd#branch vdd
tran 1n 2u
let p = -v(vdd)*vdd#branch
meas tran pon avg p from=1u to=2u
let onmw = pon*1000
set onmwv = "$&onmw"
alter Vsv dc = 0
tran 1n 2u
let p = -v(vdd)*vdd#branch
meas tran poff avg p from=1u to=2u
let added = $onmwv - poff*1000
echo "added_mw = $&added"
echo "on_mw = $onmwv"
.endc
.end
