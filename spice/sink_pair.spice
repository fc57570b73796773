* =============================================================================
* sink_pair.spice    matched Y and X bias sinks
* =============================================================================

.subckt sink_pair Y OUT XS NB NC VSS

* Matched pair, one common-centroid array
* WL of 540 um2 each, and L = 3 um so that the Y and X drain levels move the
* currents less. W/L is that of 12 NB units, 120 uA.
XMYS  Y    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=180 l=3 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06  $ Y sink, 120 uA
XMXS  XS   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=180 l=3 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06  $ X sink, 120 uA

* X sink cascode
XMXC  OUT  NC   XS   VSS  sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74    $ holds the X sink drain near V(Y)

.ends sink_pair
