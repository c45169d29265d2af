* rx_dcc average-current canceller and RSSI
.subckt rx_dcc outp outn out rssi sense vbn vdd vss

* output average
xravp outp avp vss sky130_fd_pr__res_high_po w=0.35 l=106  $ about 100 kohm, with the pair gates a pole near 1 MHz keeps the data off the pair
xravn outn avn vss sky130_fd_pr__res_high_po w=0.35 l=106  $ as xravp

* bias currents from the post-amplifier tail reference
xnref vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 0.3 uA into the pmos reference
xntail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnref, the pair tail
xncas1 vbpc vbn ncas vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ two in series, half the current for the cascode bias
xncas2 ncas vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ second of the series pair

* pmos reference, a stack like each top source
xpref1 pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=13.3 l=20 ad=3.86 as=3.86 pd=27.18 ps=27.18  $ 5/3 of each top source, so the tops carry 0.6 of the tail
xpref2 vbp vbp pref vdd sky130_fd_pr__pfet_01v8 w=13.3 l=20 ad=3.86 as=3.86 pd=27.18 ps=27.18  $ second of the stack

* cascode bias, four cascodes in series
xpcb1 pcb1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the cascode's W/L at five times its current, so fa and fb sit 0.35 to 0.4 V below vdd
xpcb2 pcb2 vbpc pcb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xpcb1
xpcb3 pcb3 vbpc pcb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xpcb1
xpcb4 vbpc vbpc pcb3 vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xpcb1

* input pair, the avn side wider by 1.5 percent
* The width step is the built-in offset: with equal inputs the avn side takes more current and the
* output rises, so the canceller stays off until outp - outn averages about 0.5 mV.
xinp fa avp tail vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 400 um2, 0.17 mV sigma, weak inversion at 0.16 uA
xinn fb avn tail vss sky130_fd_pr__nfet_01v8 w=20.3 l=20 ad=5.89 as=5.89 pd=41.18 ps=41.18  $ 1.5 percent wider, nVt ln(1.015) is about 0.5 mV

* top sources, folded at fa and fb
* The tops carry less than the tail, so at balance the cascodes and the mirror carry only a fifth of a
* pair device's current and add little offset. A fully steered pair then starves one cascode, which only
* limits the slew to the tops' current.
xtopa1 topa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two in series act as 8/40, so the tops match to about 0.3 percent
xtopa2 fa vbp topa vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ second of the stack
xtopb1 topb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xtopa1
xtopb2 fb vbp topb vdd sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xtopa2

* cascodes
xcasa ctl vbpc fa vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long channel, in strong inversion at its 30 nA
xcasb dm vbpc fb vdd sky130_fd_pr__pfet_01v8 w=1 l=18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xcasa

* output mirror, diode on the avn side
xmird dm dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small gates keep its pole near 0.2 MHz at 30 nA, and its mismatch counts little at that current
xmiro ctl dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xmird

* integrating capacitor, from ctl to vdd so ctl rises with the supply
xcint vdd ctl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 m=10 mult=10 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 2000 um2, about 14 pF once the source conducts, holds the cutoff at 200 uA under 86 kHz at every corner and crossing

* hold off while the trim runs, capacitor cleared
xsinvp senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xsinvn senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xhold ctl senseb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long channel, so it leaks nothing into ctl at ff and 85 C, and still clears the capacitor within 1 us of sense

* canceller source into the main input, ten degeneration strips in parallel
xrs0 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ 7.5 kohm strip, ten make the 750 ohm degeneration and one the copy's
xrs1 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ as xrs0
xrs2 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ as xrs0
xrs3 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ as xrs0
xrs4 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ as xrs0
xrs5 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ as xrs0
xrs6 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ as xrs0
xrs7 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ as xrs0
xrs8 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ as xrs0
xrs9 vdd ssrc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ as xrs0
xsrc xsrc ctl ssrc vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=58 as=59.45 pd=405.8 ps=416  $ 400 um2 for 0.3 mV sigma against the copy, W/L 400 keeps ctl above 0.3 V at 200 uA and ss_cold
xsrcc out ctl xsrc vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35  $ short channel, its lower threshold leaves xsrc 0.13 V of drain room with one gate line, 14 fF on in

* RSSI copy at one tenth
xrsc vdd scpy vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ one strip of xrs0, ten times the degeneration
xcpy xcpy ctl scpy vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35  $ a tenth of xsrc at its current density
xcpyc rssi ctl xcpy vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a tenth of xsrcc

* wire loads
cw_avp avp vss 5f  $ wire, across the pair
cw_avn avn vss 5f  $ wire, across the pair
cw_tail tail vss 5f  $ wire
cw_fa fa vss 3f  $ wire
cw_fb fb vss 3f  $ wire
cw_ctl ctl vss 20f  $ wire, to the capacitor and both source gates
cw_ssrc ssrc vss 10f  $ wire, ten strips
cw_xsrc xsrc vss 10f  $ wire
cw_out out vss 3f  $ wire, to the core's input port
cw_scpy scpy vss 2f  $ wire
cw_xcpy xcpy vss 2f  $ wire
cw_rssi rssi vss 5f  $ wire, to the pad
cw_vbp vbp vss 3f  $ wire
cw_vbpc vbpc vss 3f  $ wire
cw_dm dm vss 2f  $ wire
cw_senseb senseb vss 1f  $ wire
.ends rx_dcc
