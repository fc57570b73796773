* servo_train.sp    X baseline under a 10 MHz photon train, servo on
.include benches/harness.inc
.param gain=3 cdet=320p
.param period=100n start=1u
* One cell each period, 16 uA over 30 ns and two 1 ns edges
.param imean={16u*31n/period}

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {gain >= 2 ? vdd : 0}
Vg0   g0s  0    {(gain == 1 || gain == 3) ? vdd : 0}
Vsv   svs  0    {vdd}

* The train's mean as a DC current until the train starts, so the
* operating point is the DC reference and only rectification settles.
Iamb  y    0    PWL(0 {imean} {start} {imean} {start+1n} 0)
I1    f1   0    PULSE(0 16u {start} 1n 1n 30n {period})
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s svs f1 f2 harness_servo cdet={cdet}

* 15,000 periods, about five of the loop's 280 us time constants, at a 5 ns
* largest step: about 30 minutes of one core on the schematic. The post
* line's --start and --period repeat start and period.
.control
set num_threads=1
save xh.xdut.x xh.xdut.xf xh.xdut.xservo.vc xh.vref z @iamb[current] @r.xh.xenv.xc1.rq[i]
tran 1n 1.5m 0 5n
write servo_train.raw
rusage time
.endc
.end
