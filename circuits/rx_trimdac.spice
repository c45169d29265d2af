* rx_trimdac trim current DAC
.subckt rx_trimdac out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ibias_dac vdd vss

* reference input and copy
xpref ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L 4 puts the pin near 0.6 V, above what the rx_bias sink needs
xpcopy nbias ibias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 with xpref

* reference diode
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=44 mult=44 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 44 units, so one unit carries 4 uA / 44

* binary sinks
* Every sink is a multiple of one 0.5/8 unit rather than a wider device: the models shift the
* threshold of narrow devices by total width at the slow and fast corners, which broke the binary ratios.
xsink0 tail0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one unit
xsink1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2 units
xsink2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4 units
xsink3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 8 units
xsink4 tail4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 16 units
xsink5 tail5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 32 units
xsink6 tail6 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 64 units
xsink7 tail7 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=128 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 128 units
xsink8 tail8 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=256 mult=256 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 256 units

* steering switches, to the sum or to the dump at vdd
xon0 sum c0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xoff0 vdd cb0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xon1 sum c1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xoff1 vdd cb1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xon2 sum c2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xoff2 vdd cb2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xon3 sum c3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xoff3 vdd cb3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xon4 sum c4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xoff4 vdd cb4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xon5 sum c5 tail5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xoff5 vdd cb5 tail5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xon6 sum c6 tail6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 6 uA with little drop
xoff6 vdd cb6 tail6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xon6
xon7 sum c7 tail7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12 uA with little drop
xoff7 vdd cb7 tail7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xon7
xon8 sum c8 tail8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 23 uA with little drop
xoff8 vdd cb8 tail8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xon8

* sign: sink straight from out, or source through the mirror
xsink out c9 sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long and narrow, so its low gm and the sum node capacitance filter the sinks' noise, while sum stays above 0.45 V
xsource mirror c9b sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ short, so it drops little below the degenerated mirror and the sinks keep their headroom
xrdiode vdd sdiode vss sky130_fd_pr__res_high_po w=1.41 l=13.1  $ about 3.3 kohm, 0.15 V at full scale, cuts the mirror's noise current
xpdiode mirror mirror sdiode vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16  $ regular threshold keeps its drain near xpout's at a few LSB, wide so the degeneration fits at 1.71 V
xpoff mirror c9b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the mirror off while sinking
xrout vdd sout vss sky130_fd_pr__res_high_po w=1.41 l=13.1  $ as xrdiode
xpout out mirror sout vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16  $ 1:1 with xpdiode, two fingers halve the drain on out

* complementary drives
xinvp0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp4 cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp5 cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp6 cb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn6 cb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp7 cb7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn7 cb7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp8 cb8 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn8 cb8 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvp9 c9b c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinvn9 c9b c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter

* wire loads
cw_nbias nbias vss 20f  $ wire, gate line across the sink array
cw_sum sum vss 10f  $ wire, summing bus
cw_mirror mirror vss 3f  $ wire
cw_sdiode sdiode vss 2f  $ wire
cw_sout sout vss 2f  $ wire
cw_tail0 tail0 vss 1f  $ wire
cw_tail1 tail1 vss 1f  $ wire
cw_tail2 tail2 vss 1f  $ wire
cw_tail3 tail3 vss 1f  $ wire
cw_tail4 tail4 vss 2f  $ wire
cw_tail5 tail5 vss 2f  $ wire
cw_tail6 tail6 vss 3f  $ wire
cw_tail7 tail7 vss 4f  $ wire
cw_tail8 tail8 vss 6f  $ wire
cw_cb0 cb0 vss 1f  $ wire
cw_cb1 cb1 vss 1f  $ wire
cw_cb2 cb2 vss 1f  $ wire
cw_cb3 cb3 vss 1f  $ wire
cw_cb4 cb4 vss 1f  $ wire
cw_cb5 cb5 vss 1f  $ wire
cw_cb6 cb6 vss 1f  $ wire
cw_cb7 cb7 vss 1f  $ wire
cw_cb8 cb8 vss 1f  $ wire
cw_c9b c9b vss 1f  $ wire
.ends rx_trimdac
