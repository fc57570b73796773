* =============================================================================
* rgc_buffer.spice    common-gate input device and Y bias sink
* =============================================================================

.subckt rgc_buffer Y G D NB VSS

* Common gate
* L = 0.15 um gives the gm for 25 Ohm at Y with the gate under 50 fF.
XMCG  D    G    Y    VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74     $ 120 uA, gm 1.8 mS at tt

* Y sink
XMYS  Y    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=90 l=1.5  nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32 $ 12 NB units, 120 uA, WL 135 um2 matches the X sink

* Wire loads, estimated
Cw1 G  VSS 8f
Cw2 D  VSS 15f
Cw3 Y  VSS 20f

.ends rgc_buffer
