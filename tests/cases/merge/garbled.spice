* A device line with no kit model
.subckt cell in out vss
X0 out in vss vss nfet w=2.5 l=0.15
.ends cell
