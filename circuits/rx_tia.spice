* rx_tia shunt-feedback TIA
.subckt rx_tia in out fb gl glb vdd vss

* gain stages, two units each for the common-centroid core
xm1a n1 in s1 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.475 as=3.2 pd=1.98 ps=7.56  $ 1.5 times xm2 at 1.5 times its current, lowers the input noise for 7 fF more gate
xm1b n1 in s1 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.475 as=3.2 pd=1.98 ps=7.56  $ second unit of xm1
xm2a n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.65 as=2.375 pd=1.32 ps=6.9  $ 0.85 mA at a 0.15 V overdrive, small gate keeps the stage poles above the loop crossover
xm2b n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.65 as=2.375 pd=1.32 ps=6.9  $ second unit of xm2
xm3a out n2 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.65 as=2.375 pd=1.32 ps=6.9  $ as xm2
xm3b out n2 s3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.65 as=2.375 pd=1.32 ps=6.9  $ second unit of xm3

* drain loads, two parallel strips each
xrd1a vdd n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.42  $ 523 ohm with xrd1b, two thirds of xrd2 so stage 1 sits at the same level
xrd1b vdd n1 vss sky130_fd_pr__res_high_po w=1.41 l=3.42  $ second strip of xrd1
xrd2a vdd n2 vss sky130_fd_pr__res_high_po w=1.41 l=5.77  $ 788 ohm with xrd2b, drops 0.7 V so each drain meets the next gate near 1.1 V
xrd2b vdd n2 vss sky130_fd_pr__res_high_po w=1.41 l=5.77  $ second strip of xrd2
xrd3a vdd out vss sky130_fd_pr__res_high_po w=1.41 l=5.77  $ as xrd2, leaves the post-amplifier tail 0.4 V at ss_cold
xrd3b vdd out vss sky130_fd_pr__res_high_po w=1.41 l=5.77  $ second strip of xrd3

* source resistors, two parallel strips each
xrs1a s1 vss vss sky130_fd_pr__res_high_po w=2.85 l=1.08  $ 131 ohm with xrs1b, two thirds of xrs2
xrs1b s1 vss vss sky130_fd_pr__res_high_po w=2.85 l=1.08  $ second strip of xrs1
xrs2a s2 vss vss sky130_fd_pr__res_high_po w=2.85 l=2.25  $ 197 ohm with xrs2b, holds the stage gain near 1.8 across corners
xrs2b s2 vss vss sky130_fd_pr__res_high_po w=2.85 l=2.25  $ second strip of xrs2
xrs3a s3 vss vss sky130_fd_pr__res_high_po w=2.85 l=2.25  $ as xrs2
xrs3b s3 vss vss sky130_fd_pr__res_high_po w=2.85 l=2.25  $ second strip of xrs3

* feedback
xrfa fb fm vss sky130_fd_pr__res_high_po w=1.41 l=3.12  $ Rf 2 kohm in two series segments sets the transimpedance
xrfb fm in vss sky130_fd_pr__res_high_po w=1.41 l=3.12  $ second segment of Rf
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ 15 fF, its zero near 5 GHz adds phase at the loop crossover

* overload clamp, two units for the common-centroid core
xmclampa in n2 fb fb sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ limits the swing at 400 uA pk-pk, gate on n2 so it opens near 0.2 V of swing and stays off at 20 uA, well on fb
xmclampb in n2 fb fb sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ second unit of xmclamp
.ends rx_tia
