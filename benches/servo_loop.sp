* servo_loop.sp    unity-gain frequency and phase margin of the servo loop
.include benches/harness.inc
.param gain=3 amb=0 cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {gain >= 2 ? vdd : 0}
Vg0   g0s  0    {(gain == 1 || gain == 3) ? vdd : 0}
Vsv   svs  0    {vdd}
Iamb  y    0    dc {amb}

* Loop opened at the servo's sense input, a gate
Vinj  xfs  xfc  dc 0 ac 1
Xh    vdd  iref y z g1s g0s svs xfc xfs harness_loop cdet={cdet}

.control
set num_threads=1
save xfc xfs
ac dec 40 1 1meg
let loop = -v(xfc)/v(xfs)
let lmag = mag(loop)
let lph  = 180/pi*cph(loop)
meas ac f_cross when lmag=1 fall=1
meas ac ph_cross find lph at=f_cross
* Phase taken from the nearest whole turn of the DC loop phase
let ph0 = 360*floor((lph[0] + 180)/360)
let pm  = 180 + ph_cross - ph0
let fc  = f_cross/1e3
echo "pm_deg = $&pm"
echo "ugf_khz = $&fc"
.endc
.end
