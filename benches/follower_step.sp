* follower_step
* =============================================================================
* follower_step.sp    small-step overshoot of the follower buffer
* =============================================================================

* The follower is not a listed cell, so its schematic is included here.
.include spice/fvf_buffer.spice

* supply and bias
Vdd   vdd 0 {vdd}
Iref  0 iref 20u
Riref iref 0 1meg
Vref  vrefs 0 0.5
Rvref vrefs vref 10
Xbias iref vref vdd 0 nb nc pb pc vry psh nsh pbt pbf nbf nt pt rt rt bias_tree

* X through the 2 kOhm gain string, step at 50 ns
Vx    xsrc 0 pwl(0 0.5 50n 0.5 51n 0.52)
Rx    xsrc x 2k

* device under test
Xdut  x z xs a vdd 0 pbf nbf nc psh nsh fvf_buffer

* next stage: 6 pF and the gates of a pfet input pair
Cload z 0 6p
Itail vdd tail 20u
XMI1  0 z tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMI2  0 z tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
tran 0.05n 400n 0 0.05n

* Preset each result, so a failed measure is caught instead of reusing
* an old value.
let zinit = -1
let zpeak = -1
let zfinal = -1
meas tran zinit avg v(z) from=40n to=50n
meas tran zpeak max v(z) from=50n to=400n
meas tran zfinal avg v(z) from=350n to=400n

if (zinit > 0) & (zpeak > 0) & (zfinal > zinit)
  let ov = (zpeak - zfinal) / (zfinal - zinit) * 100
  echo "overshoot_pct = $&ov"
else
  echo "follower_step: a measure failed, no figure printed"
end
.endc

.end
