* =============================================================================
* baseline_servo.spice    integrator that holds the mean of X at VREF
* =============================================================================

* XF is X behind the sense device in the core, whose gate line NSX is set
* here. The servo sources the DC current into Y that the detector and the
* mismatch of the pairs draw, so the common gate keeps its rest current.

.subckt baseline_servo SERVO XF VREF Y NSX SEL1 SEL2 SEL3 NB VDD VSS

* -----------------------------------------------------------------------------
* Pin and mode logic
* -----------------------------------------------------------------------------

* Pin pull-down
* Its gate is on NB, so it is a 50 nA source and an open pin reads low.
XMPD   SERVO NB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ W/L of 1/200 of an NB unit

* SERVO buffer
XMBAP  svn   SERVO VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBAN  svn   SERVO VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBBP  sv    svn   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBBN  sv    svn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Code select complements
XMQ1P  sel1n SEL1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQ1N  sel1n SEL1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQ2P  sel2n SEL2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQ2N  sel2n SEL2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQ3P  sel3n SEL3  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMQ3N  sel3n SEL3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Servo bias line PSV
* -----------------------------------------------------------------------------

XMB0   psvn  NB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1.5  ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 2 uA, W/L of 1/5 of an NB unit
XMB0S  psv   sv    psvn VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58     $ off with the servo
XMPSV  psv   psv   VDD  VDD  sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 1 uA per unit W/L, as the PB line
XMPSO  psv   sv    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42     $ holds PSV at VDD when off

* -----------------------------------------------------------------------------
* Integrator tail, scaled with the gain code
* -----------------------------------------------------------------------------
* Sixteen units of W/L 1/20 in series carry 3.1 nA at code 11. Bypass
* switches shorten the stack to 8, 4 and 2 units at codes 10, 01 and 00,
* so the tail, and the integrator gm with it, goes as one over the gain
* resistor and the loop's unity-gain frequency stays put.

XMTE   t0    svn   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58     $ tail off with the servo
XMT1   t1    psv   t0   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2   t2    psv   t1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3   t3    psv   t2   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4   t4    psv   t3   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5   t5    psv   t4   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6   t6    psv   t5   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7   t7    psv   t6   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT8   t8    psv   t7   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT9   t9    psv   t8   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT10  t10   psv   t9   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT11  t11   psv   t10  VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT12  t12   psv   t11  VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT13  t13   psv   t12  VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT14  t14   psv   t13  VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT15  t15   psv   t14  VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT16  tail  psv   t15  VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stack bypasses
XMBA1  t8    sel1n t0   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42     $ eight units out at codes 00, 01 and 10
XMBA2  t8    sel2n t0   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBA3  t8    sel3n t0   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBB1  t12   sel1n t8   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42     $ four more at codes 00 and 01
XMBB2  t12   sel2n t8   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBC1  t14   sel1n t12  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42     $ two more at code 00

* Fast acquire
* Two units in parallel add 100 nA to the tail while the timer runs, 33
* times the code 11 tail and 5 times the code 00 tail. XMAG fades the
* current out over about 0.1 ms as the timer ramp nears VDD, because a
* sudden stop leaves the load's gate charge on VC as a 12 mV step at X.
XMAE   ae    svn   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58     $ off with the servo
XMAG   a0    ct    ae   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58     $ fades out as the timer ramp nears VDD
XMA1   tail  psv   a0   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2   tail  psv   a0   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Transconductor
* -----------------------------------------------------------------------------
* WL of 64 um2 in the pair and 72 um2 in the load for an offset under 1 mV,
* since this offset is the X offset in servo mode. The output rises with XF.
* Each load device sits under a wide device on the same gate (a self
* cascode). That raises the gain about five times and takes the systematic
* offset at tt from 2.4 to 0.4 mV.

XMI1   d1    XF    tail VDD  sky130_fd_pr__pfet_01v8 w=8    l=8    nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMI2   vc    VF    tail VDD  sky130_fd_pr__pfet_01v8 w=8    l=8    nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XML1   d1l   d1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=6    l=12   nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XML2   d2l   d1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=6    l=12   nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLC1  d1    d1    d1l  VSS  sky130_fd_pr__nfet_01v8 w=15   l=1    nf=2 ad=2.175 as=4.35 pd=17.18 ps=34.36 $ 30 times the W/L of the load
XMLC2  vc    d1    d2l  VSS  sky130_fd_pr__nfet_01v8 w=15   l=1    nf=2 ad=2.175 as=4.35 pd=17.18 ps=34.36

* Integrating capacitor
* PMOS in accumulation, its well on VSS, so VC is referred to ground and
* the capacitance holds over the 0.6 to 1.2 V that VC spans.
XMC1   VSS   vc    VSS  VSS  sky130_fd_pr__pfet_01v8 w=40   l=12   nf=4 ad=2.9 as=5.8 pd=42.9 ps=85.8   $ 10 pF in three
XMC2   VSS   vc    VSS  VSS  sky130_fd_pr__pfet_01v8 w=40   l=12   nf=4 ad=2.9 as=5.8 pd=42.9 ps=85.8
XMC3   VSS   vc    VSS  VSS  sky130_fd_pr__pfet_01v8 w=20   l=12   nf=2 ad=1.45 as=2.9 pd=21.45 ps=42.9

* Hold switch
XMHN   ag    sv    vc   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP   ag    svn   vc   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD   ag    svn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42     $ actuator off

* -----------------------------------------------------------------------------
* Actuator and fixed sink at Y
* -----------------------------------------------------------------------------
* The actuator is an NMOS with 7.5 kOhm of source degeneration, whose drain
* current a PMOS mirror sources into Y. The degeneration is res_high_po,
* like the gain string, so the loop gain follows their ratio.

XMVI   pg    ag    vs   VSS  sky130_fd_pr__nfet_01v8 w=40   l=1    nf=4 ad=5.8 as=8.7 pd=45.16 ps=67.74 $ low VGS, so VC stays below the pair's ceiling hot
XRSA   vs    vs1   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5                                       $ three 5 kOhm units, 7.5 kOhm
XRSB   vs1   VSS   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XRSC   vs1   VSS   VSS  sky130_fd_pr__res_high_po w=1.41 l=20.5
XMAD   pg    pg    VDD  VDD  sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8 $ 80 um2 for low flicker at Y, W/L 80 for headroom
XMAO   Y     pg    VDD  VDD  sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8
XMAU   pg    sv    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42     $ mirror off

XMFS   Y     nsk   VSS  VSS  sky130_fd_pr__nfet_01v8 w=12   l=3    nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 $ 8 uA, W/L of 4/5 of an NB unit
XMFP   nsk   sv    NB   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFD   nsk   svn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42     $ sink off

* -----------------------------------------------------------------------------
* Sense bias and the VREF sense device
* -----------------------------------------------------------------------------
* The replica diode carries 12.5 nA from VREF's level, so the core's sense
* device, at the same size and level, has 2 MOhm of small-signal resistance
* and saturates at 12.5 nA when a pulse lifts X.

XMSP1  s1    psv   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2  s2    psv   s1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP3  s3    psv   s2   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP4  NSX   psv   s3   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR   NSX   NSX   VREF VSS  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58     $ replica of the core's XMSX
XMSV   VF    NSX   VREF VSS  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58     $ matches the sense at X

* -----------------------------------------------------------------------------
* Acquire timer
* -----------------------------------------------------------------------------
* After SERVO rises, or after power-up with SERVO high, 6 nA charges 4 pF
* towards VDD, and the fast acquire fades out between about 0.6 and 0.8 ms.
* SERVO low empties the capacitor.

XMKP1  k1    psv   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP2  k2    psv   k1   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP3  k3    psv   k2   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP4  k4    psv   k3   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP5  k5    psv   k4   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP6  k6    psv   k5   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP7  k7    psv   k6   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP8  ct    psv   k7   VDD  sky130_fd_pr__pfet_01v8 w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKC   VSS   ct    VSS  VSS  sky130_fd_pr__nfet_01v8 w=24   l=20   nf=2 ad=3.48 as=6.96 pd=27.16 ps=54.32  $ 4 pF
XMKR   ct    svn   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Wiring (estimated)
* -----------------------------------------------------------------------------

CwXF   XF    VSS  20f    $ route from the core
CwVF   VF    VSS  5f
CwY    Y     VSS  20f    $ route to the core's Y port
CwNSX  NSX   VSS  20f
CwVC   vc    VSS  5f
CwAG   ag    VSS  3f
CwPG   pg    VSS  5f
CwNSK  nsk   VSS  3f
CwPSV  psv   VSS  10f
CwTAIL tail  VSS  3f
CwCT   ct    VSS  3f
CwD1   d1    VSS  3f
CwAE   ae    VSS  2f
CwSV   sv    VSS  5f
CwSVN  svn   VSS  5f
CwSRV  SERVO VSS  5f

.ends baseline_servo
