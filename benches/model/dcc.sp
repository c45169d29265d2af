Model bench: canceller and RSSI copy alone
* The model bench puts the corner's models, the cells and the pi input after this title line, then
* .param lines with the TIA's input level (vin_tia) and the post-amplifier's output level (vout_cm).

vdd vdd 0 {vdd}
ibias vdd ibias 50u

* gain range, 1 for the low range
.param range_low=0
vgl gl 0 {vdd*range_low}
vglb glb 0 {vdd*(1-range_low)}

* tail bias from the reference mirror, its DAC sink loaded by a resistor
xbias ibias vbn_post ibias_dac vdd 0 rx_bias
rdac ibias_dac vdd 100k
cw_vbn vbn_post 0 5f

* outputs about their common level, apart by v(diff)
vdiff diff 0 dc 0 ac 1
boutp outp 0 v={vout_cm}+v(diff)/2
boutn outn 0 v={vout_cm}-v(diff)/2

* canceller output held at the TIA's input level through a current sense, sense low, host load on rssi
vhold hold 0 {vin_tia}
vsense out hold 0
xdcc outp outn out rssi sense gl glb vbn_post vdd 0 rx_dcc
rrssi rssi 0 10k
rsense sense 0 1k

.control
save v(diff) i(vsense) v(rssi) v(xdcc.ctl)

* source current with both averages equal
op
echo "off_a = $&i(vsense)"

* balance of the averages for each current, from a sweep
dc vdiff 0 3m 10u
let current = i(vsense)
meas dc balance_5u find v(diff) when current=5u
meas dc balance_20u find v(diff) when current=20u
meas dc balance_50u find v(diff) when current=50u
meas dc balance_100u find v(diff) when current=100u
meas dc balance_200u find v(diff) when current=200u
set wr_singlescale
set wr_vecnames

* operating point and response of the current to the averages at each balance
foreach level 5u 20u 50u 100u 200u
  setplot dc1
  let vbalance = balance_{$level}
  set balance_text = "$&vbalance"
  alter vdiff dc = $balance_text
  op
  echo "balance_{$level}_v = $balance_text"
  echo "current_{$level}_a = $&i(vsense)"
  echo "rssi_{$level}_v = $&v(rssi)"
  echo "dcc: at $level, ctl $&v(xdcc.ctl) V"
  ac dec 20 100 1meg
  let h = i(vsense)
  wrdata dcc_{$level}.txt h
end
.endc
.end
