Settling of the TIA and post-amplifier nodes after a supply ramp

.include ../circuits/rhotik_rx.spice
.include pi_input.inc

* supply ramp, 10 us, with the bench current present from the start
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias 50u

* dark photodiode and pi input
xpi pd in pi_input

* high range
rgain_low gain_low 0 1k

* receiver with clock, sense and code held low
xrx in outp outn ibias clk sense gain_low code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cmp rssi vdd 0 rhotik_rx
rclk clk 0 1k
rsense sense 0 1k
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rcode5 code5 0 1k
rcode6 code6 0 1k
rcode7 code7 0 1k
rcode8 code8 0 1k
rcode9 code9 0 1k

* limiting amplifier load
cloadp outp 0 100f
cloadn outn 0 100f
rrssi rssi 0 10k

.control
* take the operating point at the full supply
op
let op_tia = v(xrx.tia_out)
let op_ref = v(xrx.ref_out)
let op_outp = v(outp)
let op_outn = v(outn)
let idd_ma = -i(vdd)*1000
echo "op: tia_out $&op_tia ref_out $&op_ref outp $&op_outp outn $&op_outn idd_ma $&idd_ma"
set op1 = "$&op_tia"
set op2 = "$&op_ref"
set op3 = "$&op_outp"
set op4 = "$&op_outn"

* ramp the supply and wait 5 us
save v(xrx.tia_out) v(xrx.ref_out) v(outp) v(outn)
tran 2n 15u 0 5n
let last = length(time) - 1
let e1 = abs(v(xrx.tia_out)[last] - $op1)
let e2 = abs(v(xrx.ref_out)[last] - $op2)
let e3 = abs(v(outp)[last] - $op3)
let e4 = abs(v(outn)[last] - $op4)
let error_mv = e1
if e2 > error_mv
  let error_mv = e2
end
if e3 > error_mv
  let error_mv = e3
end
if e4 > error_mv
  let error_mv = e4
end
let error_mv = 1000*error_mv
echo "error_mv = $&error_mv"
.endc
.end
