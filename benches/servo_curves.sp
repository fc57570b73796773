* servo_curves.sp    X against ambient light, and the servo's low corner
.include benches/harness.inc
.param gain=3 amb=20u cdet=320p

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
save xh.xdut.x xh.vref z code ambp

* Transimpedance with the servo on and the ambient drawn
op
let ambset = v(ambp)
set ambv = "$&ambset"
alter Iamb dc = $ambv
ac dec 20 1 100meg
let zt = abs(v(z))
meas ac zmid find zt at=100k
let zcorner = zmid/sqrt(2)
meas ac f_low when zt=zcorner cross=1
let fl = f_low
echo "low_corner_hz = $&fl"
write servo_ac.raw v(z)

* X against ambient, servo on and off
dc Iamb -20u 100u 0.5u
let xon = (v(xh.xdut.x) - v(xh.vref))*1000
meas dc range_low when xon=-5 cross=1
meas dc range_high when xon=5 cross=LAST
let rl = range_low*1e6
let rh = range_high*1e6
set rlv = "$&rl"
set rhv = "$&rh"
meas dc x_on_10u find xon at=10u
set x_on_10uv = "$&x_on_10u"
meas dc x_on_20u find xon at=20u
set x_on_20uv = "$&x_on_20u"
meas dc x_on_30u find xon at=30u
set x_on_30uv = "$&x_on_30u"
write servo_sweep_on.raw xon
alter Vsv dc = 0
dc Iamb -20u 100u 0.5u
let xoff = (v(xh.xdut.x) - v(xh.vref))*1000
meas dc x_off_10u find xoff at=10u
set x_off_10uv = "$&x_off_10u"
meas dc x_off_20u find xoff at=20u
set x_off_20uv = "$&x_off_20u"
meas dc x_off_30u find xoff at=30u
set x_off_30uv = "$&x_off_30u"
write servo_sweep_off.raw xoff
echo "range_low_ua = $rlv"
echo "range_high_ua = $rhv"
echo "x_on_10u_mv = $x_on_10uv"
echo "x_on_20u_mv = $x_on_20uv"
echo "x_on_30u_mv = $x_on_30uv"
echo "x_off_10u_mv = $x_off_10uv"
echo "x_off_20u_mv = $x_off_20uv"
echo "x_off_30u_mv = $x_off_30uv"

.endc
.end
