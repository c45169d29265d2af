* Rhotik trim DAC transfer
.include pi_input.inc

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* dark photodiode and pi input
xpi pd in pi_input

* high range
rgl gl 0 1k
rglb glb vdd 1k

* signal path with the DAC on the dummy input
xbias ibias vbn_post ibias_dac vdd 0 rx_bias
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xdac dummy_in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ibias_dac vdd 0 rx_trimdac

* canceller held off by sense, as during a trim
xdcc outp outn in rssi sense gl glb vbn_post vdd 0 rx_dcc
vsense sense_src 0 {vdd}
rsense sense_src sense 1k
rrssi rssi 0 10k
cloadp outp 0 100f
cloadn outn 0 100f

* solver limits for the sweep
* Almost no code converges from the previous code's solution while the canceller is held (its
* slew-boost branch stops it, and so does the kit buffer on the sign bit), so every code is solved
* afresh by gmin stepping. The direct iteration is skipped and the per-code limit cut to 20, which
* saves about 130 wasted iterations a code. The limit also bounds each gmin step, and 20 was the
* fastest at tt and ss_cold, so change it only after timing both.
.options noopiter itl2=20

* code pins, bit k of the swept tester value through the kit buffers
vcode code 0 0
bc0 code0 0 v={vdd}*(floor(v(code)/1+0.5)-2*floor(v(code)/2+0.25))
bc1 code1 0 v={vdd}*(floor(v(code)/2+0.25)-2*floor(v(code)/4+0.125))
bc2 code2 0 v={vdd}*(floor(v(code)/4+0.125)-2*floor(v(code)/8+0.0625))
bc3 code3 0 v={vdd}*(floor(v(code)/8+0.0625)-2*floor(v(code)/16+0.03125))
bc4 code4 0 v={vdd}*(floor(v(code)/16+0.03125)-2*floor(v(code)/32+0.015625))
bc5 code5 0 v={vdd}*(floor(v(code)/32+0.015625)-2*floor(v(code)/64+0.0078125))
bc6 code6 0 v={vdd}*(floor(v(code)/64+0.0078125)-2*floor(v(code)/128+0.00390625))
bc7 code7 0 v={vdd}*(floor(v(code)/128+0.00390625)-2*floor(v(code)/256+0.001953125))
bc8 code8 0 v={vdd}*(floor(v(code)/256+0.001953125)-2*floor(v(code)/512+0.0009765625))
bc9 code9 0 v={vdd}*(floor(v(code)/512+0.0009765625)-2*floor(v(code)/1024+0.00048828125))
xbc0 code0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 code1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 code2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 code3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 code4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 code5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbc6 code6 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_2
xbc7 code7 0 0 vdd vdd c7 sky130_fd_sc_hd__buf_2
xbc8 code8 0 0 vdd vdd c8 sky130_fd_sc_hd__buf_2
xbc9 code9 0 0 vdd vdd c9 sky130_fd_sc_hd__buf_2

.control
save v(outp) v(outn)

* sweep every code, sourcing half first, then sinking
echo "sweeping 1024 codes"
dc vcode 0 1023 1
let diff = v(outp) - v(outn)
let src = diff[0,511]
let snk = diff[512,1023]

* full scale of each sign from magnitude 0
let range_src = abs(src[511] - src[0])
let range_snk = abs(snk[511] - snk[0])
let range_mv = 1000*range_src
if range_snk < range_src
  let range_mv = 1000*range_snk
end

* worst single step over both signs
let step_src = vecmax(abs(src[1,511] - src[0,510]))
let step_snk = vecmax(abs(snk[1,511] - snk[0,510]))
let lsb_mv = 1000*step_src
if step_snk > step_src
  let lsb_mv = 1000*step_snk
end

* report the sign step at magnitude 0 and the mean steps
let sign_step_mv = 1000*abs(snk[0] - src[0])
let mean_src_mv = 1000*range_src/511
let mean_snk_mv = 1000*range_snk/511
echo "sign_step_mv = $&sign_step_mv"
echo "mean_src_mv = $&mean_src_mv"
echo "mean_snk_mv = $&mean_snk_mv"
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end
