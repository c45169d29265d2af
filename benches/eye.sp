* Rhotik eye bench
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include prbs7_pattern.inc

.param iin_pp=20u tstart=20n

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photodiode current, two PRBS7 patterns from 0 to iin_pp
* The source idles at the patterns' mean (127 ones in 254 bits), so the operating point holds the
* canceller at its settled current, as on a link that has run a while.
xpat pat 0 prbs7_pattern tstart={tstart} idle=0.5
gpd pd 0 pat 0 {iin_pp}
xpi pd in pi_input

* receiver with the trim idle and the limiting amplifier load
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
save v(outp) v(outn)
tran 5p 232n 0 10p

* write the differential output and the pattern timing for the eye script
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye_wave.txt vdiff
echo "start 20e-9" > eye_meta.txt
echo "ui 800e-12" >> eye_meta.txt
echo "bits 254" >> eye_meta.txt
.endc
.end
