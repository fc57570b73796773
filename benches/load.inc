* =============================================================================
* load.inc    next stage seen by Z
* =============================================================================
*
* The next stage has its own supply, so the power bench sees the front end alone.

.subckt next_stage Z
Vsup vs   0    1.8
Cl   Z    0    6p
XP1  d1   Z    t    vs   sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2  d2   ref  t    vs   sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vref ref  0    0.35
It   vs   t    40u
Rt   vs   t    1meg
Rd1  d1   0    5k
Rd2  d2   0    5k
.ends next_stage
