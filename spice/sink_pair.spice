* =============================================================================
* sink_pair.spice    matched Y and X bias sinks
* =============================================================================

.subckt sink_pair Y OUT XS NB NC VSS

* Matched pair, one common-centroid array
* WL of 810 um2 each, and a long L so that the Y and X drain levels move the
* currents less. W/L is that of 8 NB units, 80 uA.
XMYS  Y    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=180 l=4.5 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06  $ Y sink, 80 uA
XMXS  XS   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=180 l=4.5 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06  $ X sink, 80 uA

* X sink cascode
XMXC  OUT  NC   XS   VSS  sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74    $ holds the X sink drain near V(Y)

.ends sink_pair
