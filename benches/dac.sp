* Rhotik trim DAC transfer
.include ../circuits/rhotik_rx.spice
.include pi_input.inc

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* dark photodiode and pi input
xpi pd in pi_input

* receiver with the comparator idle and the limiting amplifier load
xrx in outp outn ibias clk sense code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cmp vdd 0 rhotik_rx
cloadp outp 0 100f
cloadn outn 0 100f
rclk clk 0 1k
rsense sense 0 1k

* code pins from the swept tester value, bit k of vcode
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

.control
save v(outp) v(outn) v(code)

* sweep every code, sourcing half first, then sinking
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

* report the sign step at magnitude 0 and the average steps
let zero_step_mv = 1000*abs(snk[0] - src[0])
let avg_src_mv = 1000*range_src/511
let avg_snk_mv = 1000*range_snk/511
let offset0_mv = 1000*src[0]
print zero_step_mv avg_src_mv avg_snk_mv offset0_mv
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end
