* y_impedance.sp    input resistance at Y, 1 MHz
.include benches/harness.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Vg1   g1s  0    {vdd}
Vg0   g0s  0    {vdd}
I1    f1   0    dc 0
I2    f2   0    dc 0
Iy    y    0    dc 0 ac 1
Vcd   cdn  0    {cdet}
Rcd   cdn  0    1meg
Xh    vdd  iref y z g1s g0s f1 f2 harness cdet={cdet}

.control
set num_threads=1
op
let cd = v(cdn)
set cdv = "$&cd"
ac lin 1 1meg 1meg
* The detector capacitance is taken out, leaving the circuit's own input.
let zin = 1/(-1/v(y) - j(2*pi*1e6*$cdv))
let r = real(zin)
let x = imag(zin)
echo "r_ohm = $&r"
echo "x_ohm = $&x"
.endc
.end
