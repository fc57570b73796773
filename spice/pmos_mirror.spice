* =============================================================================
* pmos_mirror.spice    cascoded Y-to-X current mirror
* =============================================================================

.subckt pmos_mirror IN OUT PC VDD

* Mirror pair
* W/L of 420 at WL of 420 um2 each, and about 180 Ohm in each source, because
* this pair is the largest part of the X offset. The wider pair's lower VSG
* pays for the resistors' drop, so the common-gate cascode keeps its
* headroom. VSG plus the drop is near 1.09 V at 80 uA at tt.
XMPA  a    IN   sa   VDD  sky130_fd_pr__pfet_01v8 w=420 l=1   nf=14 ad=60.9 as=69.6 pd=424.06 ps=484.64  $ input side
XMPB  b    IN   sb   VDD  sky130_fd_pr__pfet_01v8 w=420 l=1   nf=14 ad=60.9 as=69.6 pd=424.06 ps=484.64  $ X side

* Source degeneration
* Two 356 Ohm units in parallel on each side, drawn A B B A over the pair.
* gm R near 0.3 divides the pair's share of the X offset by about 1.3, and
* the units are wide and long so that their own mismatch adds little.
XRSA1 VDD  sa   VDD  sky130_fd_pr__res_high_po w=5.73 l=5                                                 $ input side
XRSA2 VDD  sa   VDD  sky130_fd_pr__res_high_po w=5.73 l=5                                                 $ input side
XRSB1 VDD  sb   VDD  sky130_fd_pr__res_high_po w=5.73 l=5                                                 $ X side
XRSB2 VDD  sb   VDD  sky130_fd_pr__res_high_po w=5.73 l=5                                                 $ X side

* Cascodes
XMPAC IN   PC   a    VDD  sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ low-voltage cascode
XMPBC OUT  PC   b    VDD  sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32  $ raises the X output resistance

.ends pmos_mirror
