* rx_core main and dummy TIA
.subckt rx_core in dummy_in out ref_out fb fb_ref vdd vss

* amplifiers
xmain in out fb vdd vss rx_tia
xdummy dummy_in ref_out fb_ref vdd vss rx_tia

* dummy input load
xcmim dummy_in vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 250 fF, the main input's load below the coil resonance, keeps the dummy loop like the main one
.ends rx_core
