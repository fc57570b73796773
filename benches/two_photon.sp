* two_photon.sp    two coincident photons over one, 16 kOhm, with headroom
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {vdd}
Vg0   g0s  0    {vdd}
I1    f1   0    PULSE(0 16u 200n 1n 1n 30n 1)
I2    f2   0    PULSE(0 16u 700n 1n 1n 30n 1)
I1b   f1   0    PULSE(0 16u 700n 1n 1n 30n 1)
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

.control
set num_threads=1
save z y xh.xdut.xcore.d xh.xdut.xcore.cs xh.xdut.x xh.xdut.xcore.xshift xh.xdut.xcore.fa vdd
tran 0.2n 1.2u
write two_photon.raw v(z)
let cgvds = v(xh.xdut.xcore.cs) - v(y)
let ccvds = v(xh.xdut.xcore.d) - v(xh.xdut.xcore.cs)
let shift_head = v(vdd) - v(xh.xdut.xcore.xshift)
let a_head = v(xh.xdut.xcore.fa) - v(xh.xdut.xcore.xshift)
meas tran cg_vds_min min cgvds from=650n to=900n
meas tran cc_vds_min min ccvds from=650n to=900n
meas tran shift_head_min min shift_head from=650n to=900n
meas tran a_head_min min a_head from=650n to=900n
meas tran x_peak max v(xh.xdut.x) from=650n to=900n
let cgm = cg_vds_min*1000
let ccm = cc_vds_min*1000
let shm = shift_head_min*1000
let ahm = a_head_min*1000
let xpk = x_peak
echo "cg_vds_min_mv = $&cgm"
echo "cascode_vds_min_mv = $&ccm"
echo "shift_source_vsd_min_mv = $&shm"
echo "fvf_a_over_gate_min_mv = $&ahm"
echo "x_peak_v = $&xpk"
.endc
.end
