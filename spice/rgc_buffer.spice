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
* XMDE, so the mirror and the X sink keep 120 uA.
XMYE  Y    NT   VSS  VSS  sky130_fd_pr__nfet_01v8 w=144 l=3 nf=6 ad=20.88 as=27.84 pd=148.32 ps=197.76 $ six NT units, 60 uA at tt
XMDE  D    PT   VDD  VDD  sky130_fd_pr__pfet_01v8 w=96 l=2 nf=6 ad=13.92 as=18.56 pd=100.64 ps=134.18 $ six PT units

.ends rgc_buffer
