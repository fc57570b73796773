* shift_loop.sp    phase margin of the shift-current loop
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {vdd}
Vg0   g0s  0    {vdd}
Vys   ys   y    0

* Loop opened at the shift amplifier's sense input, a gate
Vinj  rts  rt   dc 0 ac 1
Xh    vdd  iref y ys rt rts z g1s g0s harness_open cdet={cdet}

.control
set num_threads=1
ac dec 40 10 3g
let loop = -v(rt)/v(rts)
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
