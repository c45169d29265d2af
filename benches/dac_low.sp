* Rhotik trim DAC in the low range
.include pi_input.inc

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* dark photodiode and pi input
xpi pd in pi_input

* low range
rgl gl vdd 1k
rglb glb 0 1k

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

* solver limits, as in the full sweep of the high range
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

* codes at every carry of the magnitude, and its full scale
* A binary-weighted DAC steps by one of nine sizes, one for each carry length, so the largest
* step over all codes is found among the steps 2^k - 1 to 2^k.
compose magnitudes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 256 511
let count = length(magnitudes)
let outputs = vector(2 * count)
let sign = 0
let index = 0
let code = 0
let lsb_mv = 0
let range_mv = 1e6

* solve each code, sourcing first, then sinking
while sign < 2
  let k = 0
  while k < count
    let code = sign * 512 + magnitudes[k]
    alter vcode dc = $&code
    op
    let outputs[index] = v(outp) - v(outn)
    let index = index + 1
    let k = k + 1
  end
  let sign = sign + 1
end
echo "solved $&index codes"

* range of each sign and the largest carry step
let sign = 0
while sign < 2
  let base = sign * count
  let range_now = 1000 * abs(outputs[base + count - 1] - outputs[base])
  if range_now < range_mv
    let range_mv = range_now
  end
  let k = 1
  while k < count
    if magnitudes[k] - magnitudes[k - 1] = 1
      let step_now = 1000 * abs(outputs[base + k] - outputs[base + k - 1])
      let carry_to = magnitudes[k]
      echo "dac_low: sign $&sign, step to magnitude $&carry_to, $&step_now mV"
      if step_now > lsb_mv
        let lsb_mv = step_now
      end
    end
    let k = k + 1
  end
  let sign = sign + 1
end
let sign_step_mv = 1000 * abs(outputs[count] - outputs[0])
echo "sign_step_mv = $&sign_step_mv"
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end
