Input-referred noise with the trim DAC at full scale

.include pi_input.inc
.options sparse
.param code_sign=0

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* photodiode current, dark part set by the search below
* A photodiode only draws current out of its node, which balances the sinking sign. For the sourcing
* sign the search drives current into the node, standing for the mismatch offset that such a code
* corrects. The source is noiseless because it stands for an offset, not for a signal.
iph pd 0 dc 0 ac 1

* high range
rgl gl 0 1k
rglb glb vdd 1k

* signal path
xpi pd in pi_input
xcore in dummy_in tia_out ref_out tia_out ref_out gl glb vdd 0 rx_core
xpost tia_out ref_out outp outn vbn_post vdd 0 rx_postamp
xbias ibias vbn_post ibias_dac vdd 0 rx_bias

* trim DAC at magnitude 511, sign bit from the parameter, through the kit buffers
xdac dummy_in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ibias_dac vdd 0 rx_trimdac
vmag mag_src 0 {vdd}
rmag mag_src mag 1k
vsign sign_src 0 {code_sign*vdd}
rsign sign_src sign_in 1k
xbc0 mag 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 mag 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 mag 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 mag 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 mag 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 mag 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbc6 mag 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_2
xbc7 mag 0 0 vdd vdd c7 sky130_fd_sc_hd__buf_2
xbc8 mag 0 0 vdd vdd c8 sky130_fd_sc_hd__buf_2
xbc9 sign_in 0 0 vdd vdd c9 sky130_fd_sc_hd__buf_2

* comparator with its switches open
xcmp outp outn clk sense cmp vdd 0 rx_comparator

* canceller held off by its own sense line
* At balance the output sits below the canceller's built-in offset, so the canceller carries no current
* there. Held off, it can't null the DAC's offset while the search below looks for the balancing current.
xdcc outp outn in rssi dcc_sense gl glb vbn_post vdd 0 rx_dcc
vdcc_sense dcc_sense_src 0 {vdd}
rdcc_sense dcc_sense_src dcc_sense 1k
rrssi rssi 0 10k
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
* Define the loop counters before any analysis, so that they live in the constant plot and stay in
* scope after each op and noise run.
let which = 0
let k = 0
let balanced = 1
while which < 2
  if which = 0
    set label = source
    alterparam code_sign = 0
  else
    set label = sink
    alterparam code_sign = 1
  end
  reset

  * find the dark current that nulls outp - outn, secant steps from 0 and 10 uA
  set i_old = 0
  alter iph dc = 0
  op
  let offset = v(outp) - v(outn)
  set d_old = "$&offset"
  set i_new = 10e-6
  let k = 0
  while k < 8
    alter iph dc = $i_new
    op
    let offset = v(outp) - v(outn)
    set d_new = "$&offset"
    if abs(offset) < 1e-6
      break
    end
    let i_next = ($i_new) - ($d_new)*(($i_new) - ($i_old))/(($d_new) - ($d_old))
    set i_old = $i_new
    set d_old = $d_new
    set i_new = "$&i_next"
    let k = k + 1
  end

  * settle on the last current and check the balance
  alter iph dc = $i_new
  op
  let offset_uv = 1e6*(v(outp) - v(outn))
  let idark_ua = 1e6*$i_new
  echo "$label: dark current $&idark_ua uA, outp - outn $&offset_uv uV"
  if abs(offset_uv) > 10
    echo "error: the $label search left $&offset_uv uV at the output"
    let balanced = 0
  end
  set idark_text = "$&idark_ua"

  * take the midband transimpedance in this state
  ac lin 1 10meg 10meg
  let zmid = mag(v(outp) - v(outn))
  set zmid_text = "$&zmid"

  * integrate the output noise
  noise v(outp,outn) iph dec 50 1meg 1g
  let inoise = onoise_total/$zmid_text*1e9
  if which = 0
    set source_text = "$&inoise"
    set source_dark = $idark_text
  else
    set sink_text = "$&inoise"
    set sink_dark = $idark_text
  end
  let which = which + 1
end

let inoise_na = $source_text
if $sink_text > $source_text
  let inoise_na = $sink_text
end
echo "idark_source_ua = $source_dark"
echo "idark_sink_ua = $sink_dark"
echo "inoise_source_na = $source_text"
echo "inoise_sink_na = $sink_text"

* leave the figure out, so the row fails, when either sign was not balanced
if balanced = 1
  echo "inoise_na = $&inoise_na"
end
.endc
.end
