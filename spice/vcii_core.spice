* =============================================================================
* vcii_core.spice    voltage conveyor from Y to Z with gain bank
* =============================================================================
*
* YS is the boost amplifier's sense input, joined to Y at the top level.
* The stability bench opens it to inject its test signal.

.subckt vcii_core Y YS Z VREF S1 S1B S2 S2B S3 S3B NB NC PB PC VRY PSH NSH PBT PBF NBF NT PT VDD VSS

Xrgc    Y    G    D    NT   PT   VDD  VSS     rgc_buffer
Xboost  VRY  YS   G    PBT  VDD  VSS         boost_amp
Xmirror D    X    PC   VDD                   pmos_mirror
Xsinks  Y    X    NB   NC   VSS              sink_pair
Xbank   X    VREF S1   S1B  S2   S2B  S3  S3B  VSS        gain_bank
Xfvf    X    Z    VDD  VSS  PBF  NBF  NC   PSH  NSH  fvf_buffer

.ends vcii_core
