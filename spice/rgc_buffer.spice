* =============================================================================
* rgc_buffer.spice    common-gate input device and its boost current
* =============================================================================

.subckt rgc_buffer Y G D CS NCG NT PT VDD VSS

* Common gate
* L = 0.15 um keeps the gate small for the boost output pole.
XMCG  CS   G    Y    VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74     $ mirror current plus the boost current

* Cascode
XMCC  D    NCG  CS   VSS  sky130_fd_pr__nfet_01v8 w=96 l=0.3  nf=8 ad=13.92 as=15.66 pd=102.96 ps=116.88 $ holds CS while D follows VDD, L = 0.3 um for gain

* Boost current
* The extra common-gate current is drawn from Y by XMYE and given back at D by
* XMDE, so the mirror and the sinks carry only 80 uA. Their mismatch sets most
* of the X offset, and it scales with their current.
XMYE  Y    NT   VSS  VSS  sky130_fd_pr__nfet_01v8 w=216 l=3 nf=8 ad=31.32 as=39.15 pd=217.16 ps=271.45 $ the NT unit's size, 115 uA at tt
XMDE  D    PT   VDD  VDD  sky130_fd_pr__pfet_01v8 w=288 l=4 nf=16 ad=41.76 as=46.98 pd=294.32 ps=331.11 $ the PT unit's size, L = 4 um for a lower gm/I

.ends rgc_buffer
