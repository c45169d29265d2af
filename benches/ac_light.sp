High range bandwidth under the light at which the host changes range up, canceller closed

.include pi_input.inc
.options sparse

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* average photocurrent, drawn out of the photodiode node
* 112 uA is the top of the change up: a reading of 100 uA with the RSSI 1 dB low.
iph pd 0 dc 112u ac 1

* high range
rgl gl 0 1k
rglb glb vdd 1k

* signal path
xpi pd in pi_input
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias

* trim DAC at zero code, comparator with its switches open, canceller closed on the average current
xdac dummy_in code code code code code code code code code code ibias_dac vdd 0 rx_trimdac
xcmp outp outn clk sense cmp vdd 0 rx_comparator
xdcc outp outn in rssi sense gl glb vbn_post vdd 0 rx_dcc
rrssi rssi 0 10k
rcode code 0 1k
rsense sense 0 1k
rclk clk 0 1k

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
* settle the canceller on the average current
op
let rssi_ua = 10*v(rssi)/10k*1e6
let outdiff_mv = (v(outp) - v(outn))*1000
echo "ac_light: rssi reads $&rssi_ua uA, outp - outn $&outdiff_mv mV"

* sweep the transimpedance, 400 points a decade
ac dec 400 1meg 5g
let zdb = db(mag(v(outp) - v(outn)))
meas ac zmid_db find zdb at=10e6

* find the first fall below the band edge
let edge = zmid_db - 3
let np = length(zdb)
let bw_mhz = 0
let k = 1
while k < np
  if bw_mhz = 0
    if zdb[k] < edge
      if real(frequency[k]) > 10e6
        let lf0 = log10(real(frequency[k-1]))
        let lf1 = log10(real(frequency[k]))
        let a = (edge - zdb[k-1])/(zdb[k] - zdb[k-1])
        let bw_mhz = 10^(lf0 + a*(lf1 - lf0))/1e6
      end
    end
  end
  let k = k + 1
end

* leave the figure out, so the row fails, when the response never falls below the edge
echo "zt_112u_dbohm = $&zmid_db"
if bw_mhz > 0
  echo "bw_112u_mhz = $&bw_mhz"
end
.endc
.end
