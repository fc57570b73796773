* servo_startup.sp    supply ramp with SERVO high, then one photon
.include benches/harness.inc
.param gain=3 amb=20u cdet=320p

* SERVO, the gain pins, the reference current and the ambient light ramp
* with the supply, so the run starts from a dead circuit.
Vdd   vdd  0    PWL(0 0 1u 0 11u {vdd})
Iref  vdd  iref PWL(0 0 1u 0 11u 20u)
Rir   vdd  iref 10meg
Vg1   g1s  0    PWL(0 0 1u 0 11u {gain >= 2 ? vdd : 0})
Vg0   g0s  0    PWL(0 0 1u 0 11u {(gain == 1 || gain == 3) ? vdd : 0})
Vsv   svs  0    PWL(0 0 1u 0 11u {vdd})
Vcode code 0    {gain}
Rcode code 0    1meg
Iamb  y    0    PWL(0 0 1u 0 11u {amb})

* One photon once X has settled
I1    f1   0    PULSE(0 16u 2.05m 1n 1n 30n 1)
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s svs f1 f2 harness_servo cdet={cdet}

.control
set num_threads=1
save z xh.xdut.x xh.vref code
* Largest step 100 ns; the pulse's edges are breakpoints
tran 100n 2.0505m 0 100n
write servo_startup.raw v(xh.xdut.x) v(xh.vref) v(z)

* First photon
let rnom = 2000*2^v(code)
meas tran zbase avg v(z) from=2.045m to=2.0499m
meas tran zpeak max v(z) from=2.05m to=2.0502m
let pr = (zpeak - zbase)/(rnom[0]*16u)
echo "peak_ratio = $&pr"
rusage time
.endc
.end
