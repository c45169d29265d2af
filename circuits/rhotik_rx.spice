* rhotik_rx receiver top
.subckt rhotik_rx in outp outn ibias clk sense gain_low code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cmp rssi vdd vss

* signal path
xcore in dummy_in tia_out ref_out tia_out ref_out gl_core glb_core vdd vss rx_core
xpost tia_out ref_out outp outn vbn_post vdd vss rx_postamp

* trim
xdac dummy_in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ibias_dac vdd vss rx_trimdac
xcmp outp outn clk_core sense_core cmp_core vdd vss rx_comparator
xbias ibias vbn_post ibias_dac vdd vss rx_bias

* average-current canceller
xdcc outp outn in rssi sense_core gl_core glb_core vbn_post vdd vss rx_dcc

* logic pin buffers
xbc0 code0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 code1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 code2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 code3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 code4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 code5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xbc6 code6 vss vss vdd vdd c6 sky130_fd_sc_hd__buf_2
xbc7 code7 vss vss vdd vdd c7 sky130_fd_sc_hd__buf_2
xbc8 code8 vss vss vdd vdd c8 sky130_fd_sc_hd__buf_2
xbc9 code9 vss vss vdd vdd c9 sky130_fd_sc_hd__buf_2
xbsense sense vss vss vdd vdd sense_core sky130_fd_sc_hd__buf_2
xbclk clk vss vss vdd vdd clk_core sky130_fd_sc_hd__buf_2
xbgl gain_low vss vss vdd vdd gl_core sky130_fd_sc_hd__buf_2
xigl gl_core vss vss vdd vdd glb_core sky130_fd_sc_hd__inv_2
xbcmp cmp_core vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* wire loads
cw_tia_out tia_out vss 8f
cw_ref_out ref_out vss 8f
cw_dummy_in dummy_in vss 5f
cw_vbn vbn_post vss 5f
cw_ibias_dac ibias_dac vss 5f
cw_sense sense_core vss 5f
cw_clk clk_core vss 5f
cw_cmp cmp_core vss 3f
cw_gl gl_core vss 10f  $ wire, to the core and canceller
cw_glb glb_core vss 10f  $ wire, to the core and canceller
.ends rhotik_rx
