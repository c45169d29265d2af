* rx_core main and dummy TIA
.subckt rx_core in dummy_in out ref_out fb fb_ref gl glb vdd vss

* amplifiers
* The dummy is held in the high range. It carries no photocurrent, and the low range keeps every dark
* level within a few millivolts, so it needs neither the output stage copy nor eight times the DAC current.
xmain in out fb gl glb vdd vss rx_tia
xdummy dummy_in ref_out fb_ref vss vdd vdd vss rx_tia

* dummy input load
* The resistor's zero at 1/(2 pi R C), near 1.7 GHz at tt, adds phase at the dummy loop's crossing,
* so a smaller MIM keeps its margin. A smaller MIM lowers the dummy's noise gain and keeps its loop
* gain, and so its hold on ref_out, up to the main TIA's band edge.
xcmim mimtop vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=8.5  $ about 95 fF, with the resistor keeps the dummy loop over 49 degrees at ff_cold in both ranges
xrcmim dummy_in mimtop vss sky130_fd_pr__res_high_po w=2.85 l=7.4  $ about 970 ohm at tt, long enough that both heads clear the clamp lines crossing its body
.ends rx_core
