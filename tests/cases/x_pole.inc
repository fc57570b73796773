* =============================================================================
* x_pole.inc    current chain with three fixed poles into an RC node X
* =============================================================================

* Each stage turns the current of the one before into a voltage across 1 kOhm,
* so the current reaching X is the input current through three real poles.
* Rx is 2 kOhm here, and the deck alters it to 16 kOhm for the second sweep.
.param rstage=1k twopi=6.283185307179586

* Input pole
Iin  0  y   dc 0 ac 1
Ry   y  0   {rin}
Cy   y  0   {1/(twopi*rin*finput)}

* Quench-like pole
Gq   0  q   y 0 {1/rin}
Rq   q  0   {rstage}
Cq   q  0   {1/(twopi*rstage*fquench)}

* Mirror pole
Gm   0  m   q 0 {1/rstage}
Rm   m  0   {rstage}
Cm   m  0   {1/(twopi*rstage*fmirror)}

* X node
Gx   0  x   m 0 {1/rstage}
Rx   x  0   2k
Cx   x  0   {cx}

* Follower and load
Ez   a  0   x 0 {follower}
Ro   a  z   {rout}
Cl   z  0   6p
