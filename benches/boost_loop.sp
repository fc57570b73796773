* boost_loop.sp    phase margin of the regulated common-gate loop
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {vdd}
Vg0   g0s  0    {vdd}
Vrt   rts  rt   0

* Loop opened at the boost amplifier's sense input, where Y is low impedance
Vinj  ys   y    dc 0 ac 1
Xh    vdd  iref y ys rt rts z g1s g0s harness_open cdet={cdet}

.control
set num_threads=1
ac dec 40 10k 3g
let loop = -v(y)/v(ys)
let lmag = mag(loop)
let lph  = 180/pi*cph(loop)
meas ac f_cross when lmag=1 fall=1
meas ac ph_cross find lph at=f_cross
* Phase taken from the nearest whole turn of the DC loop phase
let ph0 = 360*floor((lph[0] + 180)/360)
let pm  = 180 + ph_cross - ph0
let fc  = f_cross/1e6
let dc  = db(lmag[0])
echo "pm_deg = $&pm"
echo "crossover_mhz = $&fc"
echo "loop_gain_db = $&dc"
.endc
.end
