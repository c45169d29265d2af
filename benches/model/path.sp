Model bench: whole signal path transimpedance
* The model bench puts the corner's models, the cells, the pi input and the gain range as the .param
* range_low after this title line, then the average photocurrent of the RSSI check as the .csparam
* rssi_photo_a.

.options sparse

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photocurrent, drawn out of the photodiode node
iph pd 0 dc 0 ac 1

* gain range, the low one when the model bench sets range_low to 1
vrange range 0 {range_low*vdd}
rgl range gl 1k
vrangeb rangeb 0 {(1-range_low)*vdd}
rglb rangeb glb 1k

* signal path, as in the ac bench
xpi pd in pi_input
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias

* trim DAC at zero code, comparator with its switches open, canceller acting
xdac dummy_in code code code code code code code code code code ibias_dac vdd 0 rx_trimdac
xcmp outp outn clk sense cmp vdd 0 rx_comparator
xdcc outp outn in rssi sense gl glb vbn_post vdd 0 rx_dcc
rrssi rssi 0 10k
rcode code 0 1k
rsense sense 0 1k
rclk clk 0 1k

* top-level wiring and limiting amplifier load
cw_tia_out tia_out 0 8f
cw_ref_out ref_out 0 8f
cw_dummy_in dummy_in 0 5f
cw_vbn vbn_post 0 5f
cw_ibias_dac ibias_dac 0 5f
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(outp) v(outn) v(rssi) v(xdcc.ctl)
op
echo "path: outputs $&v(outp) V and $&v(outn) V"
ac dec 40 1meg 20g
let zt = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata path.txt zt

* operating point with the average photocurrent, which the canceller balances
alter iph dc = $&rssi_photo_a
op
let balance_v = v(outp) - v(outn)
echo "path: at $&rssi_photo_a A the outputs are $&balance_v V apart, ctl at $&v(xdcc.ctl) V"
echo "rssi_v = $&v(rssi)"
.endc
.end
