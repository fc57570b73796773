* =============================================================================
* bias_tree.spice    bias lines of the front end from IREF
* =============================================================================

* RT is the top of Rgen and RTS the shift amplifier's sense input. The top
* level joins them, and the stability bench opens them to inject its signal.

.subckt bias_tree IREF VREF VDD VSS NB NC NCG PB PC VRY PSH NSH PBT PBF NBF NT PT RT RTS

* IREF diode, 20 uA
XRNB  IREF NB   VSS  sky130_fd_pr__res_high_po w=1.41 l=3.1                                           $ 1 kOhm from the pin
XMN0  NB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=15  l=1.5 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32   $ NB unit is 10 uA per 7.5 um at L = 1.5 um
XCNB  NB   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 3.6 pF in two tiles, holds the Y and X sinks
XCNB2 NB   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PB line
XMN1  PB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one NB unit, 10 uA
XMP1  PB   PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=10  l=1   nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ PB unit is 10 uA per 10 um at L = 1 um
XCPB  PB   VDD  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 1.8 pF

* Own lines for the boost tail and the follower
* Z and the boost tail swing, and their devices' drain capacitance kicks any
* gate line they share. A kicked NB moves the Y sink and closes a loop from Z
* back to Y, so these stages get lines of their own, and every line is
* decoupled.

* PBT line
XMN10 PBT  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=10.5 l=1.5 nf=1 ad=3.05 as=3.05 pd=21.58 ps=21.58  $ 14 uA, a boost tail of 590 uA
XMP10 PBT  PBT  VDD  VDD  sky130_fd_pr__pfet_01v8 w=10  l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ PBT unit, 10 uA per 10 um at L = 0.5 um
XCPBT PBT  VDD  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 1.8 pF
XMCPB VDD  PBT  VDD  VDD  sky130_fd_pr__pfet_01v8 w=60  l=20  nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.32   $ 10 pF gate capacitor, PBT must follow VDD at 10 MHz or the tail ripples

* PBF line
XMN11 PBF  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ 10 uA
XMP11 PBF  PBF  VDD  VDD  sky130_fd_pr__pfet_01v8 w=10  l=1   nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ one PB unit
XCPBF PBF  VDD  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 1.8 pF

* NBF line
XMP12 NBF  PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=10  l=1   nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ 10 uA
XMN12 NBF  NBF  VSS  VSS  sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ one NB unit
XCNBF NBF  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 1.8 pF

* PC line
XMN2  PC   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ 10 uA
XMP2  PC   PC   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5 l=1   nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ weak diode puts PC about 0.2 V below a PB-density gate

* NCG line
XMP13 NCG  PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=10  l=1   nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ 10 uA
XMN13 NCG  NCG  ncgs VSS  sky130_fd_pr__nfet_01v8 w=5.33 l=0.3 nf=1 ad=1.55 as=1.55 pd=11.24 ps=11.24   $ common-gate cascode density
XMCNG VSS  NCG  VSS  VSS  sky130_fd_pr__nfet_01v8 w=25  l=20  nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58    $ 4 pF gate capacitor, D kicks NCG through the cascode gate
XRNGA ncgs ng1  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5                                          $ eight 5 kOhm units, 0.40 V at 10 uA
XRNGB ng1  ng2  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRNGC ng2  ng3  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRNGD ng3  ng4  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRNGE ng4  ng5  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRNGF ng5  ng6  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRNGG ng6  ng7  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRNGH ng7  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5

* Boost reference and NC line
* One current sets both the Y level and the X sink's drain level, so a
* mismatch of their sources no longer steps the X current.
XMP4  NC   PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=10  l=1   nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ 10 uA
XMN3  NC   NC   vry0 VSS  sky130_fd_pr__nfet_01v8 w=5   l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ cascode density, 10 uA per 5 um
XRRYA vry0 ry1  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5                                          $ five 5 kOhm units, 0.25 V at 10 uA
XRRYB ry1  ry2  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRRYC ry2  ry3  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRRYD ry3  ry4  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRRYE ry4  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRF   vry0 VRY  VSS  sky130_fd_pr__res_high_po w=0.35 l=49.5                                         $ 50 kOhm filter, 0.35 um is the narrowest drawn width
XCF1  VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 21.6 pF in twelve tiles, corner near 150 kHz
XCF2  VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3  VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4  VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5  VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF6  VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF7  VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF8  VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF9  VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF10 VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF11 VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF12 VRY  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Shift current generator
* The amplifier forces VREF across Rgen, so the shift voltage in fvf_buffer is a resistor ratio times VREF.
XMP5  tail PB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=10  l=1   nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ 10 uA tail
XMP6  PSH  VREF tail tail sky130_fd_pr__pfet_01v8 w=10  l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16    $ short, so the tail source keeps its drain-source voltage at ss
XMP7  dg   RTS  tail tail sky130_fd_pr__pfet_01v8 w=10  l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16    $ pair
XMN6  PSH  dg   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ mirror load
XMN7  dg   dg   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ mirror load
XMP8  RT   PSH  VDD  VDD  sky130_fd_pr__pfet_01v8 w=40  l=4   nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74     $ shift-source density
XRGA  RT   RG1  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5                                          $ five 5 kOhm units, 20 uA at VREF, the unit of the shift resistor
XRGB  RG1  RG2  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRGC  RG2  RG3  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRGD  RG3  RG4  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRGE  RG4  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XCC   PSH  VDD  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                 $ dominant pole of the shift loop
XCC2  RT   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                   $ keeps the Rgen node quiet

* NSH copy
XMP9  NSH  PSH  VDD  VDD  sky130_fd_pr__pfet_01v8 w=40  l=4   nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74     $ same branch copy, 20 uA
XMN9C NSH  NC   nshd VSS  sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16     $ cascode, drain of XMN9 at 0.25 V as in the sink at X
XMN9  nshd NSH  VSS  VSS  sky130_fd_pr__nfet_01v8 w=30  l=3   nf=4 ad=4.35 as=6.53 pd=31.16 ps=46.74    $ shift-sink density, WL of 90 um2 for the X offset

* Common-gate boost current
* A beta multiplier whose current rises with temperature, as the common-gate
* gm falls. NT and PT carry it to the core.
* Each unit is the size of its copy in the core, so the copies are 1:1 and
* their mismatch, not a small unit's, sets the boost current's share of the
* X offset.
XMBA  NT   NT   VSS  VSS  sky130_fd_pr__nfet_01v8 w=216 l=3   nf=8 ad=31.32 as=39.15 pd=217.16 ps=271.45 $ NT unit, the size of its copy at Y, 115 uA at tt
XMBB  PT   NT   nbs  VSS  sky130_fd_pr__nfet_01v8 w=864 l=3   nf=32 ad=125.28 as=133.11 pd=868.64 ps=922.93 $ four units
XRBSA nbs  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5                                          $ nine 5 kOhm units in parallel set the current
XRBSB nbs  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRBSC nbs  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRBSD nbs  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRBSE nbs  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRBSF nbs  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRBSG nbs  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRBSH nbs  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRBSI nbs  VSS  VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XMBC  NT   PT   VDD  VDD  sky130_fd_pr__pfet_01v8 w=299.5 l=4  nf=16 ad=43.43 as=48.85 pd=305.8 ps=344.03 $ 3.4% over XMBD, nulls the DC current at X
XMBD  PT   PT   VDD  VDD  sky130_fd_pr__pfet_01v8 w=288 l=4   nf=16 ad=41.76 as=46.98 pd=294.32 ps=331.11 $ PT unit, the size of its copy at the mirror input
XCNT  NT   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 1.8 pF
XCPT  PT   VDD  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                 $ 1.8 pF

* Boost current start-up
* With no current NT sits at VSS, su is pulled high and XMSU draws
* current out of the PMOS gates. Once NT rises XMSS pulls su low.
XMSP  su   VSS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=20  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ weak pull-up, under 1 uA
XMSS  su   NT   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSU  PT   su   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads, estimated
Cw1 NB  VSS 20f
Cw2 PB  VSS 20f
Cw3 NC  VSS 10f
Cw12 NCG VSS 10f
Cw4 PC  VSS 10f
Cw5 PSH VSS 15f
Cw6 NSH VSS 15f
Cw7 PBT VSS 10f
Cw8 PBF VSS 10f
Cw9 NBF VSS 10f
Cw10 NT VSS 10f
Cw11 PT VSS 10f

.ends bias_tree
