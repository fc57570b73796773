* =============================================================================
* boost_amp.spice    gain-boost amplifier of the common-gate device
* =============================================================================

.subckt boost_amp INP INN OUT PB VDD VSS

* Tail
XMPT  tail PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=420 l=1   nf=30 ad=60.9 as=65.25 pd=428.7 ps=459.32 $ 42 PB units, 420 uA raise the output pole

* Input pair
* Bodies on the tail so the pair fits between 0.30 V inputs and the tail at ss.
XMP1  dn   INP  tail tail sky130_fd_pr__pfet_01v8 w=90  l=0.7  nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32  $ 210 uA, L = 0.7 um for 70 mV more threshold
XMP2  OUT  INN  tail tail sky130_fd_pr__pfet_01v8 w=90  l=0.7  nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32  $ keeps its drain-source voltage above saturation at ss and 85 C

* Mirror load
* Load length sets the gain near 23 dB cold, so the output pole stays high.
XMN1  dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=14  l=0.18 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16    $ load diode
XMN2  OUT  dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=14  l=0.18 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16    $ load

.ends boost_amp
