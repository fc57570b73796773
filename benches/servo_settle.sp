* servo_settle.sp    X settling after SERVO rises, ambient changed while off
.include benches/harness.inc
.param gain=3 amb=20u cdet=320p

* The run starts at the other of the two ambient levels, 0 and 20 uA, so
* the held capacitor carries the wrong correction when SERVO rises.
.param ambfrom={20u - amb}

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {gain >= 2 ? vdd : 0}
Vg0   g0s  0    {(gain == 1 || gain == 3) ? vdd : 0}

* SERVO high, low from 20 us, high again from 100 us
Vsv   svs  0    PWL(0 {vdd} 20u {vdd} 20.01u 0 100u 0 100.01u {vdd})

* Ambient step while SERVO is low
Iamb  y    0    PWL(0 {ambfrom} 40u {ambfrom} 41u {amb})
I1    f1   0    dc 0
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s svs f1 f2 harness_servo cdet={cdet}

.control
set num_threads=1
save xh.xdut.x xh.vref
* Largest step 100 ns, so 2.2 ms stays near 22,000 points
tran 100n 2.2m 0 100n
write servo_settle.raw v(xh.xdut.x) v(xh.vref)

* X before the run, and when SERVO rises
meas tran xrun avg v(xh.xdut.x) from=10u to=19u
meas tran xheld avg v(xh.xdut.x) from=95u to=99u
meas tran vref avg v(xh.vref) from=10u to=19u
let xrunmv = (xrun - vref)*1000
let xheldmv = (xheld - vref)*1000
echo "x_run_mv = $&xrunmv"
echo "x_held_mv = $&xheldmv"
rusage time
.endc
.end
