* =============================================================================
* gain_bank.spice    tapped res_high_po gain string with tap switches
* =============================================================================

.subckt gain_bank X VREF S1 S1B S2 S2B S3 S3B VSS

* -----------------------------------------------------------------------------
* Resistor string
* -----------------------------------------------------------------------------
* Segments of about 2 kOhm, in one row with end dummies in the layout.
* Lengths are trimmed so that V(Z)/I(Y) sits 2% below 2, 4, 8 and 16 kOhm at
* tt, with the closed switch, the 10 Ohm VREF source and alpha times beta
* absorbed. That centres the window between slow_hot (resistors high, +17%
* with mismatch) and fast_hot (low).

XR1A X   N1   VSS sky130_fd_pr__res_high_po w=2.85 l=7.52   $ code 00 string, two segments at twice the width for the code 00 mismatch
XR1B N1  T1   VSS sky130_fd_pr__res_high_po w=2.85 l=7.52
XR2  T1  T2   VSS sky130_fd_pr__res_high_po w=1.41 l=7.77   $ code 01
XR3A T2  N3   VSS sky130_fd_pr__res_high_po w=1.41 l=7.824  $ code 10, two units
XR3B N3  T3   VSS sky130_fd_pr__res_high_po w=1.41 l=7.824
XR4A T3  N4A  VSS sky130_fd_pr__res_high_po w=1.41 l=7.969  $ code 11, four units
XR4B N4A N4B  VSS sky130_fd_pr__res_high_po w=1.41 l=7.969
XR4C N4B N4C  VSS sky130_fd_pr__res_high_po w=1.41 l=7.969
XR4D N4C VREF VSS sky130_fd_pr__res_high_po w=1.41 l=7.969

* -----------------------------------------------------------------------------
* Tap switches
* -----------------------------------------------------------------------------
* The taps sit near 0.5 V, where a PMOS half would not conduct (20 MOhm at
* tt), so each switch is an NMOS alone and X carries less junction load.

XMN1 T1 S1 VREF VSS sky130_fd_pr__nfet_01v8 w=27.5 l=0.15 nf=5 ad=4.79 as=4.79 pd=34.74 ps=34.74  $ 44 Ohm at tt, absorbed in the string
XMN2 T2 S2 VREF VSS sky130_fd_pr__nfet_01v8 w=27.5 l=0.15 nf=5 ad=4.79 as=4.79 pd=34.74 ps=34.74
XMN3 T3 S3 VREF VSS sky130_fd_pr__nfet_01v8 w=27.5 l=0.15 nf=5 ad=4.79 as=4.79 pd=34.74 ps=34.74

* -----------------------------------------------------------------------------
* Charge cancelling dummies
* -----------------------------------------------------------------------------
* Half-size NMOS on the complement gate, both ends on the tap. They take
* back the channel and overlap charge that each switch gives to its tap.
* The cancellation depends on the decoder edges, which are matched to
* these devices.

XMND1 T1 S1B T1 VSS sky130_fd_pr__nfet_01v8 w=13.75 l=0.15 nf=3 ad=2.66 as=2.66 pd=19.74 ps=19.74  $ half of XMN1
XMND2 T2 S2B T2 VSS sky130_fd_pr__nfet_01v8 w=13.75 l=0.15 nf=3 ad=2.66 as=2.66 pd=19.74 ps=19.74
XMND3 T3 S3B T3 VSS sky130_fd_pr__nfet_01v8 w=13.75 l=0.15 nf=3 ad=2.66 as=2.66 pd=19.74 ps=19.74

.ends gain_bank
