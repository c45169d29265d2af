* rx_bias reference mirror
.subckt rx_bias ibias vbn_post ibias_dac vdd vss

* reference diode
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7  $ takes the 50 uA bench current, one tenth of the post-amplifier tail

* DAC reference sink
xmdac ibias_dac ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 uA, long channel so the current holds down to 0.3 V at the pin

* tail bias filter
xrbias ibias vbn_post vss sky130_fd_pr__res_high_po w=0.69 l=10  $ about 5 kohm, with the tail gate it keeps the 50 uA node quiet
.ends rx_bias
