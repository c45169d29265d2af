Loop gain of the average-current canceller by Tian's method

.include pi_input.inc
.options sparse

* receiver with the canceller's output brought out apart from the main input
.subckt dccpath dccout in vdd iavg=0
ibias vdd ibias 50u
iph pd 0 dc {iavg}
xpi pd in pi_input
xcore in dummy_in tia_out ref_out tia_out ref_out vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias
xdac dummy_in code code code code code code code code code code ibias_dac vdd 0 rx_trimdac
xcmp outp outn clk sense cmp vdd 0 rx_comparator
xdcc outp outn dccout rssi sense vbn_post vdd 0 rx_dcc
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

* 5 uA, voltage and current injection
* The loop is broken where the canceller's output meets the main input, a single wire that carries
* the whole loop. The canceller's gate node lies inside rx_dcc, where a bench can't reach.
xlv ylv xlv vdd dccpath iavg=5u
vlv xlv ylv dc 0 ac 1
xli yli xli vdd dccpath iavg=5u
vli xli yli dc 0 ac 0
ili 0 yli dc 0 ac 1

* 200 uA, voltage and current injection
xhv yhv xhv vdd dccpath iavg=200u
vhv xhv yhv dc 0 ac 1
xhi yhi xhi vdd dccpath iavg=200u
vhi xhi yhi dc 0 ac 0
ihi 0 yhi dc 0 ac 1

* 260 uA, the highest current that strong data settles the canceller to, voltage and current injection
xsv ysv xsv vdd dccpath iavg=260u
vsv xsv ysv dc 0 ac 1
xsi ysi xsi vdd dccpath iavg=260u
vsi xsi ysi dc 0 ac 0
isi 0 ysi dc 0 ac 1

.control
op
let ctl_low = v(xlv.xdcc.ctl)
let ctl_high = v(xhv.xdcc.ctl)
let ctl_settled = v(xsv.xdcc.ctl)
echo "dcc_loop: canceller gate $&ctl_low V at 5 uA, $&ctl_high V at 200 uA and $&ctl_settled V at 260 uA"
ac dec 100 10 1g

* combine the two injections
let tvl = -v(ylv)/v(xlv)
let til = (1 + i(vli))/(0 - i(vli))
let tlow = (tvl*til - 1)/(tvl + til + 2)
let tvh = -v(yhv)/v(xhv)
let tih = (1 + i(vhi))/(0 - i(vhi))
let thigh = (tvh*tih - 1)/(tvh + tih + 2)
let tvs = -v(ysv)/v(xsv)
let tis = (1 + i(vsi))/(0 - i(vsi))
let tsettled = (tvs*tis - 1)/(tvs + tis + 2)
let np = length(frequency)

* scan every loop for every unity crossing
let which = 0
let worst = 1000
let found = 1
while which < 3
  if which = 0
    let t = tlow
  end
  if which = 1
    let t = thigh
  end
  if which = 2
    let t = tsettled
  end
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
  if which = 0
    echo "dcc_loop, 5 uA: loop gain $&t0 at 10 Hz, $&count unity crossings"
    echo "pm_dcc_5u_deg = $&pm"
    echo "f_dcc_5u_khz = $&fpm_khz"
  end
  if which = 1
    echo "dcc_loop, 200 uA: loop gain $&t0 at 10 Hz, $&count unity crossings"
    echo "pm_dcc_200u_deg = $&pm"
    echo "f_dcc_200u_khz = $&fpm_khz"
  end
  if which = 2
    echo "dcc_loop, 260 uA: loop gain $&t0 at 10 Hz, $&count unity crossings"
    echo "pm_dcc_260u_deg = $&pm"
    echo "f_dcc_260u_khz = $&fpm_khz"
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
