* Rhotik RSSI bench
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include trim_ctrl.inc

.param vsupply={vdd} range_low=0

* supply and bench current
vdd vdd 0 {vsupply}
ibias vdd ibias 50u

* photodiode, dark through the trim
iph pd 0 dc 0
xpi pd in pi_input

* gain range from the tester, the low one when range_low is 1
vrange range_src 0 {range_low*vsupply}
rgain_low range_src gain_low 1k

* receiver and host loads
xrx in outp outn ibias clk_rx sense gain_low code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cmp rssi vdd 0 rhotik_rx
cloadp outp 0 100f
cloadn outn 0 100f
rrssi rssi 0 10k

* bench clock, 10 MHz, rising edges at 50 ns + k * 100 ns
vclk clk_src 0 PULSE(0 {vsupply} 50n 200p 200p 49.8n 100n)
rclk clk_src clk 50
rclk_rx clk_src clk_rx 50

* tester: reset, then start
vrst rst_src 0 PWL(0 0 120n 0 120.5n {vsupply})
rrst rst_src rst_n 1k
vstart start_src 0 PWL(0 0 320n 0 320.5n {vsupply})
rstart start_src start 1k
vfuse_valid fuse_valid 0 0
vf f 0 0

* trim controller
xctrl clk rst_n start cmp f f f f f f f f f f fuse_valid
+ gain_low f f f f f f f f f f
+ ctrl_code0 ctrl_code1 ctrl_code2 ctrl_code3 ctrl_code4 ctrl_code5 ctrl_code6 ctrl_code7 ctrl_code8 ctrl_code9
+ ctrl_sense done vdd 0 trim_ctrl

* tester hold of the code and sense lines
* d_cosim drives nothing in an operating point, so the tester takes over the lines after the trim:
* hold rises to 1 and each fix source is set to the level that the controller left on its line.
vhold hold 0 dc 0
vfix0 fix0 0 dc 0
vfix1 fix1 0 dc 0
vfix2 fix2 0 dc 0
vfix3 fix3 0 dc 0
vfix4 fix4 0 dc 0
vfix5 fix5 0 dc 0
vfix6 fix6 0 dc 0
vfix7 fix7 0 dc 0
vfix8 fix8 0 dc 0
vfix9 fix9 0 dc 0
bcode0 code0 0 v = v(ctrl_code0) * (1 - v(hold)) + v(fix0)
bcode1 code1 0 v = v(ctrl_code1) * (1 - v(hold)) + v(fix1)
bcode2 code2 0 v = v(ctrl_code2) * (1 - v(hold)) + v(fix2)
bcode3 code3 0 v = v(ctrl_code3) * (1 - v(hold)) + v(fix3)
bcode4 code4 0 v = v(ctrl_code4) * (1 - v(hold)) + v(fix4)
bcode5 code5 0 v = v(ctrl_code5) * (1 - v(hold)) + v(fix5)
bcode6 code6 0 v = v(ctrl_code6) * (1 - v(hold)) + v(fix6)
bcode7 code7 0 v = v(ctrl_code7) * (1 - v(hold)) + v(fix7)
bcode8 code8 0 v = v(ctrl_code8) * (1 - v(hold)) + v(fix8)
bcode9 code9 0 v = v(ctrl_code9) * (1 - v(hold)) + v(fix9)
bsense sense 0 v = v(ctrl_sense) * (1 - v(hold))

.control
save v(vdd) v(outp) v(outn) v(rssi) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

* trim in the dark
* step bounded at 2 ns in place of the 0.5 ns print step, as in trim_run.inc
tran 0.5n 1.9u 0 2n
meas tran done_level find v(done) at=1.7u
let vdiff = v(outp) - v(outn)
meas tran offset avg vdiff from=1.7u to=1.9u

* read the code that the controller left on its lines
let last = length(time) - 1
let supply = v(vdd)
let vc = supply[last]
let half = vc / 2
let done_bit = done_level gt half
let b0 = v(code0) gt half
let b1 = v(code1) gt half
let b2 = v(code2) gt half
let b3 = v(code3) gt half
let b4 = v(code4) gt half
let b5 = v(code5) gt half
let b6 = v(code6) gt half
let b7 = v(code7) gt half
let b8 = v(code8) gt half
let b9 = v(code9) gt half
let f0 = b0[last] * vc
let f1 = b1[last] * vc
let f2 = b2[last] * vc
let f3 = b3[last] * vc
let f4 = b4[last] * vc
let f5 = b5[last] * vc
let f6 = b6[last] * vc
let f7 = b7[last] * vc
let f8 = b8[last] * vc
let f9 = b9[last] * vc
let magnitude = b0[last] + 2*b1[last] + 4*b2[last] + 8*b3[last] + 16*b4[last] + 32*b5[last] + 64*b6[last] + 128*b7[last] + 256*b8[last]
let sign = b9[last]
let offset_mv = offset * 1000
echo "rssi: trimmed in the dark, done at $&done_level V, sign $&sign, magnitude $&magnitude, offset $&offset_mv mV"
let range_bit = @vrange[dc] gt half
echo "range $&range_bit" > rssi_meta.txt
echo "done $&done_bit" >> rssi_meta.txt
echo "sign $&sign" >> rssi_meta.txt
echo "magnitude $&magnitude" >> rssi_meta.txt
echo "offset_mv $&offset_mv" >> rssi_meta.txt

* hold the code with sense low
alter vhold dc = 1
alter vfix0 dc = $&f0
alter vfix1 dc = $&f1
alter vfix2 dc = $&f2
alter vfix3 dc = $&f3
alter vfix4 dc = $&f4
alter vfix5 dc = $&f5
alter vfix6 dc = $&f6
alter vfix7 dc = $&f7
alter vfix8 dc = $&f8
alter vfix9 dc = $&f9

* operating points of average photocurrent
* Plots are destroyed before each op, so that an op that fails leaves no vector to read.
echo "iavg_a irssi_a" > rssi_points.txt
if range_bit = 1
  foreach level 0 20e-6 40e-6 100e-6 200e-6 500e-6 1e-3
    destroy all
    alter iph dc = $level
    op
    let irssi = v(rssi) / 10e3
    let ua = irssi * 1e6
    echo "rssi: $level A average, rssi $&ua uA"
    echo "$level $&irssi" >> rssi_points.txt
  end
else
  foreach level 0 5e-6 10e-6 20e-6 50e-6 100e-6 200e-6
    destroy all
    alter iph dc = $level
    op
    let irssi = v(rssi) / 10e3
    let ua = irssi * 1e6
    echo "rssi: $level A average, rssi $&ua uA"
    echo "$level $&irssi" >> rssi_points.txt
  end
end
.endc
.end
