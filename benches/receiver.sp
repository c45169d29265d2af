* Rhotik whole receiver bench
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include trim_ctrl.inc
.include prbs7_pattern.inc
.include rx_harness.inc

.param vsupply={vdd} idark=0 start_level={vsupply} gain_level=0 fuse_on=0
.param fuse0=0 fuse1=0 fuse2=0 fuse3=0 fuse4=0 fuse5=0 fuse6=0 fuse7=0 fuse8=0 fuse9=0
.param fuse_low0=0 fuse_low1=0 fuse_low2=0 fuse_low3=0 fuse_low4=0 fuse_low5=0 fuse_low6=0 fuse_low7=0 fuse_low8=0 fuse_low9=0
.param iin_pp=20u tstart=1.8u

* photodiode current after the trim, two PRBS7 patterns from 0 to iin_pp
xpat pat 0 prbs7_pattern tstart={tstart}
gpd pd 0 pat 0 {iin_pp}

.control
save v(outp) v(outn) v(done) v(vdd) i(vdd)
* The step is held to 100 ps at most (eight a bit); the truncation error sets it at every edge. At
* tt the output over the pattern moved by at most 0.041 mV of its 88 mV against a 20 ps bound, with
* the same errors and power and the slicer level within 1 uV, and one run took 95 s against 222 s.
tran 10p 2.012u 0 100p

* trim state before the pattern and the supply power while receiving
meas tran done_level find v(done) at=1.75u
meas tran supply_current avg i(vdd) from=1.8u to=2.0u
let supply = v(vdd)
let power_mw = -supply_current * supply[0] * 1000
echo "power_mw = $&power_mw"

* write the differential output and the pattern timing for the slicer script
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata rx_wave.txt vdiff
echo "start 1.8e-6" > rx_meta.txt
echo "ui 800e-12" >> rx_meta.txt
echo "bits 254" >> rx_meta.txt
let done_bit = done_level gt supply[0] / 2
echo "done $&done_bit" >> rx_meta.txt
.endc
.end
