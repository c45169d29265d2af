Comparator input offset by successive approximation

.param vcm=1.2 first_step=4m
vdd vdd 0 {vdd}
vss vss 0 0

* post-amplifier outputs: source resistance and the limiting amplifier load
esrcp srcp 0 vol={vcm + v(acc)/2}
esrcn srcn 0 vol={vcm - v(acc)/2}
rsrcp srcp outp 400
rsrcn srcn outn 400
cloadp outp 0 100f
cloadn outn 0 100f

* clock and sense through the kit buffers
vclk clk 0 pulse({vdd} 0 50n 0.1n 0.1n 50n 100n)
vsense sense 0 {vdd}
xbclk clk vss vss vdd vdd clk_core sky130_fd_sc_hd__buf_2
xbsense sense vss vss vdd vdd sense_core sky130_fd_sc_hd__buf_2
xbcmp cmp_core vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
cw_clk clk_core 0 5f
cw_sense sense_core 0 5f
cw_cmp cmp_core 0 3f
ccmpload cmp 0 5f

xcmp outp outn clk_core sense_core cmp_core vdd vss rx_comparator

* search: after each rising edge, step the input against the decision by a halving amount
vwindow window 0 pulse(0 1 101n 0.5n 0.5n 4.5n 100n)
bweight weight 0 v={v(window)*pow(2, -floor((time - 60n)/100n))}
bstep 0 acc i={-first_step*1p/5n*v(weight)*tanh(20*(v(cmp) - {vdd}/2))}
cacc acc 0 1p
.ic v(acc)=0

.control
save v(acc) v(cmp) v(clk_core) v(outp) v(outn)
tran 0.1n 1.32u
meas tran acc_end find v(acc) at=1.31u
let offset_mv = 1000*acc_end
print offset_mv
.endc
.end
