Settling of the signal path and the canceller after a supply ramp with light present

.include ../circuits/rhotik_rx.spice
.include pi_input.inc

* supply ramp, 10 us, with the bench current and the average photocurrent present from the start
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias vdd ibias 50u
iph pd 0 dc 5u

* high range
rgain_low gain_low 0 1k

* pi input and receiver with clock, sense and code held low
xpi pd in pi_input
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

* limiting amplifier and host loads
cloadp outp 0 100f
cloadn outn 0 100f
rrssi rssi 0 10k

.control
* Define the loop variables before any analysis, so that they live in the constant plot.
let which = 0
let worst = 0
while which < 2
  reset
  if which = 0
    set label = 5
    alter iph dc = 5u
  else
    set label = 200
    alter iph dc = 200u
  end

  * take the operating point at the full supply, the canceller settled
  op
  let op_tia = v(xrx.tia_out)
  let op_ref = v(xrx.ref_out)
  let op_outp = v(outp)
  let op_outn = v(outn)
  let op_ctl = v(xrx.xdcc.ctl)
  let op_rssi = v(rssi)
  echo "op at $label uA: tia_out $&op_tia ref_out $&op_ref outp $&op_outp outn $&op_outn ctl $&op_ctl rssi $&op_rssi"
  set op1 = "$&op_tia"
  set op2 = "$&op_ref"
  set op3 = "$&op_outp"
  set op4 = "$&op_outn"
  set op5 = "$&op_ctl"
  set op6 = "$&op_rssi"

  * ramp the supply and wait 290 us, which the canceller needs to slew up from off at 200 uA and ss
  save v(xrx.tia_out) v(xrx.ref_out) v(outp) v(outn) v(xrx.xdcc.ctl) v(rssi)
  tran 50n 300u 0 200n
  let last = length(time) - 1
  let e1 = abs(v(xrx.tia_out)[last] - $op1)
  let e2 = abs(v(xrx.ref_out)[last] - $op2)
  let e3 = abs(v(outp)[last] - $op3)
  let e4 = abs(v(outn)[last] - $op4)
  let e5 = abs(v(xrx.xdcc.ctl)[last] - $op5)
  let e6 = abs(v(rssi)[last] - $op6)
  if e2 > e1
    let e1 = e2
  end
  if e3 > e1
    let e1 = e3
  end
  if e4 > e1
    let e1 = e4
  end
  if e6 > e5
    let e5 = e6
  end
  let path_mv = 1000*e1
  let dcc_mv = 1000*e5
  echo "at $label uA: signal path $&path_mv mV, canceller $&dcc_mv mV from the operating point"
  if path_mv > worst
    let worst = path_mv
  end
  if dcc_mv > worst
    let worst = dcc_mv
  end
  let which = which + 1
end
echo "error_mv = $&worst"
.endc
.end
