* cml_bias as drawn, with the bandgap loop broken at the base of XQF for the loop-gain test
.subckt bias_bandgap_open VBT GND VEE INJ

* bandgap core
XQ1 C1E B M VEE npn13G2 Nx=1
XQ2_1 C2E B E2 VEE npn13G2 Nx=1
XQ2_2 C2E B E2 VEE npn13G2 Nx=1
XQ2_3 C2E B E2 VEE npn13G2 Nx=1
XQ2_4 C2E B E2 VEE npn13G2 Nx=1
XQ2_5 C2E B E2 VEE npn13G2 Nx=1
XQ2_6 C2E B E2 VEE npn13G2 Nx=1
XQ2_7 C2E B E2 VEE npn13G2 Nx=1
XQ2_8 C2E B E2 VEE npn13G2 Nx=1
XR2 E2 M VEE rppd w=1u l=1.30u b=0
XR1 M VEE VEE rppd w=1u l=2.96u b=0

* cascodes and collector loads
XQ1C C1 B2 C1E VEE npn13G2 Nx=1
XQ2C C2 B2 C2E VEE npn13G2 Nx=1
XQCT GND GND CT VEE npn13G2 Nx=1
XRC1 CT C1 VEE rppd w=0.5u l=6.22u b=0
XRC2 CT C2 VEE rppd w=0.5u l=6.22u b=0

* error amplifier
* XQB1 returns its current through the CT diode to keep its Vce under 1.6 V when the pair is steered
XQB1 CT C1 BAE VEE npn13G2 Nx=1
XQB2 BA C2 BAE VEE npn13G2 Nx=1
XRBT BAE VEE VEE rppd w=0.75u l=8.81u b=0
XRBL GND BA VEE rppd w=0.5u l=12u b=0
* Miller compensation: the base-collector junctions of four npn13G2, emitter on base
XQM_1 C2 BA BA VEE npn13G2 Nx=1
XQM_2 C2 BA BA VEE npn13G2 Nx=1
XQM_3 C2 BA BA VEE npn13G2 Nx=1
XQM_4 C2 BA BA VEE npn13G2 Nx=1

* follower onto the core bases
* XRN holds XQF near 1 mA so that the stack current, which lands on B, moves its Vce less
XQF FC BAX B VEE npn13G2 Nx=1

* the 1 kH carries the operating point and is open from 1 MHz up, the 1 kF feeds the test signal
LBREAK BA BAX 1k
CINJ INJ BAX 1k
XQFC GND GND FCD VEE npn13G2 Nx=1
XRFC FCD FC VEE rppd w=2u l=2.4u b=0
XRN B VEE VEE rppd w=2u l=6.0u b=0

* level diodes
XRUP_1 GND S VEE rppd w=1u l=7.8u b=0
XRUP_2 GND S VEE rppd w=1u l=7.8u b=0
XQS2 S S B2 VEE npn13G2 Nx=1
XQS_1 B2 B2 B VEE npn13G2 Nx=1
XQS_2 B2 B2 B VEE npn13G2 Nx=1
XQS_3 B2 B2 B VEE npn13G2 Nx=1
XQS_4 B2 B2 B VEE npn13G2 Nx=1
XQS_5 B2 B2 B VEE npn13G2 Nx=1
XQS_6 B2 B2 B VEE npn13G2 Nx=1
XQS_7 B2 B2 B VEE npn13G2 Nx=1

* stack-current trim
* XRUP current and the stack Vbe rise with vdd. XQK takes a seventh of the stack current out of the
* replica, which cancels that rise to within about 1 % of the swing at tt.
XQK N B2 B VEE npn13G2 Nx=1

* tail replica at 0.25 mA
XRA S N VEE rppd w=1u l=5.2u b=0
XQDC N N DC VEE npn13G2 Nx=1
XQD DC VBT X VEE npn13G2 Nx=1
XR5 X VEE VEE rppd w=1u l=7.24u b=0

* base-current helper
XQH HC N VBT VEE npn13G2 Nx=1
XQHC GND GND HCD VEE npn13G2 Nx=1
XRHC HCD HC VEE rppd w=2u l=1.66u b=0
XRH VBT VEE VEE rppd w=1u l=8.4u b=0
.ends bias_bandgap_open
