* boost_loop.sp    phase margin of the regulated common-gate loop
.include spice/vcii_core.spice
.include benches/detector.inc
.include benches/load.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vref  vref0 0   0.5
Rref  vref0 vref 10
Vg1   g1s  0    {vdd}
Vg0   g0s  0    {vdd}
Rg1   g1s  g1   100
Rg0   g0s  g0   100
Xbias iref vref vdd 0 nb nc pb pc vry psh nsh pbt pbf nbf  bias_tree
Xdec  g1 g0 s1 s1b s2 s2b s3 s3b vdd 0         gain_decoder
Xc1   y  f1  sipm_cell
Xc2   y  f2  sipm_cell
Cdet  y  0   {cdet}
Xload z  next_stage

* Loop opened at the boost amplifier's sense input, where Y is low impedance
Vinj  ys   y    dc 0 ac 1
Xcore y ys z vref s1 s1b s2 s2b s3 s3b nb nc pb pc vry psh nsh pbt pbf nbf vdd 0  vcii_core

.control
set num_threads=1
ac dec 40 10k 3g
let loop  = -v(y)/v(ys)
let lmag  = mag(loop)
let lph   = 180/pi*cph(loop)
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
