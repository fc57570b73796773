* =============================================================================
* gain_bank.spice    tapped res_high_po gain string with tap switches
* =============================================================================

.subckt gain_bank X VREF S1 S1B S2 S2B S3 S3B VDD VSS

* -----------------------------------------------------------------------------
* Resistor string
* -----------------------------------------------------------------------------
* Units of one width, about 2 kOhm each, in one row with end dummies in the
* layout. Lengths are trimmed so that the closed switch and the 10 Ohm VREF
* source are absorbed at every code.

XR1  X   T1   VSS sky130_fd_pr__res_high_po w=1.41 l=7.34  $ 2k less switch and VREF source
XR2  T1  T2   VSS sky130_fd_pr__res_high_po w=1.41 l=7.48  $ 2k plus S1 less S2
XR3A T2  N3   VSS sky130_fd_pr__res_high_po w=1.41 l=7.48  $ 4k in two units
XR3B N3  T3   VSS sky130_fd_pr__res_high_po w=1.41 l=7.48
XR4A T3  N4A  VSS sky130_fd_pr__res_high_po w=1.41 l=7.50  $ 8k plus S3 in four units
XR4B N4A N4B  VSS sky130_fd_pr__res_high_po w=1.41 l=7.50
XR4C N4B N4C  VSS sky130_fd_pr__res_high_po w=1.41 l=7.50
XR4D N4C VREF VSS sky130_fd_pr__res_high_po w=1.41 l=7.50

* -----------------------------------------------------------------------------
* Tap switches
* -----------------------------------------------------------------------------
* The taps sit near 0.5 V, where only the NMOS half conducts. The tap is on
* the inner drain stripes to keep its junction load low.

XMN1 T1 S1 VREF VSS sky130_fd_pr__nfet_01v8 w=55 l=0.15 nf=10 ad=7.98 as=9.57 pd=57.9 ps=69.48  $ 22 Ohm at tt, 1.1% of 2k
XMN2 T2 S2 VREF VSS sky130_fd_pr__nfet_01v8 w=55 l=0.15 nf=10 ad=7.98 as=9.57 pd=57.9 ps=69.48
XMN3 T3 S3 VREF VSS sky130_fd_pr__nfet_01v8 w=55 l=0.15 nf=10 ad=7.98 as=9.57 pd=57.9 ps=69.48

XMP1 T1 S1B VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off at 0.5 V, kept small
XMP2 T2 S2B VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 T3 S3B VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Charge cancelling dummies
* -----------------------------------------------------------------------------
* Half-size devices on the complement gate, both ends on the tap. They take
* back the channel and overlap charge that each switch gives to its tap.
* The cancellation depends on the decoder edges, which are matched to
* these devices.

XMND1 T1 S1B T1 VSS sky130_fd_pr__nfet_01v8 w=27.5 l=0.15 nf=5 ad=4.79 as=4.79 pd=34.74 ps=34.74  $ half of XMN1
XMND2 T2 S2B T2 VSS sky130_fd_pr__nfet_01v8 w=27.5 l=0.15 nf=5 ad=4.79 as=4.79 pd=34.74 ps=34.74
XMND3 T3 S3B T3 VSS sky130_fd_pr__nfet_01v8 w=27.5 l=0.15 nf=5 ad=4.79 as=4.79 pd=34.74 ps=34.74

XMPD1 T1 S1 T1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XMP1
XMPD2 T2 S2 T2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD3 T3 S3 T3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Wiring (estimated)
* -----------------------------------------------------------------------------

CwX    X    VSS 8f
CwT1   T1   VSS 4f
CwT2   T2   VSS 4f
CwT3   T3   VSS 4f
CwVREF VREF VSS 10f

.ends gain_bank
