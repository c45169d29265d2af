* rx_bias reference mirror
.subckt rx_bias ibias vbn_post ibias_dac gl glb vdd vss

* reference diode
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7  $ takes the 50 uA bench current, one tenth of the post-amplifier tail

* DAC reference sink
xmdac ibias_dac ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 uA, long channel so the current holds down to 0.3 V at the pin

* tail bias filter
xrbias ibias vbn_post vss sky130_fd_pr__res_high_po w=0.69 l=10  $ about 5 kohm, with the tail gate it keeps the 50 uA node quiet

* low range DAC reference, seven more units
* The switch is in the drain, so its drop costs a few millivolts of the pin's room and no current.
xmdacl dacl ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ seven units of xmdac, 32 uA with it in the low range
xsdacl ibias_dac gl dacl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drops about 5 mV at 28 uA and ss_cold
.ends rx_bias
