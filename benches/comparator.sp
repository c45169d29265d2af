* Rhotik comparator offset search
.param vdiff=0 vcm={vdd-0.1}

* supply
vdd vdd 0 {vdd}

* post-amplifier outputs, 400 ohm each, with the limiting amplifier load
vsrcp srcp 0 {vcm+vdiff/2}
vsrcn srcn 0 {vcm-vdiff/2}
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
save v(cmp) v(vdd)

* search the input that balances the comparator, 14 halving steps from 4 mV
* Each step sets the two input sources directly, which keeps the parsed circuit and its mismatch
* draw; vdiff and vcm above give the sources' first values.
let vcm = @vdd[dc] - 0.1
let vtest = 0
let step = 4m
let k = 0
while k < 14
  let vpos = vcm + vtest/2
  let vneg = vcm - vtest/2
  alter vsrcp dc = $&vpos
  alter vsrcn dc = $&vneg
  tran 0.1n 100n
  let last = length(v(cmp)) - 1
  let decision = v(cmp)[last]
  let vhalf = v(vdd)[last]/2
  echo "step $&k: vdiff $&vtest cmp $&decision"
  if decision > vhalf
    let vtest = vtest - step
  else
    let vtest = vtest + step
  end
  let step = step/2
  let k = k + 1
  destroy all
end

let offset_mv = 1000*vtest
echo "offset_mv = $&offset_mv"
.endc
.end
