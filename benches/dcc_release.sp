Canceller release after a loss of light

.include ../circuits/rhotik_rx.spice
.include pi_input.inc

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* average photocurrent, a constant part and a stepped part
* The stepped part is zero in an op, so an op gives the balance at the final current, while a
* transient starts from its value at time zero.
iph pd 0 dc 20u
istep pd 0 dc 0 pwl(0 180u 2u 180u 2.01u 0)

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
let found = 1
let tstep = 2e-6
let tband = 5e-3
let tstop = 150e-6
let tquiet = 20e-6

* run the two releases, then the step up from 10 uA to 100 uA
while which < 3
  destroy all
  if which = 0
    set label = release_20u
    alter iph dc = 20u
    alter @istep[pwl] = [ 0 180u 2u 180u 2.01u 0 ]
  end
  if which = 1
    set label = release_dark
    alter iph dc = 0
    alter @istep[pwl] = [ 0 200u 2u 200u 2.01u 0 ]
  end
  if which = 2
    set label = step_up
    alter iph dc = 100u
    alter @istep[pwl] = [ 0 -90u 2u -90u 2.01u 0 ]
  end

  * take the balance from an op at the final current
  * The end of the run would serve only if it had settled, which is what the run is to show.
  op
  let balance = v(outp) - v(outn)
  let rssi_final = v(rssi)
  let balance_mv = 1000*balance
  echo "dcc_release, $label: balance $&balance_mv mV"
  set balance_text = "$&balance"
  set rssi_text = "$&rssi_final"

  * step the current and follow the output with coarse steps, as no data runs
  save v(outp) v(outn) v(rssi) v(xrx.xdcc.ctl)
  tran 20n 150u 0 50n
  let vdiff = v(outp) - v(outn) - ($balance_text)
  let np = length(time)
  let rssi0 = v(rssi)[0]
  let rband = 0.01*abs($rssi_text - rssi0)

  * find the last time outside the band, searched from the end
  let tlast = 0
  let k = np - 1
  while k > 0
    if tlast = 0
      if abs(vdiff[k]) > tband
        let tlast = time[k]
      end
    end
    let k = k - 1
  end

  * find the same for the rssi reading, within 1 percent of its step
  let rlast = 0
  let k = np - 1
  while k > 0
    if rlast = 0
      if abs(v(rssi)[k] - $rssi_text) > rband
        let rlast = time[k]
      end
    end
    let k = k - 1
  end
  let settle_us = (tlast - tstep)*1e6
  let rssi_us = (rlast - tstep)*1e6
  let ctl_end = v(xrx.xdcc.ctl)[np-1]
  echo "dcc_release, $label: output within 5 mV from $&settle_us us, rssi within 1 percent from $&rssi_us us, ctl $&ctl_end V at the end"

  * print no figure for an output still moving near the end of the run
  if tlast > tstop - tquiet
    echo "error: $label not settled within the run"
    if which < 2
      let found = 0
    end
  else
    if which = 0
      echo "release_20u_us = $&settle_us"
    end
    if which = 1
      echo "release_dark_us = $&settle_us"
    end
    if which = 2
      echo "step_up_us = $&settle_us"
      echo "step_up_rssi_us = $&rssi_us"
    end
    if which < 2
      if settle_us > worst
        let worst = settle_us
      end
    end
  end
  let which = which + 1
end

* leave the figure out, so the row fails, when a release did not settle
if found = 1
  echo "release_us = $&worst"
end
.endc
.end
