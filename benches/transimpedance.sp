* transimpedance.sp    low-frequency V(Z)/I(Y) at one gain code
.include benches/harness.inc
.param gain=3 cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {gain >= 2 ? vdd : 0}
Vg0   g0s  0    {(gain == 1 || gain == 3) ? vdd : 0}
Vcode code 0    {gain}
Rcode code 0    1meg
I1    f1   0    dc 0 ac 1
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

.control
set num_threads=1
op
let xrest = v(xh.xdut.x)*1000
let xoffset = (v(xh.xdut.x) - v(xh.vref))*1000
set xoffsetv = "$&xoffset"
let zrest = v(z)*1000
let xcvds = (v(xh.xdut.x) - v(xh.xdut.xcore.xsink))*1000
set xcvdsv = "$&xcvds"
let rnom  = 2000*2^v(code)
set xrestv = "$&xrest"
set zrestv = "$&zrest"
set rnomv  = "$&rnom"
ac lin 1 100k 100k
let zt  = real(v(z))
let err = (zt/$rnomv - 1)*100
let ztk = zt/1000
echo "zt_kohm = $&ztk"
echo "error_pct = $&err"
echo "x_rest_mv = $xrestv"
echo "x_offset_mv = $xoffsetv"
echo "z_rest_mv = $zrestv"
echo "x_cascode_vds_mv = $xcvdsv"
.endc
.end
