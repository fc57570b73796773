* resistor noise, 16k
* =============================================================================
* resistor_noise_16k.sp    thermal noise of 16k referred to its current
* =============================================================================

* Input noise is sqrt(4kT/R) at 27 C, flat from 1 kHz to 10 MHz
Iy y 0 dc 0 ac 1
R1 y 0 16k

.control
set num_threads=1
noise v(y) iy dec 20 1k 10meg
setplot previous
write resistor_noise_16k.raw inoise_spectrum
.endc
.end
