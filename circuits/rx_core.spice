* rx_core main and dummy TIA
.subckt rx_core in dummy_in out ref_out fb fb_ref gl glb vdd vss

* amplifiers
* The dummy is held in the high range. It carries no photocurrent, and the low range keeps every dark
* level within a few millivolts, so it needs neither the output stage copy nor eight times the DAC current.
xmain in out fb gl glb vdd vss rx_tia
xdummy dummy_in ref_out fb_ref vss vdd vdd vss rx_tia

* dummy input load
xcmim dummy_in vss sky130_fd_pr__cap_mim_m3_1 w=10.9 l=8.5  $ about 185 fF, within the main input load range, keeps the dummy loop margin near the main one at less noise than 250 fF
.ends rx_core
