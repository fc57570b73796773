* =============================================================================
* boost_amp.spice    gain-boost amplifier of the common-gate device
* =============================================================================

.subckt boost_amp INP INN OUT PB VDD VSS

* Tail
XMPT  tail PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=360 l=1   nf=36 ad=52.2 as=55.1 pd=370.4 ps=390.96 $ 36 PB units, 360 uA raise the output pole

* Input pair
* Bodies on the tail so the pair fits between 0.30 V inputs and the tail at ss.
XMP1  dn   INP  tail tail sky130_fd_pr__pfet_01v8 w=90  l=0.7  nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32  $ 180 uA, L = 0.7 um for 70 mV more threshold
XMP2  OUT  INN  tail tail sky130_fd_pr__pfet_01v8 w=90  l=0.7  nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32  $ keeps its drain-source voltage above saturation at ss and 85 C

* Mirror load
* Load length sets the gain near 24 dB cold, so the output pole stays high.
XMN1  dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=12  l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16    $ load diode
XMN2  OUT  dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=12  l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16    $ load

.ends boost_amp
