* rx_tia shunt-feedback transimpedance amplifier
.subckt rx_tia in out fb vdd vss

* gain stages
* W 20 um sets about 1 mA per stage at a 0.2 V overdrive, so the stage pole sits near 10 GHz
xm1 n1 in s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xm2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xm3 out n2 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* drain loads, 850 ohm for a gain near 1.9 per stage
xrd1 vdd n1 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
xrd2 vdd n2 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
xrd3 vdd out vss sky130_fd_pr__res_high_po w=1.41 l=2.5

* source resistors, 210 ohm, lift every gate to about 1.08 V
xrs1 s1 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.6
xrs2 s2 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.6
xrs3 s3 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.6

* feedback, Rf 3 kohm
xrf fb in vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xcf fb in sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* wire
cw_n1 n1 vss 3f
cw_n2 n2 vss 3f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_s3 s3 vss 2f
.ends rx_tia
