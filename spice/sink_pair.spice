* =============================================================================
* sink_pair.spice    matched Y and X bias sinks
* =============================================================================

.subckt sink_pair Y OUT XS NB NC VSS

* Matched pair, one common-centroid array
* WL of 135 um2 each for 0.5% matching, 12 NB units of 10 uA.
XMYS  Y    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=90 l=1.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32  $ Y sink, 120 uA
XMXS  XS   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=90 l=1.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32  $ X sink, 120 uA

* X sink cascode
XMXC  OUT  NC   XS   VSS  sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74    $ holds the X sink drain near V(Y)

.ends sink_pair
