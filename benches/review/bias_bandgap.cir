* Brokaw-bandgap bias; nine of its rppd have no rail end or are longer than the template's bands
.subckt bias_bandgap VBT GND VEE

* bandgap core
XQ1 C1E B M VEE npn13G2 Nx=1
XQ2 C2E B E2 VEE npn13G2 Nx=8
XR2 E2 M VEE rppd w=1u l=1.257u b=0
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
XRBT BAE VEE VEE rppd w=0.5u l=5.83u b=0
XRBL GND BA VEE rppd w=0.5u l=12u b=0

* follower onto the core bases
XQF FC BA B VEE npn13G2 Nx=1
XQFC GND GND FCD VEE npn13G2 Nx=1
XRFC FCD FC VEE rppd w=1u l=2.45u b=0
XRN B VEE VEE rppd w=2u l=7.3u b=0

* one vbe above the core
* XRUP also sets the XQS current, so VBT moves by about 10 mV over the vdd range
XRUP GND B2 VEE rppd w=2u l=6.4u b=0
XQS B2 B2 B VEE npn13G2 Nx=1

* tail replica, vbt = vbe + 0.5 V
XRA B2 VBT VEE rppd w=2u l=3.97u b=0
XQD VBT VBT X VEE npn13G2 Nx=2
XR5A X VEE VEE rppd w=1u l=3.62u b=0
XR5B X VEE VEE rppd w=1u l=3.62u b=0
.ends bias_bandgap
