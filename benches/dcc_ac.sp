Low-frequency cutoff of the receiver with the canceller acting

.include pi_input.inc
.options sparse

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* average photocurrent, drawn out of the photodiode node
iph pd 0 dc 5u ac 1

* gain range, high until the control block changes it
vgl gls 0 0
rgl gls gl 1k
vglb glbs 0 {vdd}
rglb glbs glb 1k

* signal path
xpi pd in pi_input
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias

* trim DAC at zero code, comparator with its switches open, canceller acting
xdac dummy_in code code code code code code code code code code ibias_dac vdd 0 rx_trimdac
xcmp outp outn clk sense cmp vdd 0 rx_comparator
xdcc outp outn in rssi sense gl glb vbn_post vdd 0 rx_dcc
rcode code 0 1k
rsense sense 0 1k
rclk clk 0 1k
rrssi rssi 0 10k

* top-level wiring and limiting amplifier load
cw_tia_out tia_out 0 8f
cw_ref_out ref_out 0 8f
cw_dummy_in dummy_in 0 5f
cw_vbn vbn_post 0 5f
cw_ibias_dac ibias_dac 0 5f
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(outp) v(outn) v(rssi) v(xdcc.ctl)
* Define the loop variables before any analysis, so that they live in the constant plot.
let which = 0
let worst = 0
let found = 1
let supply = @vdd[dc]
while which < 5
  if which = 0
    set label = low
    alter iph dc = 5u
  end
  if which = 1
    set label = high
    alter iph dc = 200u
  end
  if which = 2
    set label = settled
    alter iph dc = 260u
  end

  * low range at the host's switching point and at the 2 mA pk-pk settled current
  if which = 3
    set label = "low range switching"
    alter vgl dc = $&supply
    alter vglb dc = 0
    alter iph dc = 100u
  end
  if which = 4
    set label = "low range settled"
    alter iph dc = 1.2m
  end

  * settle the canceller on the average current
  op
  let rssi_ua = 10*v(rssi)/10k*1e6
  let ctl = v(xdcc.ctl)
  echo "dcc_ac, $label current: canceller gate $&ctl V, rssi reads $&rssi_ua uA"

  * sweep below the band and find the fall 3 dB under the 10 MHz level
  ac dec 50 100 10meg
  let zdb = db(mag(v(outp) - v(outn)))
  let np = length(zdb)
  let edge = zdb[np-1] - 3
  let cutoff = 0
  let k = np - 1
  while k > 0
    if cutoff = 0
      if zdb[k-1] < edge
        let lf0 = log10(real(frequency[k-1]))
        let lf1 = log10(real(frequency[k]))
        let a = (edge - zdb[k-1])/(zdb[k] - zdb[k-1])
        let cutoff = 10^(lf0 + a*(lf1 - lf0))/1e3
      end
    end
    let k = k - 1
  end
  if cutoff = 0
    echo "error: no cutoff above 100 Hz at the $label current"
    let found = 0
  end
  if which = 0
    set low_text = "$&cutoff"
  end
  if which = 1
    set high_text = "$&cutoff"
  end
  if which = 2
    set settled_text = "$&cutoff"
  end
  if which = 3
    set low_switch_text = "$&cutoff"
  end
  if which = 4
    set low_settled_text = "$&cutoff"
  end
  if cutoff > worst
    let worst = cutoff
  end
  destroy all
  let which = which + 1
end
echo "lf_cutoff_5u_khz = $low_text"
echo "lf_cutoff_200u_khz = $high_text"
echo "lf_cutoff_260u_khz = $settled_text"
echo "lf_cutoff_low_100u_khz = $low_switch_text"
echo "lf_cutoff_low_1200u_khz = $low_settled_text"

* leave the figure out, so the row fails, when any search failed
if found = 1
  echo "lf_cutoff_khz = $&worst"
end
.endc
.end
