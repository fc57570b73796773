* =============================================================================
* boost_amp.spice    gain-boost amplifier of the common-gate device
* =============================================================================

.subckt boost_amp INP INN OUT TAIL PB VDD VSS

* Tail
XMPT  tail PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=30 ad=60.9 as=65.25 pd=428.7 ps=459.32 $ 42 PBT units, 590 uA raise the output pole, L = 0.5 um stays saturated at ss and -10 C

* Input pair
* Bodies on the tail so the pair fits between 0.30 V inputs and the tail at ss.
XMP1  dn   INP  tail tail sky130_fd_pr__pfet_01v8 w=90  l=0.6  nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32  $ 295 uA
XMP2  OUT  INN  tail tail sky130_fd_pr__pfet_01v8 w=90  l=0.6  nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32  $ L = 0.6 um lowers the gain a little for the longer load

* Mirror load
* The load's flicker noise is most of the input noise, and it falls with the
* square of L. Its gain rises with L and lowers the output pole, so L stops at
* 0.22 um, where the loop keeps its margin at 60 pF and -10 C.
XMN1  dn   dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=17 l=0.22 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16    $ load diode
XMN2  OUT  dn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=17 l=0.22 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16    $ load

.ends boost_amp
