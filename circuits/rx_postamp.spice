* rx_postamp differential post-amplifier
.subckt rx_postamp inp inn outp outn vbn vdd vss

* input pair, lvt for headroom over the tail
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9

* tail, 10 times the bias reference
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275

* loads, 400 ohm
xrl1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25

* wire
cw_tail tail vss 4f
.ends rx_postamp
