* =============================================================================
* vcii_core.spice    voltage conveyor from Y to Z with gain bank
* =============================================================================
*
* YS is the boost amplifier's sense input, joined to Y at the top level.
* The stability bench opens it to inject its test signal. X is a port so
* that benches reach it by one name in the schematic and the drawn cell.
* XSINK, XSHIFT, FA, BTAIL and CS are named here so that benches probe them
* by one name in the schematic and in the extracted core. XF is X behind the
* servo's sense device, which sits beside the X strap so that the route to
* the servo loads XF and not X.

.include rgc_buffer.spice
.include boost_amp.spice
.include pmos_mirror.spice
.include sink_pair.spice
.include gain_bank.spice
.include fvf_buffer.spice

.subckt vcii_core Y YS Z X XF NSX VREF S1 S1B S2 S2B S3 S3B NB NC NCG PC VRY PSH NSH PBT PBF NBF NT PT VDD VSS

Xrgc    Y    G    D    CS   NCG  NT   PT   VDD  VSS     rgc_buffer
Xboost  VRY  YS   G    BTAIL PBT VDD VSS         boost_amp
Xmirror D    X    PC   VDD                   pmos_mirror
Xsinks  Y    X    XSINK NB  NC   VSS          sink_pair
Xbank   X    VREF S1   S1B  S2   S2B  S3  S3B  VSS        gain_bank
Xfvf    X    Z    XSHIFT FA VDD VSS PBF NBF  NC   PSH  NSH  fvf_buffer

* Servo sense
* Weak inversion on the gate line NSX, 2 MOhm at rest and saturating at
* 12.5 nA, with about 1 fF on X.
XMSX    X    NSX  XF   VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ the size of the servo's replica

.ends vcii_core
