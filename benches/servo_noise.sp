* servo_noise.sp    input-referred current noise at 16 kOhm, servo on
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {vdd}
Vg0   g0s  0    {vdd}
Vsv   svs  0    {vdd}
I1    f1   0    dc 0 ac 1
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s svs f1 f2 harness_servo cdet={cdet}

.control
set num_threads=1
noise v(z) I1 dec 20 1k 10meg 1
setplot noise2
let in_ua = inoise_total*1e6
echo "in_rms_ua = $&in_ua"
.endc
.end
