Trim DAC transfer at the output

vdd vdd 0 {vdd}
vss vss 0 0

* stand-in for the dummy TIA and post-amplifier
vref tiaref 0 1.1
rtia dummy_in tiaref 2.9k
iref ibias_dac 0 4u

* code from the sweep value through the kit buffers
vcode code 0 0
bc0 d0 0 v={vdd}*(floor(v(code)/1)-2*floor(v(code)/2))
bc1 d1 0 v={vdd}*(floor(v(code)/2)-2*floor(v(code)/4))
bc2 d2 0 v={vdd}*(floor(v(code)/4)-2*floor(v(code)/8))
bc3 d3 0 v={vdd}*(floor(v(code)/8)-2*floor(v(code)/16))
bc4 d4 0 v={vdd}*(floor(v(code)/16)-2*floor(v(code)/32))
bc5 d5 0 v={vdd}*(floor(v(code)/32)-2*floor(v(code)/64))
bc6 d6 0 v={vdd}*(floor(v(code)/64)-2*floor(v(code)/128))
bc7 d7 0 v={vdd}*(floor(v(code)/128)-2*floor(v(code)/256))
bc8 d8 0 v={vdd}*(floor(v(code)/256)-2*floor(v(code)/512))
bc9 d9 0 v={vdd}*(floor(v(code)/512)-2*floor(v(code)/1024))
xb0 d0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xb1 d1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xb2 d2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xb3 d3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xb4 d4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xb5 d5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xb6 d6 vss vss vdd vdd c6 sky130_fd_sc_hd__buf_2
xb7 d7 vss vss vdd vdd c7 sky130_fd_sc_hd__buf_2
xb8 d8 vss vss vdd vdd c8 sky130_fd_sc_hd__buf_2
xb9 d9 vss vss vdd vdd c9 sky130_fd_sc_hd__buf_2

xdac dummy_in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ibias_dac vdd vss rx_trimdac

.control
dc vcode 0 1023 1
let diff = tiaref - dummy_in
let pos = diff[0,511]
let neg = diff[512,1023]
let range_pos = abs(pos[511] - pos[0])
let range_neg = abs(neg[511] - neg[0])
let range_mv = 1000*range_pos
if range_neg < range_pos
  let range_mv = 1000*range_neg
end
let step_pos = vecmax(abs(pos[1,511] - pos[0,510]))
let step_neg = vecmax(abs(neg[1,511] - neg[0,510]))
let lsb_mv = 1000*step_pos
if step_neg > step_pos
  let lsb_mv = 1000*step_neg
end
print range_mv lsb_mv
print 1000*range_pos 1000*range_neg 1000*step_pos 1000*step_neg
let dnl_pos = (pos[1,511] - pos[0,510])/(range_pos/511)
print vecmin(dnl_pos) vecmax(dnl_pos)
.endc
.end
