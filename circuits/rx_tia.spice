* rx_tia shunt-feedback TIA
.subckt rx_tia in out fb vdd vss

* gain stages
xm1 n1 in s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ 0.9 mA at 0.15 V overdrive, gate under 15 fF keeps the stage pole near 6 GHz
xm2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ as xm1, so every stage sits at the same level
xm3 out n2 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ as xm1

* drain loads
xrd1 vdd n1 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ 800 ohm, drops 0.75 V so the drain meets the next gate near 1.05 V
xrd2 vdd n2 vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ as xrd1
xrd3 vdd out vss sky130_fd_pr__res_high_po w=1.41 l=2.27  $ as xrd1, leaves the post-amplifier tail 0.3 V

* source resistors
xrs1 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24  $ 200 ohm, holds the stage gain near 2.2 across corners
xrs2 s2 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24  $ as xrs1
xrs3 s3 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.24  $ as xrs1

* feedback
xrf fb in vss sky130_fd_pr__res_high_po w=1.41 l=7.47  $ Rf 2 kohm sets the transimpedance
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ 15 fF, zero at 5 GHz gives the phase at the loop crossover

* wire
cw_in in vss 3f
cw_n1 n1 vss 3f
cw_n2 n2 vss 3f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_s3 s3 vss 2f
.ends rx_tia
