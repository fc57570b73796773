* servo_modes.sp    servo off and on, and a code change, under ambient light
.include benches/harness.inc
.param amb=20u cdet=320p

* SERVO falls at 100 us and rises at 400 us. The code steps from 11 to 00
* at 1.2 ms and back at 1.6 ms.
Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    dc {vdd} PWL(0 {vdd} 1.2m {vdd} 1.20001m 0 1.6m 0 1.60001m {vdd})
Vg0   g0s  0    dc {vdd} PWL(0 {vdd} 1.2m {vdd} 1.20001m 0 1.6m 0 1.60001m {vdd})
Vsv   svs  0    dc {vdd} PWL(0 {vdd} 100u {vdd} 100.01u 0 400u 0 400.01u {vdd})
Iamb  y    0    dc {amb}
I1    f1   0    dc 0
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s svs f1 f2 harness_servo cdet={cdet}

.control
set num_threads=1
save xh.xdut.x xh.vref z svs g1s
tran 100n 2m 0 100n
let dx = (v(xh.xdut.x) - v(xh.vref))*1000
let adx = abs(dx)
write servo_modes.raw dx v(z) v(svs) v(g1s)

* Hold and reacquire
meas tran x_on_mv avg dx from=60u to=100u
meas tran x_hold_mv avg dx from=350u to=400u
meas tran x_back_at when adx=5 cross=LAST from=400u to=1.2m
let reacq = (x_back_at - 400u)*1e6
echo "reacquire_us = $&reacq"

* Code changes
meas tran down_peak_mv max adx from=1.2m to=1.6m
meas tran up_peak_mv max adx from=1.6m to=2m
meas tran x_end_mv avg dx from=1.9m to=2m
.endc
.end
