* Three fingers of one transistor (the middle one with drain and source the other way), a fourth
* device on other nets, a shorted dummy, two resistor strips in parallel and a capacitor
.subckt cell in out vdd vss
X0 out in mid vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.6 ps=4.2 w=2.5 l=0.15
X1 mid in out vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.3 ps=2.9 w=2.5 l=0.15
X2 out in mid vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.9 as=0.4 ps=2.8 w=2.5 l=0.15
X3 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X5 vdd out vss sky130_fd_pr__res_high_po_1p41 l=3
X6 vdd out vss sky130_fd_pr__res_high_po_1p41 l=3
C0 out vss 1.5f
.ends cell
