* Rhotik low range overload bench
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include prbs7_pattern.inc

.param iin_pp=2m tstart=20n idle_level=0.5

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photodiode current, two PRBS7 patterns from 0 to iin_pp, idling at the canceller's start current
xpat pat 0 prbs7_pattern tstart={tstart} idle={idle_level}
gpd pd 0 pat 0 {iin_pp}
xpi pd in pi_input
vcopy copy 0 {iin_pp}

* low range
rgain_low gain_low vdd 1k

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
set final_step = 10p
set final_max = 20p
let search_from = 200e-6
save i(vdd) v(vdd)
.include canceller_search.inc

* supply power over both patterns, the bench current included
if ready = 1
  meas tran supply_current avg i(vdd) from=20n to=223.2n
  let supply = v(vdd)
  let power_mw = -supply_current * supply[0] * 1000
  echo "power_mw = $&power_mw"
end

* write the differential output and the pattern timing for the eye script
if ready = 1
  set wr_singlescale
  set wr_vecnames
  wrdata overload_wave.txt vdiff
  echo "start 20e-9" > overload_meta.txt
  echo "ui 800e-12" >> overload_meta.txt
  echo "bits 254" >> overload_meta.txt
end
.endc
.end
