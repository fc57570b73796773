* =============================================================================
* harness.inc    front end with its detector, references and load
* =============================================================================

.include spice/vcii_core.spice
.include spice/sahtia_top.spice
.include benches/detector.inc
.include benches/load.inc

* Pins, reference, detector and next stage around either front end
.subckt surroundings Y Z G1SRC G0SRC G1 G0 VREF F1 F2 cdet=320p

* Gain pins
Rg1   G1SRC G1   100
Rg0   G0SRC G0   100

* Reference voltage
Vref  vref0 0    0.5
Rref  vref0 VREF 10

* Detector, two fired cells and the rest
Xc1   Y  F1  sipm_cell
Xc2   Y  F2  sipm_cell
Cdet  Y  0   {cdet}

* Next stage
Xload Z  next_stage
.ends surroundings

.subckt harness VDD IREF Y Z G1SRC G0SRC F1 F2 cdet=320p
Xdut  VDD 0 Y Z VREF IREF G1 G0 SERVO  sahtia_top
Xenv  Y Z G1SRC G0SRC G1 G0 VREF F1 F2  surroundings cdet={cdet}
.ends harness

* The same front end with its two sense inputs brought out, YS of the boost
* amplifier and RTS of the shift amplifier, for the loop benches.
.subckt harness_open VDD IREF Y YS RT RTS Z G1SRC G0SRC cdet=320p
Xbias IREF VREF VDD 0 NB NC NCG PB PC VRY PSH NSH PBT PBF NBF NT PT RT RTS  bias_tree
Xdec  G1 G0 SEL1 SEL2 SEL3 VDD 0                                        gain_decode
Xdrv  G1 G0 SEL1 SEL2 SEL3 S1 S1B S2 S2B S3 S3B VDD 0                   switch_driver
Xsrv  SERVO XF VREF Y NSX SEL1 SEL2 SEL3 NB VDD 0                       baseline_servo
Xcore Y YS Z X XF NSX VREF S1 S1B S2 S2B S3 S3B NB NC NCG PC VRY PSH NSH PBT PBF NBF NT PT VDD 0  vcii_core
Xenv  Y Z G1SRC G0SRC G1 G0 VREF F1 F2  surroundings cdet={cdet}
.ends harness_open

* The front end with its SERVO pin driven through 1 kOhm, for the servo benches.
.subckt harness_servo VDD IREF Y Z G1SRC G0SRC SERVOSRC F1 F2 cdet=320p
Rsv   SERVOSRC SERVO 1k
Xdut  VDD 0 Y Z VREF IREF G1 G0 SERVO  sahtia_top
Xenv  Y Z G1SRC G0SRC G1 G0 VREF F1 F2  surroundings cdet={cdet}
.ends harness_servo

* The same with the servo's sense line opened between the core (XFC) and the
* servo (XFS), for the servo loop bench.
.subckt harness_loop VDD IREF Y Z G1SRC G0SRC SERVOSRC XFC XFS cdet=320p
Rsv   SERVOSRC SERVO 1k
Xbias IREF VREF VDD 0 NB NC NCG PB PC VRY PSH NSH PBT PBF NBF NT PT RT RT  bias_tree
Xdec  G1 G0 SEL1 SEL2 SEL3 VDD 0                                        gain_decode
Xdrv  G1 G0 SEL1 SEL2 SEL3 S1 S1B S2 S2B S3 S3B VDD 0                   switch_driver
Xsrv  SERVO XFS VREF Y NSX SEL1 SEL2 SEL3 NB VDD 0                      baseline_servo
Xcore Y Y Z X XFC NSX VREF S1 S1B S2 S2B S3 S3B NB NC NCG PC VRY PSH NSH PBT PBF NBF NT PT VDD 0  vcii_core
Xenv  Y Z G1SRC G0SRC G1 G0 VREF F1 F2  surroundings cdet={cdet}
.ends harness_loop
