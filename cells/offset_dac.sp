.include dac_ref.sp
.include dac_array.sp

.subckt offset_dac OUTP OUTN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF IBIAS VDD VSS

* UNIT MIRROR
XTRACK IBIAS VB VDD VSS dac_ref
XREF VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=32 ad=2.32 as=2.32 pd=20.6 ps=20.6  $ 32 unit fingers, so 40 uA gives 1.25 uA a unit at tt
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF keeps switching kickback and bias noise off the gates

* SWITCH DRIVERS
* Each bit drives its N-side switch through one inverter and its P-side switch through two.
XDN0N BB0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, the largest load is 16 um of switch gate
XDN0P BB0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP0N B0 BB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP0P B0 BB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN1N BB1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1P BB1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP1N B1 BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP1P B1 BB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN2N BB2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN2P BB2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP2N B2 BB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2P B2 BB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN3N BB3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN3P BB3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP3N B3 BB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP3P B3 BB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN4N BB4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN4P BB4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP4N B4 BB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP4P B4 BB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN5N BB5 CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN5P BB5 CODE5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP5N B5 BB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP5P B5 BB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HALF-STEP DRIVERS
* HALF high during the search puts the half-step cell on the N side.
XDHN H HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDHP H HALF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDHBN HB H VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDHBP HB H VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XARRAY OUTP OUTN B0 B1 B2 B3 B4 B5 BB0 BB1 BB2 BB3 BB4 BB5 H HB VB VDD VSS dac_array
.ends
