Model bench: trim DAC at the ends of each sign
* The model bench puts the corner's models, the cells, the pi input and the gain range as the .param
* range_low after this title line.

vdd vdd 0 {vdd}
ibias vdd ibias 50u

* gain range, the low one when the model bench sets range_low to 1
vrange range 0 {range_low*vdd}
rgl range gl 1k
vrangeb rangeb 0 {(1-range_low)*vdd}
rglb rangeb glb 1k

* dark photodiode and the signal path with the DAC on the dummy input
xpi pd in pi_input
xbias ibias vbn_post ibias_dac vdd 0 rx_bias
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xdac dummy_in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ibias_dac vdd 0 rx_trimdac
cloadp outp 0 100f
cloadn outn 0 100f

* canceller held off by sense, as during a trim
xdcc outp outn in rssi sense gl glb vbn_post vdd 0 rx_dcc
vsense sense_src 0 {vdd}
rsense sense_src sense 1k
rrssi rssi 0 10k

* code pins at the rails, bit k of the swept value
vcode code 0 0
bc0 c0 0 v={vdd}*(floor(v(code)/1+0.5)-2*floor(v(code)/2+0.25))
bc1 c1 0 v={vdd}*(floor(v(code)/2+0.25)-2*floor(v(code)/4+0.125))
bc2 c2 0 v={vdd}*(floor(v(code)/4+0.125)-2*floor(v(code)/8+0.0625))
bc3 c3 0 v={vdd}*(floor(v(code)/8+0.0625)-2*floor(v(code)/16+0.03125))
bc4 c4 0 v={vdd}*(floor(v(code)/16+0.03125)-2*floor(v(code)/32+0.015625))
bc5 c5 0 v={vdd}*(floor(v(code)/32+0.015625)-2*floor(v(code)/64+0.0078125))
bc6 c6 0 v={vdd}*(floor(v(code)/64+0.0078125)-2*floor(v(code)/128+0.00390625))
bc7 c7 0 v={vdd}*(floor(v(code)/128+0.00390625)-2*floor(v(code)/256+0.001953125))
bc8 c8 0 v={vdd}*(floor(v(code)/256+0.001953125)-2*floor(v(code)/512+0.0009765625))
bc9 c9 0 v={vdd}*(floor(v(code)/512+0.0009765625)-2*floor(v(code)/1024+0.00048828125))

.control
save v(outp) v(outn)

* zero and full scale of the sourcing sign, then of the sinking sign
dc vcode 0 511 511
let zero_v = v(outp)[0] - v(outn)[0]
let full_v = v(outp)[1] - v(outn)[1]
set source_zero = "$&zero_v"
set source_full = "$&full_v"
dc vcode 512 1023 511
let zero_v = v(outp)[0] - v(outn)[0]
let full_v = v(outp)[1] - v(outn)[1]
echo "source_zero_v = $source_zero"
echo "source_full_v = $source_full"
echo "sink_zero_v = $&zero_v"
echo "sink_full_v = $&full_v"
.endc
.end
