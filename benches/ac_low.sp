Signal path transimpedance, bandwidth and noise in the low range, against the high range

.include pi_input.inc
.options sparse

* signal path with its range pins brought out
.subckt sigpath pd outp outn gl glb vdd
ibias vdd ibias 50u
xpi pd in pi_input
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias
xdac dummy_in code code code code code code code code code code ibias_dac vdd 0 rx_trimdac
xcmp outp outn clk sense cmp vdd 0 rx_comparator
xdcc outp outn in rssi sense gl glb vbn_post vdd 0 rx_dcc
rrssi rssi 0 10k
rcode code 0 1k
rsense sense 0 1k
rclk clk 0 1k
cw_tia_out tia_out 0 8f
cw_ref_out ref_out 0 8f
cw_dummy_in dummy_in 0 5f
cw_vbn vbn_post 0 5f
cw_ibias_dac ibias_dac 0 5f
cloadp outp 0 100f
cloadn outn 0 100f
.ends sigpath

vdd vdd 0 {vdd}

* one signal path, its range set by two sources through the pins' 1 kohm
vgl gls 0 0  $ high range first, for the step
rgl gls gl 1k
vglb glbs 0 {vdd}
rglb glbs glb 1k
iph pd 0 dc 0 ac 1
xs pd outp outn gl glb vdd sigpath

.control
save v(outp) v(outn) v(xs.in) v(xs.xcore.xmain_n1) v(xs.xcore.xmain_n2) v(xs.tia_out) v(xs.ref_out) v(xs.dummy_in)
let supply = @vdd[dc]

* sweep the high range (ac1)
ac dec 100 1meg 20g

* move to the low range and report its operating point
alter vgl dc = $&supply
alter vglb dc = 0
op
echo "op: in $&v(xs.in) n1 $&v(xs.xcore.xmain_n1) n2 $&v(xs.xcore.xmain_n2) tia_out $&v(xs.tia_out) ref_out $&v(xs.ref_out) dummy_in $&v(xs.dummy_in)"

* sweep the low range (ac2)
ac dec 100 1meg 20g
let zdb = db(mag(v(outp) - v(outn)))
let zdbh = db(mag(ac1.v(outp) - ac1.v(outn)))
meas ac zmid_low_db find zdb at=10e6
meas ac zmid_high_db find zdbh at=10e6
let zt_low_dbohm = zmid_low_db
let range_step_db = zmid_high_db - zmid_low_db
let zmid = 10^(zt_low_dbohm/20)
let peaking_low_db = vecmax(zdb) - zt_low_dbohm
if peaking_low_db < 0
  let peaking_low_db = 0
end

* find the first fall below the band edge
let edge = zt_low_dbohm - 3
let np = length(zdb)
let bw_low_mhz = 0
let k = 1
while k < np
  if bw_low_mhz = 0
    if zdb[k] < edge
      if real(frequency[k]) > 10e6
        let lf0 = log10(real(frequency[k-1]))
        let lf1 = log10(real(frequency[k]))
        let a = (edge - zdb[k-1])/(zdb[k] - zdb[k-1])
        let bw_low_mhz = 10^(lf0 + a*(lf1 - lf0))/1e6
      end
    end
  end
  let k = k + 1
end

* keep the response for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata ac_low_response.txt zdb zdbh

set zt_text = "$&zt_low_dbohm"
set zth_text = "$&zmid_high_db"
set step_text = "$&range_step_db"
set bw_text = "$&bw_low_mhz"
set peak_text = "$&peaking_low_db"
set zmid_text = "$&zmid"

* integrate the output noise of the low range
* the noise analysis saves no data under a save list, so the list goes first
delete all
noise v(outp,outn) iph dec 50 1meg 1g
let inoise_low_na = onoise_total/$zmid_text*1e9

echo "zt_low_dbohm = $zt_text"
echo "zt_high_dbohm = $zth_text"
echo "range_step_db = $step_text"
echo "bw_low_mhz = $bw_text"
echo "inoise_low_na = $&inoise_low_na"
echo "peaking_low_db = $peak_text"
.endc
.end
