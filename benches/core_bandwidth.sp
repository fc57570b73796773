* core_bandwidth.sp    bandwidth of the drawn core, schematic bias and gain logic
.include benches/harness.inc
.include spice/bias_tree.spice
.include spice/switch_driver.spice
.include spice/baseline_servo.spice
.include build/logic/gain_decode.spice
.param gain=3 cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {gain >= 2 ? vdd : 0}
Vg0   g0s  0    {(gain == 1 || gain == 3) ? vdd : 0}
I1    f1   0    dc 0 ac 1
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

.control
set num_threads=1
save z
ac dec 40 10k 1g
write bandwidth.raw v(z)
.endc
.end
