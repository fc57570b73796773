* supply_rejection.sp    supply ripple as input current, and its path
.include benches/harness.inc
.param gain=3 cdet=320p

Vdd   vdd  0    dc {vdd} ac 1
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {gain >= 2 ? vdd : 0}
Vg0   g0s  0    {(gain == 1 || gain == 3) ? vdd : 0}
I1    f1   0    dc 0 ac 0
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

* Test current into X
* It is zero but in its own run, which gives the impedance at X, so the
* ripple voltage there reads as the current that the ripple injects.
Ix    0    xh.xdut.x        dc 0 ac 0

.control
set num_threads=1
save z y xh.xdut.xcore.g xh.xdut.vry xh.xdut.xcore.btail xh.xdut.xcore.d xh.xdut.x

* Ripple at Z and along its path, 1 V on VDD
ac dec 1 1meg 10meg
let zv   = mag(v(z))
let yv   = mag(v(y))
let gv   = mag(v(xh.xdut.xcore.g))
let ryv  = mag(v(xh.xdut.vry))
let tv   = mag(v(xh.xdut.xcore.btail))
let dv   = mag(v(xh.xdut.xcore.d))
let xv   = mag(v(xh.xdut.x))

* Transimpedance
alter vdd ac = 0
alter i1 ac = 1
ac dec 1 1meg 10meg
let zt = mag(v(z))

* Impedance at X
alter i1 ac = 0
alter ix ac = 1
ac dec 1 1meg 10meg
let zx = mag(v(xh.xdut.x))

* Figures for 10 mV of ripple, from the three sweeps ac1 to ac3 in turn,
* index 0 at 1 MHz and 1 at 10 MHz
let ripple = 0.01
let i_in  = ripple*ac1.zv/ac2.zt*1e6
let y_uv  = ripple*ac1.yv*1e6
let g_uv  = ripple*ac1.gv*1e6
let ry_uv = ripple*ac1.ryv*1e6
let t_uv  = ripple*ac1.tv*1e6
let d_uv  = ripple*ac1.dv*1e6
let i_x   = ripple*ac1.xv/ac3.zx*1e6
let z_db  = 20*log10(ac1.zv)

let i1m = i_in[0]
let i10m = i_in[1]
let iworst = vecmax(i_in)
echo "ripple_input_1mhz_ua = $&i1m"
echo "ripple_input_10mhz_ua = $&i10m"
echo "ripple_input_ua = $&iworst"
let v = z_db[0]
echo "z_per_vdd_1mhz_db = $&v"
let v = z_db[1]
echo "z_per_vdd_10mhz_db = $&v"

* Path
let v = y_uv[1]
echo "y_10mhz_uv = $&v"
let v = g_uv[1]
echo "g_10mhz_uv = $&v"
let v = ry_uv[1]
echo "vry_10mhz_uv = $&v"
let v = t_uv[1]
echo "tail_10mhz_uv = $&v"
let v = d_uv[1]
echo "d_10mhz_uv = $&v"
let v = i_x[1]
echo "x_10mhz_ua = $&v"
let v = y_uv[0]
echo "y_1mhz_uv = $&v"
let v = ry_uv[0]
echo "vry_1mhz_uv = $&v"
.endc
.end
