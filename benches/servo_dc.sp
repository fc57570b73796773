* servo_dc.sp    X level with the servo, without and with ambient light
.include benches/harness.inc
.param gain=3 amb=20u cdet=320p

* Ambient light spreads over every cell, so its quench resistance is
* negligible and it is a DC current beside the detector capacitance.
Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {gain >= 2 ? vdd : 0}
Vg0   g0s  0    {(gain == 1 || gain == 3) ? vdd : 0}
Vsv   svs  0    {vdd}
Vcode code 0    {gain}
Rcode code 0    1meg
Iamb  y    0    dc 0
Vamb  ambp 0    {amb}
Ramb  ambp 0    1meg
I1    f1   0    dc 0 ac 1
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s svs f1 f2 harness_servo cdet={cdet}

.control
set num_threads=1
op
let ambset = v(ambp)
set ambv = "$&ambset"
let x0 = v(xh.xdut.x)
let xoff = (v(xh.xdut.x) - v(xh.vref))*1000
let vc0 = v(xh.xdut.xservo.vc)
* Actuator current from the degeneration voltage over its nominal 7.5 kOhm,
* so it reads high at resistors low and low at resistors high.
let ia0 = (v(xh.xdut.xservo.vs))/7.5k*1e6
set x0v = "$&x0"
echo "x_offset_mv = $&xoff"
echo "vc_rest_v = $&vc0"
echo "actuator_rest_ua = $&ia0"
let rnom  = 2000*2^v(code)
set rnomv = "$&rnom"
ac lin 1 100k 100k
let zt  = real(v(z))
let err = (zt/$rnomv - 1)*100
echo "zt_error_pct = $&err"
alter Iamb dc = $ambv
op
let dx = (v(xh.xdut.x) - $x0v)*1000
let vc1 = v(xh.xdut.xservo.vc)
let ia1 = (v(xh.xdut.xservo.vs))/7.5k*1e6
echo "baseline_shift_mv = $&dx"
echo "vc_ambient_v = $&vc1"
echo "actuator_ambient_ua = $&ia1"
.endc
.end
