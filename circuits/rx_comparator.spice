* rx_comparator offset-sensing latch
.subckt rx_comparator inp inn clk sense cmp vdd vss

* sense and clock decode
xsinvp senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives the gates of both input switches
xsinvn senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xsinvp
xcinvp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
xcinvn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* evaluate only while clk is low and sense is high
xgatep1 enb clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2
xgatep2 enb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2
xgaten1 enb clkb gmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2, series pair
xgaten2 gmid sense vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2, series pair
xenp en enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the tail and four reset gates
xenn en enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xenp

* input switches
xtgnp sw_p sense inp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ helps the pfet at a low common mode
xtgpp sw_p senseb inp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 150 ohm at the 1.7 V post-amplifier level
xtgnn sw_n sense inn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xtgnp
xtgpn sw_n senseb inn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as xtgpp
xrp sw_p gp vss sky130_fd_pr__res_high_po w=5.73 l=2  $ about 150 ohm, short and wide so its mismatch turns little kickback into offset
xrn sw_n gn vss sky130_fd_pr__res_high_po w=5.73 l=2  $ as xrp

* StrongARM latch
* The hold device keeps the input pair conducting through the reset. Without it the pair's channel forms
* when clk falls and its kickback, about 170 mV through the source resistance, turned resistor mismatch into offset.
xtail tail en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ adds current while evaluating, for a fast regeneration
xhold tail sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ about 120 uA through the reset, so the pair keeps its channel and kicks back little when clk falls
xinp fallp gp tail vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=40 ad=58 as=60.9 pd=11.6 ps=52.2  $ 800 um2 for a 0.17 mV pair sigma
xinn falln gn tail vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=40 ad=58 as=60.9 pd=11.6 ps=52.2  $ as xinp
xlatnp latp latn fallp vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=16 ad=18.56 as=19.72 pd=9.28 ps=13.92  $ wide, the latch decides before its nodes sag and its offset stays small
xlatnn latn latp falln vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=16 ad=18.56 as=19.72 pd=9.28 ps=13.92  $ as xlatnp
xlatpp latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.56 as=19.72 pd=9.28 ps=13.92  $ as xlatnp
xlatpn latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.56 as=19.72 pd=9.28 ps=13.92  $ as xlatnp
xrstop latp en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.4 um2, its turn-off charge otherwise shows as offset
xrston latn en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xrstop
xrstfp fallp en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ carries half the hold current, wide and long so its mismatch barely moves the fall node
xrstfn falln en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ as xrstfp

* buffer the latch outputs
* The SR latch input capacitance depends on the held state, so equal inverters stand between it and the
* latch to avoid a memory offset.
xbufp1 setp latp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xbufn1 setp latp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xbufp2 setn latn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xbufn2 setn latn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xbufp3 setpb setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xbufn3 setpb setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xbufp4 setnb setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xbufn4 setnb setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter

* nand sr latch, latp falls when inp is higher
xsrp1 cmp setpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2
xsrp2 cmp cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2
xsrn1 cmp setpb srp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2, series pair
xsrn2 srp cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2, series pair
xsrp3 cmpb setnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2
xsrp4 cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2
xsrn3 cmpb setnb srn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2, series pair
xsrn4 srn cmp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand2, series pair

* wire loads
cw_senseb senseb vss 5f  $ wire, to four switch gates
cw_clkb clkb vss 1f  $ wire
cw_enb enb vss 1f  $ wire
cw_gmid gmid vss 0.5f  $ wire
cw_en en vss 5f  $ wire, tail and reset gates
cw_sw_p sw_p vss 2f  $ wire
cw_sw_n sw_n vss 2f  $ wire
cw_gp gp vss 15f  $ wire, across the input pair
cw_gn gn vss 15f  $ wire, across the input pair
cw_tail tail vss 10f  $ wire, across the input pair
cw_fallp fallp vss 10f  $ wire
cw_falln falln vss 10f  $ wire
cw_latp latp vss 8f  $ wire, across the latch
cw_latn latn vss 8f  $ wire, across the latch
cw_setp setp vss 1f  $ wire
cw_setn setn vss 1f  $ wire
cw_setpb setpb vss 1f  $ wire
cw_setnb setnb vss 1f  $ wire
cw_srp srp vss 0.5f  $ wire
cw_srn srn vss 0.5f  $ wire
cw_cmpb cmpb vss 1f  $ wire
.ends rx_comparator
