* =============================================================================
* pmos_mirror.spice    cascoded Y-to-X current mirror
* =============================================================================

.subckt pmos_mirror IN OUT PC VDD

* Mirror pair
* W/L of 280 for a VSG near 1.05 V at 80 uA at tt. WL of 280 um2 each, because
* this pair is the largest part of the X offset.
XMPA  a    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=280 l=1   nf=14 ad=40.6 as=46.4 pd=284.06 ps=324.64  $ input side
XMPB  b    IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=280 l=1   nf=14 ad=40.6 as=46.4 pd=284.06 ps=324.64  $ X side

* Cascodes
XMPAC IN   PC   a    VDD  sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ low-voltage cascode
XMPBC OUT  PC   b    VDD  sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ raises the X output resistance

.ends pmos_mirror
