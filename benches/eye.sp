* Rhotik eye bench
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include prbs7_pattern.inc

.param iin_pp=20u tstart=20n idle_level=0.5

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photodiode current, two PRBS7 patterns from 0 to iin_pp
* The source idles at the canceller's start current. That is the patterns' mean (127 ones in 254
* bits) below 200 uA pk-pk, and the current that the patterns hold, found by search, above.
xpat pat 0 prbs7_pattern tstart={tstart} idle={idle_level}
gpd pd 0 pat 0 {iin_pp}
xpi pd in pi_input
vcopy copy 0 {iin_pp}

* high range
rgain_low gain_low 0 1k

* receiver with the trim idle and the limiting amplifier load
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
set final_step = 5p
set final_max = 10p
let search_from = 200e-6
.include canceller_search.inc

* write the differential output and the pattern timing for the eye script
if ready = 1
  set wr_singlescale
  set wr_vecnames
  wrdata eye_wave.txt vdiff
  echo "start 20e-9" > eye_meta.txt
  echo "ui 800e-12" >> eye_meta.txt
  echo "bits 254" >> eye_meta.txt
end
.endc
.end
