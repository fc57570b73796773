* =============================================================================
* boost_amp.spice    gain-boost amplifier of the common-gate device
* =============================================================================

.subckt boost_amp INP INN OUT PB VDD VSS

* Tail
XMPT  tail PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=300 l=1   nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 $ 30 PB units, 300 uA

* Input pair
* Bodies on the tail so the pair fits between 0.30 V inputs and the tail at ss.
XMP1  dn   INP  tail tail sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32    $ 150 uA
XMP2  OUT  INN  tail tail sky130_fd_pr__pfet_01v8 w=60  l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32    $ 150 uA

* Mirror load
* Load length sets the gain near 27 dB, short enough to keep the output pole high.
XMN1  dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=10  l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ load diode
XMN2  OUT  dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=10  l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ load

* Wire loads, estimated
Cw1 tail VSS 20f
Cw2 dn   VSS 10f
Cw3 OUT  VSS 10f

.ends boost_amp
