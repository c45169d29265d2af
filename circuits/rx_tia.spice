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
* The clamp gate is pulled to vdd in the low range, whose normal swing would otherwise open the clamp.
xmclampa in clamp_gate fb fb sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ limits the swing at 400 uA pk-pk, gate on n2 so it opens near 0.2 V of swing and stays off at 20 uA, well on fb
xmclampb in clamp_gate fb fb sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ second unit of xmclamp
xclampon clamp_gate gl n2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.32 as=2.48 pd=0.66 ps=9.24  $ about 1.1 kohm, so the clamp gates follow n2 well past the stage poles, while 1 um costs about 80 MHz of bandwidth at ss_hot
xclampoff clamp_gate glb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the clamp gates at vdd

* low range feedback
* The switch is a low-threshold pmos because its channel sits near 1.1 V, where an nfet_01v8 with its gate
* at vdd does not close at ss and 0 C. Its drain faces in, where its off capacitance costs bandwidth.
xlowsw in glb low_tap vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=6.6 as=8.05 pd=2.64 ps=13.22  $ 180 to 280 ohm on (corners), its off drain leaves the high range 947 MHz at ss_hot
xrlowa low_tap fb vss sky130_fd_pr__res_high_po w=1.41 l=2.06  $ 370 ohm with xrlowb, with the switch brings Rf to about 460 ohm for an 18 dB step
xrlowb low_tap fb vss sky130_fd_pr__res_high_po w=1.41 l=2.06  $ second strip of xrlow

* low range local feedback across stage 3
* Shunt feedback from out to n2 lowers the loop gain and the output resistance together. It moves no level,
* because n2 and out sit within 4 mV of each other, where a lower load on n1 would shift every node.
xlocsw n2 glb local_tap vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.65 as=3.1 pd=0.66 ps=11.24  $ 0.7 to 1.1 kohm on, small so its off drain adds little to n2
xrloc local_tap out vss sky130_fd_pr__res_high_po w=1.41 l=8  $ 2.1 kohm, with the switch brings the loop gain from 5.9 to about 2.7
.ends rx_tia
