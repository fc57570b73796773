* startup.sp    supply ramp of 10 us, then one photon
.include benches/harness.inc
.param cdet=320p

* DC values give the running operating point, the waveforms the ramp.
Vdd   vdd  0    dc {vdd} PWL(0 0 1u 0 11u {vdd})
Iref  vdd  iref dc 20u   PWL(0 0 1u 0 11u 20u)
Rir   vdd  iref 10meg
Vg1   g1s  0    dc {vdd} PWL(0 0 1u 0 11u {vdd})
Vg0   g0s  0    dc {vdd} PWL(0 0 1u 0 11u {vdd})
I1    f1   0    dc 0 PULSE(0 16u 28u 1n 1n 30n 1)
I2    f2   0    dc 0
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

.control
set num_threads=1
save z xh.xdut.nt
op
write startup_op.raw
let nt_op = v(xh.xdut.nt)
set nt_opv = "$&nt_op"
tran 5n 28.5u
write startup.raw v(z)

* Boost current bias after the ramp
* A beta multiplier that stays off reads about -0.6 V here.
meas tran nt_ramp find v(xh.xdut.nt) at=27.9u
let nt_err = (nt_ramp - $nt_opv)*1000
echo "boost_bias_error_mv = $&nt_err"
.endc
.end
