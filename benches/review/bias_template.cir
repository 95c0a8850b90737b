* replica-loop bias drawn to the template's resistor rule, with an ideal reference
.subckt bias_template VBT GND VEE

* swing reference
* VREF is ideal: no reference fits one rail-ended short rppd per node
VREF GND REF dc 0.3

* replica of a 0.5 mA cml_lat, data high, clock high
XRREP GND REP VEE rppd w=1u l=2.065u b=0
XQPASS REP GND NPASS VEE npn13G2 Nx=1
XQCLK NPASS NPASS NTAIL VEE npn13G2 Nx=1
XQTAIL NTAIL VBT NTAILE VEE npn13G2 Nx=1
XRTAIL NTAILE VEE VEE rppd w=1u l=3.62u b=0

* error amplifier
XQA1 A1 REP AE VEE npn13G2 Nx=1
XQA2 A2 REF AE VEE npn13G2 Nx=1
XQAD AE AE AED VEE npn13G2 Nx=1
XQAT AED VBT AEE VEE npn13G2 Nx=1
XRAT AEE VEE VEE rppd w=1u l=3.62u b=0
XRA1 GND A1 VEE rppd w=0.5u l=2.065u b=0
XRA2 GND A2 VEE rppd w=0.5u l=2.065u b=0

* output followers
XQF GND A2 BO VEE npn13G2 Nx=1
XQFD BO BO BOD VEE npn13G2 Nx=1
XQFS BOD VBT BOE VEE npn13G2 Nx=1
XRFS BOE VEE VEE rppd w=0.5u l=3.62u b=0
XQO OC BO VBT VEE npn13G2 Nx=1
XQOC GND GND OC VEE npn13G2 Nx=1

* pull-down
XQPD VBT VBT PDE VEE npn13G2 Nx=1
XRPD PDE VEE VEE rppd w=1u l=3.62u b=0
.ends bias_template
