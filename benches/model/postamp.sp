Model bench: post-amplifier gain with its load
* The model bench puts the corner's models, the cells and the pi input after this title line.

.options sparse
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* high range
rgl gl 0 1k
rglb glb vdd 1k

* the core sets the input levels, and a series source drives inp alone, as the main TIA does
xpi pd in pi_input
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
vdrive tia_out inp dc 0 ac 1
xpost inp ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias
xdac dummy_in code code code code code code code code code code ibias_dac vdd 0 rx_trimdac
xdcc outp outn in rssi sense gl glb vbn_post vdd 0 rx_dcc
rrssi rssi 0 10k
rcode code 0 1k

* load: comparator with its switches open, canceller, limiting amplifier, wiring
xcmp outp outn clk sense cmp vdd 0 rx_comparator
rsense sense 0 1k
rclk clk 0 1k
cw_tia_out tia_out 0 8f
cw_ref_out ref_out 0 8f
cw_dummy_in dummy_in 0 5f
cw_vbn vbn_post 0 5f
cw_ibias_dac ibias_dac 0 5f
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(inp) v(ref_out) v(outp) v(outn)
op
echo "postamp: inputs $&v(inp) V and $&v(ref_out) V, outputs $&v(outp) V and $&v(outn) V"
echo "outp_v = $&v(outp)"
echo "outn_v = $&v(outn)"
ac dec 40 1meg 20g
let v_inp = v(inp)
let v_diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata postamp.txt v_inp v_diff
.endc
.end
