* No subcircuit at all
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
