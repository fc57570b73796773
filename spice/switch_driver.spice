* =============================================================================
* switch_driver.spice    timed tap switch drive and gain pin pull-downs
* =============================================================================

.subckt switch_driver G1 G0 SEL1 SEL2 SEL3 S1 S1B S2 S2B S3 S3B VDD VSS

* -----------------------------------------------------------------------------
* Pin pull-downs
* -----------------------------------------------------------------------------
* Two long devices in series sink under 2 uA from a high pin, so open pins
* read as code 00. W is 0.5 because W=0.42 at L=20 stops the ss model with a
* negative Pclm.

XMW1 G1    VDD G1_PD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1.7 uA at tt with XMW2
XMW2 G1_PD VDD VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMW3 G0    VDD G0_PD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMW4 G0_PD VDD VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Select complements
* -----------------------------------------------------------------------------

XMQ1P SEL1N SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ one small load on the decode output
XMQ1N SEL1N SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQ2P SEL2N SEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQ2N SEL2N SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQ3P SEL3N SEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQ3N SEL3N SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Edge delays
* -----------------------------------------------------------------------------
* Each output is a NAND of a select line and its delayed copy, so every
* output rises at once and falls one delay later. Around a switch the dummy
* gate then rises before the switch gate falls and falls after it rises,
* which lines up the dummy charge with the switch charge. Logically each
* output is one inverter, so this stays a transistor cell and is never
* synthesised. The switch delay lengths come from a sweep of the transient
* at Z around each code change, at tt and slow_hot.

XMT1A SEL1N_M SEL1N   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ S1 fall delay
XMT1B SEL1N_M SEL1N   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT1C SEL1N_D SEL1N_M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT1D SEL1N_D SEL1N_M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2A SEL2N_M SEL2N   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ S2 fall delay
XMT2B SEL2N_M SEL2N   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2C SEL2N_D SEL2N_M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2D SEL2N_D SEL2N_M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3A SEL3N_M SEL3N   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ S3 fall delay
XMT3B SEL3N_M SEL3N   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3C SEL3N_D SEL3N_M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3D SEL3N_D SEL3N_M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMU1A SEL1_M SEL1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ S1B fall delay
XMU1B SEL1_M SEL1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU1C SEL1_D SEL1_M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU1D SEL1_D SEL1_M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2A SEL2_M SEL2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ S2B fall delay
XMU2B SEL2_M SEL2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2C SEL2_D SEL2_M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2D SEL2_D SEL2_M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU3A SEL3_M SEL3   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ S3B fall delay
XMU3B SEL3_M SEL3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU3C SEL3_D SEL3_M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU3D SEL3_D SEL3_M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------

XMS1PA S1   SEL1N   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.17 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ 0.6 ns rise into the 55 um gate
XMS1PB S1   SEL1N_D VDD  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.17 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMS1NA S1   SEL1N   S1_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 1 ns fall
XMS1NB S1_M SEL1N_D VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2PA S2   SEL2N   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.17 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMS2PB S2   SEL2N_D VDD  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.17 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMS2NA S2   SEL2N   S2_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2NB S2_M SEL2N_D VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3PA S3   SEL3N   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.17 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMS3PB S3   SEL3N_D VDD  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.17 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMS3NA S3   SEL3N   S3_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3NB S3_M SEL3N_D VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMC1PA S1B   SEL1   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 1 ns rise into the dummy gate
XMC1PB S1B   SEL1_D VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC1NA S1B   SEL1   S1B_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.7 ns fall
XMC1NB S1B_M SEL1_D VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2PA S2B   SEL2   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2PB S2B   SEL2_D VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2NA S2B   SEL2   S2B_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2NB S2B_M SEL2_D VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC3PA S3B   SEL3   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC3PB S3B   SEL3_D VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC3NA S3B   SEL3   S3B_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC3NB S3B_M SEL3_D VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Wiring (estimated)
* -----------------------------------------------------------------------------

CwG1   G1   VSS 5f
CwG0   G0   VSS 5f
CwSEL1 SEL1 VSS 3f
CwSEL2 SEL2 VSS 3f
CwSEL3 SEL3 VSS 3f
CwS1   S1   VSS 5f
CwS1B  S1B  VSS 5f
CwS2   S2   VSS 5f
CwS2B  S2B  VSS 5f
CwS3   S3   VSS 5f
CwS3B  S3B  VSS 5f

.ends switch_driver
