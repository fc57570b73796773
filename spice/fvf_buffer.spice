* =============================================================================
* fvf_buffer.spice    level-shifted flipped-voltage-follower output buffer
* =============================================================================

.subckt fvf_buffer X Z XS A VDD VSS PB NB NC PSH NSH

* first level shift, X up to XS
XMS  XS PSH VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 nf=4
+    ad=5.8 as=8.7 pd=41.16 ps=61.74                        $ 20 uA at the PSH density, L=4 for about 6 MOhm at rest
XR1A XS  X1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5       $ four 5 kOhm units, 0.40 V at 20 uA, the unit of Rgen
XR1B X1  X2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XR1C X2  X3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XR1D X3  X  VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XCX  X XS sky130_fd_pr__cap_mim_m3_1 w=10 l=10              $ 0.2 pF, holds XS to X above the R1 pole

* Keep XCX. Without it the gate of XM1 sits behind 19.5 kOhm at high
* frequency, which costs about 15 degrees of loop phase margin.

* shift current return at X
XMK  X NC K VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
+    ad=1.45 as=2.9 pd=10.58 ps=21.16                       $ 20 uA at the NC density
XMN  K NSH VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=3 nf=4
+    ad=4.35 as=6.53 pd=31.16 ps=46.74                      $ 20 uA at the NSH density, equal to XMS, WL of 90 um2

* follower and current source
XM1  A XS Z Z sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15
+    ad=21.75 as=23.2 pd=155.8 ps=165.6                     $ weak inversion, half width costs 25 mV of VGS and frees X
XMP  A PB VDD VDD sky130_fd_pr__pfet_01v8 w=290 l=1 nf=58
+    ad=42.05 as=43.5 pd=306.82 ps=317.4                    $ 29 PB units, about 275 uA, 255 uA left for 40 V/us into 6 pF

* XM1 is placed in deep n-well with its p-well tied to Z, so its body
* terminal is Z and the follower has no body effect.

* second level shift, A down to G
XR2A A   G1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5       $ five 5 kOhm units, 0.5 V at 20 uA, keeps XM1 saturated at fast_hot
XR2B G1  G2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XR2C G2  G3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XR2D G3  G4 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XR2E G4  G  VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XCB  A G sky130_fd_pr__cap_mim_m3_1 w=10 l=10               $ 0.2 pF, bypasses the XR2 pole
XMG  G NB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1.5 nf=2
+    ad=2.175 as=4.35 pd=15.58 ps=31.16                     $ 20 uA at the NB density

* shunt
XM2  Z G VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
+    ad=2.9 as=5.8 pd=20.58 ps=41.16                        $ VGS about 0.8 V at 255 uA, small gate for the XR2 node

.ends fvf_buffer
