* rx_postamp differential post-amplifier
.subckt rx_postamp inp inn outp outn vbn vdd vss

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9  $ lvt keeps the tail above 0.3 V from a 1.05 V input, 48 um keeps the TIA load near 40 fF
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9  $ as xm1

* tail
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=250 l=1 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275  $ ten times the bias diode for 0.5 mA, long channel for a high tail impedance

* loads
xrl1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25  $ 400 ohm for a gain near 1.5 and a 3 GHz pole into 130 fF
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25  $ as xrl1

* wire
cw_tail tail vss 4f
.ends rx_postamp
