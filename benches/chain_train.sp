* chain_train.sp    pulse train at 5 Mpulse/s through the four codes
.include benches/harness.inc
.include benches/chain_train_stimulus.inc
.param cdet=320p

Vdd   vdd  0    {vdd}
Iref  vdd  iref 20u
Rir   vdd  iref 10meg
Xh    vdd  iref y z g1src g0src f1 f2 harness cdet={cdet}

.control
set num_threads=1
save z
tran 0.2n 5800n
write chain_train.raw v(z)
.endc
.end
