* vcii_model.sp    conveyor model alone, for its known answers
.control
pre_osdi ../../build/model/vcii.osdi
.endc
.model vm vcii vy=0.3 ry=20 ly=25n beta=0.99 fbeta=250meg rx=8k cx=280f alpha=0.95 falpha=40meg
+ vz=0.3 rz=14 lz=480n rzp=105

Iin  y    0    dc 0 ac 1
Cdet y    0    320p
Vref vref 0    0.5
N1   y    x    z    vref 0  vm
Cl   z    0    6p

.control
set num_threads=1
op
print v(y) v(x) v(z)
ac dec 20 10k 1g
write vcii_model.raw v(z) v(x) v(y)
.endc
.end
