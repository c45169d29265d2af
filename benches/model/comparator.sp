Model bench: comparator offset and input settling
* The model bench puts the corner's models, the cells and the pi input after this title line.
.param vdiff=0 vcm={vdd-0.1}

vdd vdd 0 {vdd}

* post-amplifier outputs, 400 ohm each, with the limiting amplifier load
vsrcp srcp 0 dc {vcm+vdiff/2} ac 0.5
vsrcn srcn 0 dc {vcm-vdiff/2} ac 0.5 180
rsrcp srcp inp 400
rsrcn srcn inn 400
cloadp inp 0 100f
cloadn inn 0 100f

* 10 MHz clock through 50 ohm, high first so the latch starts in reset and decides once by 100 ns
vclk clkgen 0 pulse({vdd} 0 50n 200p 200p 49.8n 100n)
rclk clkgen clk 50
vsense sensegen 0 {vdd}
rsense sensegen sense 1k

* logic pin buffers as in the receiver
xbclk clk 0 0 vdd vdd clk_core sky130_fd_sc_hd__buf_2
xbsense sense 0 0 vdd vdd sense_core sky130_fd_sc_hd__buf_2
xbcmp cmp_core 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
cw_clk clk_core 0 5f
cw_sense sense_core 0 5f
cw_cmp cmp_core 0 3f
ccmp cmp 0 5f

xcmp inp inn clk_core sense_core cmp_core vdd 0 rx_comparator

.control
save v(xcmp.gp) v(xcmp.gn) v(cmp) v(vdd)

* settling of the latch inputs through the switches, clock high and sense high as after a code change
ac dec 40 1meg 10g
let v_gate = v(xcmp.gp) - v(xcmp.gn)
set wr_singlescale
set wr_vecnames
wrdata comparator_ac.txt v_gate
destroy all

* search the input that balances the comparator, 14 halving steps from 4 mV
let vtest = 0
let step = 4m
let k = 0
while k < 14
  alterparam vdiff = $&vtest
  reset
  tran 0.1n 100n
  let last = length(v(cmp)) - 1
  let decision = v(cmp)[last]
  let vhalf = v(vdd)[last]/2
  if decision > vhalf
    let vtest = vtest - step
  else
    let vtest = vtest + step
  end
  let step = step/2
  let k = k + 1
  destroy all
end
echo "offset_v = $&vtest"
.endc
.end
