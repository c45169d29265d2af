* rx_dcc average-current canceller and RSSI
.subckt rx_dcc outp outn out rssi sense gl glb vbn vdd vss

* output average
xravp outp avp vss sky130_fd_pr__res_high_po w=0.35 l=106  $ about 100 kohm, with the pair gates a pole near 1 MHz keeps the data off the pair
xravn outn avn vss sky130_fd_pr__res_high_po w=0.35 l=106  $ as xravp

* bias currents from the post-amplifier tail reference
* The tail and the reference of the tops are stacks of many devices, because the slew of the fully
* steered pair is 2 x 0.6 - 1 = 0.2 of the tail, and a few percent of mismatch between two small
* devices takes it near zero. The 0.5 um width keeps their corner spread that of the post-amplifier's
* own bias devices, and the shorter length makes up for the stack.
xnref1 vbp vbn nref1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 0.3 uA into the pmos reference, four in series of four, the current of one 0.5/4 device at 14 times its area
xnref2 nref1 vbn nref2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnref1
xnref3 nref2 vbn nref3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnref1
xnref4 nref3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnref1
xntail1 tail vbn ntail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xnref1, the pair tail
xntail2 ntail1 vbn ntail2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xntail1
xntail3 ntail2 vbn ntail3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xntail1
xntail4 ntail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xntail1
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

* slew boost, a second pair that switches a current into ctl or into the mirror
* The tops carry only 0.6 of the tail, so a fully steered pair slews ctl at 2 x 0.6 - 1 = 0.2 of the
* tail current. Each side of this pair is copied and compared with a quarter of its tail, and the side
* whose copy falls below it closes a switch on a current twelve times a top. The switches stay open
* until avp - avn passes 49 to 62 mV (corners), well outside the averaged ripple of strong data
* (under 22 mV at 400 uA pk-pk), so the small-signal loop is unchanged.
xnbt btail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the unit of the sinks below, so the threshold follows their ratio alone
xbp bd1 avp btail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2, so the threshold's spread comes mostly from the copies, adds 8 percent to the average's capacitance
xbn bd2 avn btail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xbp
xbd1 bd1 bd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold keeps bd1 above the tail at ss_cold, 16 um2 for the copy's match
xbd2 bd2 bd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xbd1
xbc1 bc1 bd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 copy of the avp side
xbc2 bc2 bd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 copy of the avn side
xbk1a bc1 vbn bk1a vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four in series sink a quarter of the tail, which sets the threshold
xbk1b bk1a vbn bk1b vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second of the series
xbk1c bk1b vbn bk1c vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ third of the series
xbk1d bk1c vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fourth of the series
xbk2a bc2 vbn bk2a vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xbk1a
xbk2b bk2a vbn bk2b vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xbk1b
xbk2c bk2b vbn bk2c vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xbk1c
xbk2d bk2c vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xbk1d

* boost switches and currents
* The switches are standard devices whose gates sit within 40 mV of vdd while open, so they leak only picoamperes into ctl.
xbsu bsu bc1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ closes when the avp side falls, light lost
xbiu ctl vbp bsu vdd sky130_fd_pr__pfet_01v8 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 1.6 to 2.3 uA (corners), twelve times a top, raises ctl at 0.11 to 0.16 V/us
xbsd bsd bc2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ closes when the avn side falls, light gained
xbid dm vbp bsd vdd sky130_fd_pr__pfet_01v8 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as xbiu, into the mirror, which sinks it from ctl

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

* low range leg, the excess of a tenth copy over 20 uA mirrored up sixty times
* The copy carries the first leg's current at 1/10, so the leg starts only once the first leg carries
* 200 uA, and the current at the host's switching points is the same in both ranges. In the high range
* glb opens the copy at vdd and gl pulls the output gate to vdd, which leaves the whole leg dark.
xexon exv glb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ about 150 ohm in series with the copy's 7.5 kohm, moves the onset by 2 percent
xrsx exv sexc vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ one strip of xrs0, as the RSSI copy
xexc xexc ctl sexc vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35  $ as xcpy
xexcc exs ctl xexc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xcpyc
xthr exs vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 20 uA, two fingers of the 50 uA reference diode's five, sets the onset at 200 uA
xned exs exs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ takes the excess, long channel for the match to xnem
xnem exg exs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 3:1 with xned, so the leg gives sixty times the excess
xrexd1 vdd sexd1 vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ two strips of xrexo0 in series, twenty times the output's degeneration
xrexd2 sexd1 sexd vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ second of the series
xexd exg exg sexd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ 1/20 of xexo
xexup exg gl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the output gate at vdd in the high range
xrexo0 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ 1 kohm strip, ten make the 100 ohm degeneration and one the copy's
xrexo1 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ as xrexo0
xrexo2 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ as xrexo0
xrexo3 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ as xrexo0
xrexo4 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ as xrexo0
xrexo5 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ as xrexo0
xrexo6 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ as xrexo0
xrexo7 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ as xrexo0
xrexo8 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ as xrexo0
xrexo9 vdd sexo vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ as xrexo0
xexo out exg sexo vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=30.58 ps=45.87  $ short channel and dense, 10 fF on in, still 1.37 mA at ss_cold with in at 1.1 V

* RSSI copy of the low range leg at one tenth
* The copy's cascode has its gate on glb, so in the low range its source sits one threshold above vss,
* near the level of in, and the short-channel copy sees about the drain voltage of xexo.
xrexr vdd sexr vss sky130_fd_pr__res_high_po w=1.41 l=4.34  $ one strip of xrexo0
xexr exr exg sexr vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ a tenth of xexo
xexrc rssi glb exr vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ twice xexr, which balances the copy's drain against in from 200 uA to 1.2 mA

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
cw_exs exs vss 2f  $ wire
cw_exg exg vss 5f  $ wire, to three gates
cw_sexo sexo vss 5f  $ wire, ten strips
cw_vbp vbp vss 3f  $ wire
cw_vbpc vbpc vss 3f  $ wire
cw_dm dm vss 2f  $ wire
cw_senseb senseb vss 1f  $ wire
cw_btail btail vss 2f  $ wire
cw_bd1 bd1 vss 2f  $ wire
cw_bd2 bd2 vss 2f  $ wire
cw_bc1 bc1 vss 2f  $ wire, to the switch
cw_bc2 bc2 vss 2f  $ wire, to the switch
cw_bsu bsu vss 1f  $ wire
cw_bsd bsd vss 1f  $ wire
.ends rx_dcc
