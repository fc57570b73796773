* =============================================================================
* sahtia_top.spice    SiPM transimpedance front end, top level
* =============================================================================

.subckt sahtia_top VDD VSS Y Z VREF IREF G1 G0 SERVO

Xbias   IREF VREF VDD  VSS  NB   NC   NCG  PB   PC   VRY  PSH  NSH  PBT  PBF  NBF  NT  PT  RT  RT  bias_tree
Xdec    G1   G0   SEL1 SEL2 SEL3 VDD  VSS                                 gain_decode
Xdrv    G1   G0   SEL1 SEL2 SEL3 S1   S1B  S2   S2B  S3   S3B  VDD  VSS   switch_driver
Xcore   Y    Y    Z    X    XF   NSX  VREF S1   S1B  S2   S2B  S3   S3B  NB  NC  NCG  PC  VRY  PSH  NSH  PBT  PBF  NBF  NT  PT  VDD  VSS  vcii_core
Xservo  SERVO XF  VREF Y    NSX  SEL1 SEL2 SEL3 NB   VDD  VSS                                 baseline_servo

.ends sahtia_top
