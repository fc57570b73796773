* =============================================================================
* pmos_mirror.spice    cascoded Y-to-X current mirror
* =============================================================================

.subckt pmos_mirror IN OUT PC VDD

* Mirror pair
* W/L of 285 for a VSG of 1.09 V at 120 uA at tt, WL of 140 um2 for 0.5% matching.
XMPA  a    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=200 l=0.7 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48  $ input side
XMPB  b    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=200 l=0.7 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48  $ X side

* Cascodes
XMPAC IN   PC   a    VDD  sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ low-voltage cascode
XMPBC OUT  PC   b    VDD  sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ raises the X output resistance

.ends pmos_mirror
