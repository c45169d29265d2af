* A device that already carries a multiplier
.subckt cell in out vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=2
.ends cell
