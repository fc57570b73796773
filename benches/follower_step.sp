* follower_step.sp    small-step overshoot of Z, current step at X

.include benches/harness.inc
.param cdet=320p extra_load=0

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    0
Vg0   g0s  0    0
I1    f1   0    dc 0
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

* Step into X, 5 uA
* X is an inner net of the harness, so the source reaches it by its
* flattened name. The 10 MOhm beside it moves X by 0.1 mV at rest.
Ix    0    xh.xdut.x  pwl(0 0 300n 0 301n 5u)
Rx    xh.xdut.x  0    10meg

* Extra load at Z
Cx    z    0    {extra_load}

.control
set num_threads=1
save z
tran 0.1n 1.6u 0 0.1n

* Preset results
let z_initial = -1
let z_peak = -1
let peak_time = -1
let z_final = -1
meas tran z_initial avg v(z) from=200n to=300n
meas tran z_peak max v(z) from=300n to=1.6u
meas tran peak_time max_at v(z) from=300n to=1.6u
meas tran z_final avg v(z) from=1.47u to=1.6u

* A max_at outside the run gives 0 instead of failing, so the peak time is
* checked against the step as well.

if (z_initial > 0) & (z_peak > 0) & (z_final > 0) & (peak_time >= 300n) & (z_final - z_initial > 1m)
  let overshoot = (z_peak - z_final) / (z_final - z_initial) * 100
  let peak = (peak_time - 300n) * 1e9
  let z_step = (z_final - z_initial) * 1000
  echo "overshoot_pct = $&overshoot"
  echo "peak_ns = $&peak"
  echo "z_step_mv = $&z_step"
else
  echo "follower_step: a measure failed, no figure printed"
end
.endc

.end
