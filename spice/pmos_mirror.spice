* =============================================================================
* pmos_mirror.spice    cascoded Y-to-X current mirror and X sink
* =============================================================================

.subckt pmos_mirror IN OUT PC NB NC VDD VSS

* Mirror pair
* W/L of 285 for a VSG of 1.09 V at 120 uA at tt, WL of 140 um2 for 0.5% matching.
XMPA  a    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=200 l=0.7 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48  $ input side
XMPB  b    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=200 l=0.7 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48  $ X side

* Cascodes
XMPAC IN   PC   a    VDD  sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ low-voltage cascode
XMPBC OUT  PC   b    VDD  sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ raises the X output resistance

* X sink
XMXS  xs   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=90  l=1.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32 $ matched to the Y sink, 120 uA
XMXC  OUT  NC   xs   VSS  sky130_fd_pr__nfet_01v8 w=60  l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ holds the sink drain near V(Y)

* Wire loads, estimated
Cw1 IN  VSS 60f
Cw2 OUT VSS 30f
Cw3 a   VSS 10f
Cw4 b   VSS 10f

.ends pmos_mirror
