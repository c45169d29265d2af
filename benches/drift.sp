* Rhotik offset drift bench
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include trim_ctrl.inc
.include rx_harness.inc

* trim at 27 C and 1.80 V first
.param vsupply=1.8 idark=0 start_level={vsupply} gain_level=0 fuse_on=0
.param fuse0=0 fuse1=0 fuse2=0 fuse3=0 fuse4=0 fuse5=0 fuse6=0 fuse7=0 fuse8=0 fuse9=0
.param fuse_low0=0 fuse_low1=0 fuse_low2=0 fuse_low3=0 fuse_low4=0 fuse_low5=0 fuse_low6=0 fuse_low7=0 fuse_low8=0 fuse_low9=0

* corner supply, read back by the control section
vcorner corner_supply 0 {vdd}

.control
save v(outp) v(outn) v(done) v(vdd) v(corner_supply) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

* trim
option temp=27
* step bounded at 2 ns in place of the 0.5 ns print step, as in trim_run.inc
tran 0.5n 1.9u 0 2n
meas tran done_level find v(done) at=1.7u
let vdiff = v(outp) - v(outn)
meas tran offset_trim avg vdiff from=1.7u to=1.9u
let last = length(time) - 1
let half = v(vdd) / 2
let b0 = (v(code0) gt half)
let b1 = (v(code1) gt half)
let b2 = (v(code2) gt half)
let b3 = (v(code3) gt half)
let b4 = (v(code4) gt half)
let b5 = (v(code5) gt half)
let b6 = (v(code6) gt half)
let b7 = (v(code7) gt half)
let b8 = (v(code8) gt half)
let b9 = (v(code9) gt half)
let supply = v(corner_supply)
let vc = supply[last]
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
let trim_mv = offset_trim * 1000
echo "drift: trimmed at 27 C and 1.80 V, done at $&done_level V, sign $&sign, magnitude $&magnitude, offset $&trim_mv mV"

* fuse the code, power up at the corner supply without a start
alterparam vsupply=$&vc
alterparam start_level=0
alterparam fuse_on=$&vc
alterparam fuse0=$&f0
alterparam fuse1=$&f1
alterparam fuse2=$&f2
alterparam fuse3=$&f3
alterparam fuse4=$&f4
alterparam fuse5=$&f5
alterparam fuse6=$&f6
alterparam fuse7=$&f7
alterparam fuse8=$&f8
alterparam fuse9=$&f9

* cold
reset
option temp=0
tran 0.5n 700n 0 2n
let vdiff = v(outp) - v(outn)
meas tran offset_cold avg vdiff from=500n to=700n
let cold_mv = offset_cold * 1000
echo "drift: 0 C, fused code, offset $&cold_mv mV"
set cold_value = $&cold_mv

* hot
reset
option temp=85
tran 0.5n 700n 0 2n
let vdiff = v(outp) - v(outn)
meas tran offset_hot avg vdiff from=500n to=700n
let hot_mv = offset_hot * 1000
echo "drift: 85 C, fused code, offset $&hot_mv mV"
set hot_value = $&hot_mv

* report the worse of the two temperatures
let offset_mv = abs($cold_value)
if abs($hot_value) gt offset_mv
  let offset_mv = abs($hot_value)
end
echo "offset_mv = $&offset_mv"
.endc
.end
