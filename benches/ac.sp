Signal path transimpedance, bandwidth and noise

.include pi_input.inc
.options sparse

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photocurrent, drawn out of the photodiode node
iph pd 0 dc 0 ac 1

* high range
rgl gl 0 1k
rglb glb vdd 1k

* signal path
xpi pd in pi_input
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias

* trim DAC at zero code and comparator with its switches open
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
* report the operating point
op
let idd_ma = -i(vdd)*1000
echo "op: tia_out $&v(tia_out) ref_out $&v(ref_out) outp $&v(outp) outn $&v(outn) tail $&v(xpost.tail) idd_ma $&idd_ma"

* sweep the transimpedance
ac dec 100 1meg 20g
let zt = mag(v(outp) - v(outn))
let zdb = db(zt)
meas ac zmid_db find zdb at=10e6
let zt_dbohm = zmid_db
let zmid = 10^(zt_dbohm/20)
let peaking_db = vecmax(zdb) - zt_dbohm
if peaking_db < 0
  let peaking_db = 0
end

* find the first fall below the band edge
let edge = zt_dbohm - 3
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

* keep the response for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt zdb

set zt_text = "$&zt_dbohm"
set bw_text = "$&bw_mhz"
set peak_text = "$&peaking_db"
set zmid_text = "$&zmid"

* integrate the output noise
noise v(outp,outn) iph dec 50 1meg 1g
let inoise_na = onoise_total/$zmid_text*1e9

echo "zt_dbohm = $zt_text"
echo "bw_mhz = $bw_text"
echo "inoise_na = $&inoise_na"
echo "peaking_db = $peak_text"
.endc
.end
