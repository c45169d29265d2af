Loop gain of the average-current canceller by Tian's method

.include pi_input.inc
.options sparse

* receiver with the canceller's output brought out apart from the main input
.subckt dccpath dccout in vdd iavg=0
vgl gls 0 0  $ gain range, high until the control block changes it
rgl gls gl 1k
vglb glbs 0 {vdd}
rglb glbs glb 1k
ibias vdd ibias 50u
iph pd 0 dc {iavg}
xpi pd in pi_input
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias
xdac dummy_in code code code code code code code code code code ibias_dac vdd 0 rx_trimdac
xcmp outp outn clk sense cmp vdd 0 rx_comparator
xdcc outp outn dccout rssi sense gl glb vbn_post vdd 0 rx_dcc
rcode code 0 1k
rsense sense 0 1k
rclk clk 0 1k
rrssi rssi 0 10k
cw_tia_out tia_out 0 8f
cw_ref_out ref_out 0 8f
cw_dummy_in dummy_in 0 5f
cw_vbn vbn_post 0 5f
cw_ibias_dac ibias_dac 0 5f
cloadp outp 0 100f
cloadn outn 0 100f
.ends dccpath

vdd vdd 0 {vdd}

* voltage and current injection
* The loop is broken where the canceller's output meets the main input, a single wire that carries
* the whole loop. The canceller's gate node lies inside rx_dcc, where a bench can't reach. The
* break holds a voltage source in series and a current source into the canceller's side; a source
* with no AC drive is a short or an open, and each operating point runs once with each driven.
xv yv xv vdd dccpath iavg=5u
vv xv yv dc 0 ac 1
ii 0 yv dc 0 ac 0

.control
save v(yv) v(xv) i(vv) v(xv.xdcc.ctl)
* Define the loop variables before any analysis, so that they live in the constant plot.
let which = 0
let worst = 1000
let found = 1
let supply = @vdd[dc]

* run 5 uA, 200 uA and 260 uA, the highest current that strong data settles the canceller to, then
* the low range at the host's switching point and at the 2 mA pk-pk settled current
while which < 5
  destroy all
  if which = 0
    set label = "5 uA"
    alter i.xv.iph dc = 5u
  end
  if which = 1
    set label = "200 uA"
    alter i.xv.iph dc = 200u
  end
  if which = 2
    set label = "260 uA"
    alter i.xv.iph dc = 260u
  end
  if which = 3
    set label = "low range, 100 uA"
    alter v.xv.vgl dc = $&supply
    alter v.xv.vglb dc = 0
    alter i.xv.iph dc = 100u
  end
  if which = 4
    set label = "low range, 1.2 mA"
    alter i.xv.iph dc = 1.2m
  end
  op
  let ctl = v(xv.xdcc.ctl)
  echo "dcc_loop, $label: canceller gate $&ctl V"
  * voltage injection (ac1), then current injection (ac2); destroy all numbers the plots afresh
  alter @vv[acmag]=1
  alter @ii[acmag]=0
  ac dec 100 10 1g
  alter @vv[acmag]=0
  alter @ii[acmag]=1
  ac dec 100 10 1g

  * combine the two injections
  let tv = -ac1.v(yv)/ac1.v(xv)
  let ti = (1 + ac2.i(vv))/(0 - ac2.i(vv))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let np = length(frequency)

  * scan the loop for every unity crossing
  let tmag = mag(t)
  let tph = cph(t)*180/pi
  let pm = 1000
  let fpm = 0
  let count = 0
  let k = 1
  while k < np
    let m0 = tmag[k-1]
    let m1 = tmag[k]
    let cross = 0
    if m0 >= 1
      if m1 < 1
        let cross = 1
      end
    end
    if m0 < 1
      if m1 >= 1
        let cross = 1
      end
    end
    if cross = 1
      let count = count + 1
      let a = log10(m0)/(log10(m0) - log10(m1))
      let pmc = 180 + tph[k-1] + a*(tph[k] - tph[k-1])
      if pmc < pm
        let pm = pmc
        let fpm = real(frequency[k])
      end
    end
    let k = k + 1
  end
  let t0 = tmag[0]
  let fpm_khz = fpm/1e3
  echo "dcc_loop, $label: loop gain $&t0 at 10 Hz, $&count unity crossings"
  if which = 0
    echo "pm_dcc_5u_deg = $&pm"
    echo "f_dcc_5u_khz = $&fpm_khz"
  end
  if which = 1
    echo "pm_dcc_200u_deg = $&pm"
    echo "f_dcc_200u_khz = $&fpm_khz"
  end
  if which = 2
    echo "pm_dcc_260u_deg = $&pm"
    echo "f_dcc_260u_khz = $&fpm_khz"
  end
  if which = 3
    echo "pm_dcc_low_100u_deg = $&pm"
    echo "f_dcc_low_100u_khz = $&fpm_khz"
  end
  if which = 4
    echo "pm_dcc_low_1200u_deg = $&pm"
    echo "f_dcc_low_1200u_khz = $&fpm_khz"
  end
  if count = 0
    echo "error: no unity crossing"
    let found = 0
  end
  if pm < worst
    let worst = pm
  end
  let which = which + 1
end

* leave the figure out, so the row fails, when a loop never crossed unity
if found = 1
  echo "pm_dcc_deg = $&worst"
end
.endc
.end
