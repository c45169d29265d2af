Model bench: main TIA with its loop opened between out and fb
* The model bench puts the corner's models, the cells, the pi input and the gain range as the .param
* range_low after this title line.

.options sparse
vdd vdd 0 {vdd}

* main TIA in the receiver's signal path, fb brought out
.subckt tia_path in out fb vdd
vrange range 0 {range_low*vdd}  $ gain range from the model bench's range_low
rgl range gl 1k
vrangeb rangeb 0 {(1-range_low)*vdd}
rglb rangeb glb 1k
ibias vdd ibias 50u
xcore in dummy_in out ref_out fb ref_out gl glb vdd 0 rx_core
xpost out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias
xdac dummy_in code code code code code code code code code code ibias_dac vdd 0 rx_trimdac
xcmp outp outn clk sense cmp vdd 0 rx_comparator
xdcc outp outn in rssi sense gl glb vbn_post vdd 0 rx_dcc
rrssi rssi 0 10k
rcode code 0 1k
rsense sense 0 1k
rclk clk 0 1k
cw_tia_out out 0 8f
cw_ref_out ref_out 0 8f
cw_dummy_in dummy_in 0 5f
cw_vbn vbn_post 0 5f
cw_ibias_dac ibias_dac 0 5f
cloadp outp 0 100f
cloadn outn 0 100f
.ends tia_path

* Each copy keeps its operating point through a 1 kH coil from out to fb, which is open above a
* few hertz, and 1 F capacitors hold chosen nodes at AC ground. The 0 V sources sense the currents.

* forward: current into in, fb at AC ground
xpia pda pia pi_input
vpia pia ina 0
xtia ina outa fba vdd tia_path
lfa outa fbdca 1k
cfa fbdca 0 1
vfa fbdca fba 0
iina 0 ina dc 0 ac 1

* output: current into out, in and fb at AC ground
xpib pdb inb pi_input
xtib inb outb fbb vdd tia_path
lfb outb fbb 1k
cfb fbb 0 1
cinb inb 0 1
ioutb 0 outb dc 0 ac 1

* feedback node: current into fb, in and out at AC ground
xpic pdc inc pi_input
xtic inc outc fbc vdd tia_path
lfc outc fbc 1k
coutc outgc 0 1
voutc outgc outc 0
cinc ingc 0 1
vinc ingc inc 0
ifbc 0 fbc dc 0 ac 1

.control
save v(ina) v(xtia.xcore.xmain_n1) v(xtia.xcore.xmain_n2) v(outa) i(vpia) v(outb) v(fbc) i(vinc) i(voutc)
op
echo "tia_open: in $&v(ina) V, out $&v(outa) V"
echo "input_v = $&v(ina)"

* pi input as simulated
echo "photodiode_f = $&@c.xpia.cpd[capacitance]"
echo "pad_f = $&@c.xpia.cpad[capacitance]"
echo "coil_h = $&@l.xpia.lcoil[inductance]"
echo "coil_ohm = $&@r.xpia.rcoil[resistance]"
echo "esd_f = $&@c.xpia.cesd[capacitance]"

ac dec 40 1meg 20g

* name the responses for the model bench
let v_in = v(ina)
let v_n1 = v(xtia.xcore.xmain_n1)
let v_n2 = v(xtia.xcore.xmain_n2)
let v_out = v(outa)
let i_pi = i(vpia)
let z_out = v(outb)
let v_fb = v(fbc)
let i_fb_in = i(vinc)
let i_fb_out = i(voutc)
set wr_singlescale
set wr_vecnames
wrdata tia_open.txt v_in v_n1 v_n2 v_out i_pi z_out v_fb i_fb_in i_fb_out
.endc
.end
