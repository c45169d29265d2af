* Rhotik RSSI under a pattern
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include prbs7_pattern.inc

.param iin_pp=200u tstart=20n idle_level=0.5

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photodiode current, two PRBS7 patterns from 0 to iin_pp, idling at a level the search sets
xpat pat 0 prbs7_pattern tstart={tstart} idle={idle_level}
gpd pd 0 pat 0 {iin_pp}
xpi pd in pi_input

* receiver with the trim idle, limiting amplifier and host loads
xrx in outp outn ibias clk sense code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cmp rssi vdd 0 rhotik_rx
cloadp outp 0 100f
cloadn outn 0 100f
rrssi rssi 0 10k

* logic pins held low by the tester
rclk clk 0 1k
rsense sense 0 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k
rc5 code5 0 1k
rc6 code6 0 1k
rc7 code7 0 1k
rc8 code8 0 1k
rc9 code9 0 1k

.control
* Define the search variables before any analysis, so that they live in the constant plot.
let trial = 0
let settled = 0
let i_new = 100e-6
let i_old = 0
let e_old = 0
let r_new = 0

* find the canceller current that a pattern holds
* The canceller settles over microseconds, far longer than the patterns, so it can't be run into its
* settled state. Each trial starts it settled at a trial current, runs both patterns, and measures the
* output averaged over them against the canceller's own balance at that current. The canceller goes on
* integrating that difference, so the settled current is where it is zero. Secant steps, at most six,
* from a first trial at the patterns' mean.
while trial < 6
  if settled = 0
    set i_text = "$&i_new"
    alterparam idle_level = {$i_text/200e-6}
    reset
    op
    let balance = v(outp) - v(outn)
    let reading = v(rssi) / 10e3 * 1e6
    set balance_text = "$&balance"
    set reading_text = "$&reading"

    * take the DC reading from the first trial, which sits at the patterns' mean
    if trial = 0
      set dc_value = "$&reading"
      echo "rssi_pattern: DC reading at the mean $&reading uA"
    end
    save v(outp) v(outn)
    tran 10p 224n 0 20p
    let vdiff = v(outp) - v(outn)
    meas tran pattern_avg avg vdiff from=20n to=223.2n
    let error_mv = (pattern_avg - $balance_text) * 1000
    let current_ua = $i_text * 1e6
    echo "rssi_pattern: trial at $&current_ua uA reads $reading_text uA, output over the patterns $&error_mv mV from its balance"
    let e_new = pattern_avg - $balance_text
    set e_text = "$&e_new"
    let r_new = $reading_text
    if abs(e_new) < 50e-6
      let settled = 1
    else
      if trial = 0
        let i_next = $i_text + 5e-6
      else
        let i_next = $i_text - ($e_text) * ($i_text - i_old) / ($e_text - e_old)
      end
      let i_old = $i_text
      let e_old = $e_text
      let i_new = i_next
    end
    destroy all
  end
  let trial = trial + 1
end

* leave the figure out, so the row fails, when the search did not settle
if settled = 1
  let dc_ua = $dc_value
  let rssi_pattern_db = abs(20 * log10(r_new / dc_ua))
  echo "rssi_pattern: settled reading $&r_new uA against $&dc_ua uA at DC"
  echo "rssi_pattern_db = $&rssi_pattern_db"
else
  echo "error: the canceller current under the patterns was not found in six trials"
end
.endc
.end
