* servo_ambient.sp    photon pulses on 20 uA of ambient light, servo on
.include benches/harness.inc
.param gain=3 servo=1 cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {gain >= 2 ? vdd : 0}
Vg0   g0s  0    {(gain == 1 || gain == 3) ? vdd : 0}
Vsv   svs  0    {servo*vdd}
Vcode code 0    {gain}
Rcode code 0    1meg
Iamb  y    0    dc 20u
I1    f1   0    PULSE(0 16u 200n 1n 1n 30n 1)
I2    f2   0    PULSE(0 16u 700n 1n 1n 30n 1)
I1b   f1   0    PULSE(0 16u 700n 1n 1n 30n 1)
Xh    vdd  iref y z g1s g0s svs f1 f2 harness_servo cdet={cdet}

.control
set num_threads=1
save z xh.xdut.x xh.vref code
tran 0.2n 1.2u
write servo_ambient.raw v(z)
let rnom = 2000*2^v(code)
meas tran zbase avg v(z) from=170n to=195n
meas tran zpeak max v(z) from=200n to=400n
meas tran xrest avg v(xh.xdut.x) from=170n to=195n
meas tran vref avg v(xh.vref) from=170n to=195n
let pr = (zpeak - zbase)/(rnom[0]*16u)
let xo = (xrest - vref)*1000
echo "peak_ratio = $&pr"
echo "x_level_mv = $&xo"
.endc
.end
