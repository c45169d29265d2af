* Rhotik RSSI under a pattern
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include prbs7_pattern.inc

.param iin_pp=200u tstart=20n

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photodiode current, two PRBS7 patterns from 0 to iin_pp, idling at their mean
xpat pat 0 prbs7_pattern tstart={tstart} idle=0.5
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
* reading at the patterns' mean
op
let dc_ua = v(rssi) / 10e3 * 1e6
echo "rssi_pattern: DC reading at the mean $&dc_ua uA"
set dc_value = $&dc_ua
let dc_out_mv = (v(outp) - v(outn)) * 1000
set dc_out = $&dc_out_mv

* reading averaged over both patterns
save v(rssi) v(outp) v(outn)
tran 10p 224n 0 20p
meas tran rssi_avg avg v(rssi) from=20n to=223.2n
let pattern_ua = rssi_avg / 10e3 * 1e6
echo "rssi_pattern: averaged over the patterns $&pattern_ua uA"

* drive left on the canceller
* The canceller settles over microseconds, so the reading hardly moves within the patterns. The output
* averaged over them against its DC value is what the canceller goes on integrating.
let vdiff = v(outp) - v(outn)
meas tran output_avg avg vdiff from=20n to=223.2n
let output_mv = output_avg * 1000
echo "rssi_pattern: output averaged over the patterns $&output_mv mV, at DC $dc_out mV"

* a reading that is not positive has no level in dB, so no figure is printed
let dc_ua = $dc_value
if dc_ua gt 0
  if pattern_ua gt 0
    let rssi_pattern_db = abs(20 * log10(pattern_ua / dc_ua))
    echo "rssi_pattern_db = $&rssi_pattern_db"
  end
end
.endc
.end
