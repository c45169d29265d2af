* rx_tia shunt-feedback TIA
.subckt rx_tia in out fb vdd vss

* gain stages
xm1 n1 in s1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=15 ad=4.64 as=4.64 pd=4.64 ps=8.64  $ 1.5 times xm2 at 1.5 times its current, lowers the input noise for 7 fF more gate
xm2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ 0.85 mA at a 0.15 V overdrive, small gate keeps the stage poles above the loop crossover
xm3 out n2 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ as xm2

* drain loads
xrd1 vdd n1 vss sky130_fd_pr__res_high_po w=2.85 l=3.42  $ 533 ohm, two thirds of xrd2 so stage 1 sits at the same level
xrd2 vdd n2 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ 800 ohm, drops 0.7 V so each drain meets the next gate near 1.1 V
xrd3 vdd out vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ as xrd2, leaves the post-amplifier tail 0.4 V at ss_cold

* source resistors
xrs1 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.06  $ 133 ohm, two thirds of xrs2
xrs2 s2 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24  $ 200 ohm, holds the stage gain near 1.8 across corners
xrs3 s3 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24  $ as xrs2

* feedback
xrf fb in vss sky130_fd_pr__res_high_po w=1.41 l=7.47  $ Rf 2 kohm sets the transimpedance
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ 15 fF, its zero near 5 GHz adds phase at the loop crossover

* overload clamp
xmclamp in n2 fb fb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ limits the swing at 400 uA pk-pk, gate on n2 so it opens near 0.2 V of swing and stays off at 20 uA, well on fb

* wire
cw_in in vss 3f
cw_n1 n1 vss 3f
cw_n2 n2 vss 3f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_s3 s3 vss 2f
.ends rx_tia
