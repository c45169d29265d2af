* Rhotik range change under data
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include prbs7_pattern.inc

.param iin_pp=200u tstart=20n idle_level=0.5 range_from=0 switch_time=1

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photodiode current, two PRBS7 patterns from 0 to iin_pp, idling at the canceller's start current
xpat pat 0 prbs7_pattern tstart={tstart} idle={idle_level}
gpd pd 0 pat 0 {iin_pp}
xpi pd in pi_input
vcopy copy 0 {iin_pp}

* range pin from the host, changed once at switch_time
* The change falls on the boundary of bits 1 and 2, so bit 127, the first bit of the second
* pattern, starts 100 ns after it.
vrange range_src 0 PWL(0 {range_from*vdd} {switch_time} {range_from*vdd} {switch_time+100p} {(1-range_from)*vdd})
rgain_low range_src gain_low 1k

* receiver with the trim idle, limiting amplifier and host loads
xrx in outp outn ibias clk sense gain_low code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cmp rssi vdd 0 rhotik_rx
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
* The search only sets the source to the settled current; the run below is the one judged.
set search_only
set final_step = 50p
set final_max = 100p
let search_from = 200e-6
.include canceller_search.inc

* run the patterns again with the range changed after bit 1
* The output at t = 0 is the balance where the canceller stands settled under the patterns, which
* is their mean as sliced before the change.
if ready = 1
  alterparam switch_time = 21.6n
  reset
  * bit errors only are read from this run; the truncation error sets the step at every edge
  tran 20p 232n 0 100p
  let vdiff = v(outp) - v(outn)
  let balance = vdiff[0]
  set wr_singlescale
  set wr_vecnames
  wrdata range_switch_wave.txt vdiff
  echo "start 20e-9" > range_switch_meta.txt
  echo "ui 800e-12" >> range_switch_meta.txt
  echo "bits 254" >> range_switch_meta.txt
  echo "switch 21.6e-9" >> range_switch_meta.txt
  echo "balance $&balance" >> range_switch_meta.txt
end
.endc
.end
