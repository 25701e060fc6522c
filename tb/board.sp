.subckt board RF G S
* Off-chip parts between the 50 ohm RF source and the LNA pads. Each coil is a lumped L with
* the series R that gives its Q at 915 MHz.
.param lg=25n ls=2n
CDC RF N1 100p
LG N1 N2 {lg}
RLG N2 G {2*3.14159265*915e6*lg/30}
CPAD G 0 0.25p
LS S N3 {ls}
RLS N3 0 {2*3.14159265*915e6*ls/20}
.ends
