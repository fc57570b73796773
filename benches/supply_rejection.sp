* supply_rejection.sp    supply ripple to Z at 16 kOhm, reported
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    dc {vdd} ac 1
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {vdd}
Vg0   g0s  0    {vdd}
I1    f1   0    dc 0 ac 0
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

.control
set num_threads=1
save z

* Z over VDD
ac dec 20 100k 100meg
meas ac psr_1 find vm(z) at=1meg
meas ac psr_10 find vm(z) at=10meg
set psr1 = "$&psr_1"
set psr10 = "$&psr_10"

* Transimpedance at the same frequencies
alter vdd ac = 0
alter i1 ac = 1
ac dec 20 100k 100meg
meas ac zt_1 find vm(z) at=1meg
meas ac zt_10 find vm(z) at=10meg
let db1  = 20*log10($psr1)
let db10 = 20*log10($psr10)

* Input current that 10 mV of supply ripple stands for
let ieq1  = 0.01*$psr1/zt_1*1e6
let ieq10 = 0.01*$psr10/zt_10*1e6
echo "z_per_vdd_1mhz_db = $&db1"
echo "z_per_vdd_10mhz_db = $&db10"
echo "ripple_input_1mhz_ua = $&ieq1"
echo "ripple_input_10mhz_ua = $&ieq10"
.endc
.end
