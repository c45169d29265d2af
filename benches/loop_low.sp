Loop gain of the main and dummy TIA in the low range by Tian's method

.include pi_input.inc
.options sparse

* signal path with both feedback nodes brought out
.subckt sigpath tia_out fb ref_out fb_ref vdd
rgl gl vdd 1k  $ low range
rglb glb 0 1k
ibias vdd ibias 50u
xpi pd in pi_input
xcore in dummy_in tia_out ref_out fb fb_ref gl glb vdd 0 rx_core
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

* one receiver with both loops broken at their feedback nodes
* Each break holds a voltage source in series and a current source into the output side. A
* source with no AC drive is a short or an open, so only the loop being driven sees a change;
* the four runs below drive one source each.
xs ym fbm yd fbd vdd sigpath
vm fbm ym dc 0 ac 1
im 0 ym dc 0 ac 0
vd fbd yd dc 0 ac 0
id 0 yd dc 0 ac 0

.control
save v(ym) v(fbm) i(vm) v(yd) v(fbd) i(vd)
* main loop, voltage injection (ac1)
ac dec 200 1meg 20g
* main loop, current injection (ac2)
alter @vm[acmag]=0
alter @im[acmag]=1
ac dec 200 1meg 20g
* dummy loop, voltage injection (ac3)
alter @im[acmag]=0
alter @vd[acmag]=1
ac dec 200 1meg 20g
* dummy loop, current injection (ac4)
alter @vd[acmag]=0
alter @id[acmag]=1
ac dec 200 1meg 20g

* combine the two injections
let tvm = -ac1.v(ym)/ac1.v(fbm)
let tim = (1 + ac2.i(vm))/(0 - ac2.i(vm))
let tmain = (tvm*tim - 1)/(tvm + tim + 2)
let tvd = -ac3.v(yd)/ac3.v(fbd)
let tid = (1 + ac4.i(vd))/(0 - ac4.i(vd))
let tdummy = (tvd*tid - 1)/(tvd + tid + 2)
let np = length(frequency)

* scan both loops for every unity and -180 crossing
let which = 0
while which < 2
  if which = 0
    let t = tmain
  else
    let t = tdummy
  end
  let tmag = mag(t)
  let tph = cph(t)*180/pi
  let pm = 1000
  let fpm = 0
  let gm = 1000
  let fgm = 0
  let k = 1
  while k < np
    let m0 = tmag[k-1]
    let m1 = tmag[k]
    let up = 0
    if m0 >= 1
      if m1 < 1
        let up = 1
      end
    end
    if m0 < 1
      if m1 >= 1
        let up = 1
      end
    end
    if up = 1
      let a = log10(m0)/(log10(m0) - log10(m1))
      let pmc = 180 + tph[k-1] + a*(tph[k] - tph[k-1])
      if pmc < pm
        let pm = pmc
        let fpm = real(frequency[k])
      end
    end
    if tph[k-1] >= -180
      if tph[k] < -180
        let gmc = -20*log10(m1)
        if gmc < gm
          let gm = gmc
          let fgm = real(frequency[k])
        end
      end
    end
    let k = k + 1
  end
  if gm = 1000
    echo "note: no -180 crossing up to 20 GHz, gain margin taken at 20 GHz"
    let gm = -20*log10(tmag[np-1])
    let fgm = real(frequency[np-1])
  end
  let t0 = tmag[0]
  let ph0 = tph[0]
  let fpm_ghz = fpm/1e9
  let fgm_ghz = fgm/1e9
  if which = 0
    echo "loop gain at 1 MHz, main: $&t0 at $&ph0 deg"
    echo "pm_low_main_deg = $&pm"
    echo "f_pm_low_main_ghz = $&fpm_ghz"
    echo "gm_low_main_db = $&gm"
    echo "f_gm_low_main_ghz = $&fgm_ghz"
  else
    echo "loop gain at 1 MHz, dummy: $&t0 at $&ph0 deg"
    echo "pm_low_dummy_deg = $&pm"
    echo "f_pm_low_dummy_ghz = $&fpm_ghz"
    echo "gm_low_dummy_db = $&gm"
    echo "f_gm_low_dummy_ghz = $&fgm_ghz"
  end
  let which = which + 1
end
.endc
.end
