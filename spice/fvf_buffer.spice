* =============================================================================
* fvf_buffer.spice    level-shifted flipped-voltage-follower output buffer
* =============================================================================

.subckt fvf_buffer X Z VDD VSS PB NB NC PSH NSH

* first level shift, X up to XS
XMS  XS PSH VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4
+    ad=5.8 as=8.7 pd=41.16 ps=61.74                        $ 20 uA at the PSH density, L=4 for about 6 MOhm at rest
XR1  XS X VSS sky130_fd_pr__res_high_po w=1 l=59            $ 19.5 kOhm, 0.39 V at 20 uA, same width as the VREF resistor
XCX  X XS sky130_fd_pr__cap_mim_m3_1 w=10 l=10              $ 0.2 pF, holds XS to X above the R1 pole

* Keep XCX. Without it the gate of XM1 sits behind 19.5 kOhm at high
* frequency, which costs about 15 degrees of loop phase margin.

* shift current return at X
XMK  X NC K VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
+    ad=1.45 as=2.9 pd=10.58 ps=21.16                       $ 20 uA at the NC density
XMN  K NSH VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1.5 nf=2
+    ad=2.175 as=4.35 pd=15.58 ps=31.16                     $ 20 uA at the NSH density, equal to XMS

* follower and current source
XM1  A XS Z Z sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30
+    ad=43.5 as=46.4 pd=308.7 ps=329.28                     $ near weak inversion, VGS of 0.59 V at tt keeps Z above 0.2 V at slow_cold
XMP  A PB VDD VDD sky130_fd_pr__pfet_01v8 w=290 l=1 nf=58
+    ad=42.05 as=43.5 pd=306.82 ps=317.4                    $ 29 PB units, about 275 uA, 255 uA left for 40 V/us into 6 pF

* XM1 is placed in deep n-well with its p-well tied to Z, so its body
* terminal is Z and the follower has no body effect.

* second level shift, A down to G
XR2  A G VSS sky130_fd_pr__res_high_po w=1 l=76             $ 25 kOhm, 0.5 V at 20 uA, keeps XM1 saturated at fast_hot
XCB  A G sky130_fd_pr__cap_mim_m3_1 w=10 l=10               $ 0.2 pF, bypasses the XR2 pole
XMG  G NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1.5 nf=2
+    ad=2.175 as=4.35 pd=15.58 ps=31.16                     $ 20 uA at the NB density

* shunt
XM2  Z G VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
+    ad=2.9 as=5.8 pd=20.58 ps=41.16                        $ VGS about 0.8 V at 255 uA, small gate for the XR2 node

* estimated wiring (Z also carries the p-well to deep n-well junction)
CwZ  Z  VSS 80f
CwA  A  VSS 20f
CwXS XS VSS 15f
CwG  G  VSS 10f

.ends fvf_buffer
