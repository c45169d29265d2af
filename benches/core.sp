Drawn core bandwidth with the pi input and the post-amplifier load

.include pi_input.inc
.include ../circuits/rx_postamp.spice
.include ../circuits/rx_bias.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photocurrent, drawn out of the photodiode node
iph pd 0 dc 0 ac 1

* high range
rgl gl 0 1k
rglb glb vdd 1k

* core with both loops closed at its ports
* dummy_in carries only the core's own MIM: the trim DAC is left out of this bench.
xpi pd in pi_input
xcore in dummy_in out ref_out out ref_out gl glb vdd 0 rx_core

* next stage and its bias, with the limiting amplifier load
* The DAC reference output of rx_bias goes to vdd, as a sink with no DAC behind it.
xpost out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post vdd vdd 0 rx_bias
cloadp outp 0 100f
cloadn outn 0 100f

.control
op
let idd_ma = -i(vdd)*1000
echo "op: out $&v(out) ref_out $&v(ref_out) idd_ma $&idd_ma"

* sweep the core transimpedance
ac dec 100 1meg 20g
let zdb = db(mag(v(out) - v(ref_out)))
meas ac zmid_db find zdb at=10e6
let edge = zmid_db - 3

* find the first fall below the band edge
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

echo "zt_dbohm = $&zmid_db"
echo "bw_mhz = $&bw_mhz"
.endc
.end
