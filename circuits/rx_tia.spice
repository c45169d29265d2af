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
xlowsw in glb low_tap vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=6.6 as=8.05 pd=2.64 ps=13.22  $ 180 to 280 ohm on (corners), held to 40 um because its off drain on in costs the high range bandwidth
xrlowa low_tap fb vss sky130_fd_pr__res_high_po w=1.41 l=1.0  $ 127 ohm at tt with the other three strips, with the switch brings Rf to about 270 ohm for an 18.9 dB step at tt, because the output stage copy raises the loop gain
xrlowb low_tap fb vss sky130_fd_pr__res_high_po w=1.41 l=1.0  $ second strip of xrlow
xrlowc low_tap fb vss sky130_fd_pr__res_high_po w=1.41 l=1.0  $ third strip of xrlow
xrlowd low_tap fb vss sky130_fd_pr__res_high_po w=1.41 l=1.0  $ fourth strip of xrlow
xclow fb low_tap sky130_fd_pr__cap_mim_m3_1 w=9 l=9  $ 167 fF across Rlow, adds phase lead to the low range loop

* low range local feedback across stage 3
* Shunt feedback from out to n2 lowers the loop gain and the output resistance together. It moves no level,
* because n2 and out sit within 4 mV of each other, where a lower load on n1 would shift every node.
xlocsw n2 glb local_tap vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.65 as=3.1 pd=0.66 ps=11.24  $ 0.7 to 1.1 kohm on, small so its off drain adds little to n2
xrloc local_tap out vss sky130_fd_pr__res_high_po w=1.41 l=5  $ 1.3 kohm, with the switch holds back enough of the loop gain that the output stage copy adds for 55 degrees at ss_cold with the core extracted

* low range output stage
* Six units' worth of stage 3 with their own load and source strips raise the pull-up of out, which must
* source the photocurrent through Rlow, at the same dark level. The copy's gates are switched as well as
* its load, so in the high range n2 sees only one small off drain.
* The dummy stays in the high range, so the copy must hold stage 3's dark level at every corner. Its
* fingers are stage 3's 2.5 um because the models shift the threshold with finger width, and its source
* strips have no switch because one there moved the level by up to 16 mV between corners.
xcopyload copy_load glb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=6.6 as=8.05 pd=2.64 ps=13.22  $ about 90 ohm on, in series with the load strips
xcopygate copy_gate glb n2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=9.9 as=11.35 pd=3.96 ps=14.54  $ keeps the pole of the copy gates well above the low range loop crossover, its off drain is all the copy adds to n2
xcopyoff copy_gate glb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds the copy gates at vss in the high range
xm3c out copy_gate s3_copy vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.475 as=3.2 pd=1.98 ps=7.56  $ four units of 1.5 times xm3, so out folds back only beyond 2.09 mA at ss, 0 C and 1.71 V
xm3d out copy_gate s3_copy vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.475 as=3.2 pd=1.98 ps=7.56  $ unit of the copy
xm3e out copy_gate s3_copy vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.475 as=3.2 pd=1.98 ps=7.56  $ unit of the copy
xm3f out copy_gate s3_copy vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=6 ad=2.475 as=3.2 pd=1.98 ps=7.56  $ unit of the copy
xrd3c copy_load out vss sky130_fd_pr__res_high_po w=2.85 l=3.44  $ 525 ohm, a third of an xrd3 strip, so the two give stage 3's load over three
xrd3d copy_load out vss sky130_fd_pr__res_high_po w=2.85 l=3.44  $ second strip of the copy load
xrs3c s3_copy vss vss sky130_fd_pr__res_high_po w=2.85 l=2.5  $ about 290 ohm, length set for the copy's dark level against stage 3's at every corner
xrs3d s3_copy vss vss sky130_fd_pr__res_high_po w=2.85 l=2.5  $ strip of the copy source
xrs3e s3_copy vss vss sky130_fd_pr__res_high_po w=2.85 l=2.5  $ strip of the copy source
xrs3f s3_copy vss vss sky130_fd_pr__res_high_po w=2.85 l=2.5  $ strip of the copy source
.ends rx_tia
