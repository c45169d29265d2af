* Receiver harness with the trim controller
* Needs .param vsupply, idark, start_level, gain_level, fuse_on, fuse0 to fuse9 and fuse_low0 to
* fuse_low9 in the deck.

* supply and bench current
vdd vdd 0 {vsupply}
ibias vdd ibias 50u

* photodiode and pi input
ipd_dark pd 0 {idark}
xpi pd in pi_input

* receiver and limiting amplifier load
xrx in outp outn ibias clk_rx sense gain_low code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cmp rssi vdd 0 rhotik_rx
cloadp outp 0 100f
cloadn outn 0 100f
rrssi rssi 0 10k

* canceller off at the start of every transient, as after power-up
* Its capacitor holds the gate at the supply while the supply rises. Without this the operating point
* puts the canceller at its balance with the code pins undriven, and it then takes tens of microseconds
* to release the current it found there.
.ic v(xrx.xdcc.ctl)={vsupply}

* bench clock, 10 MHz, rising edges at 50 ns + k * 100 ns
vclk clk_src 0 PULSE(0 {vsupply} 50n 200p 200p 49.8n 100n)
rclk clk_src clk 50
rclk_rx clk_src clk_rx 50

* tester: reset, start held high once raised, range, fused codes
* The range and fuse lines rise 20 ns after power-up, as a fuse read does. d_cosim passes an input
* on only when it changes, so a line held constant from time zero never reaches the controller.
vrst rst_src 0 PWL(0 0 120n 0 120.5n {vsupply})
rrst rst_src rst_n 1k
vstart start_src 0 PWL(0 0 320n 0 320.5n {start_level})
rstart start_src start 1k
* Range, 0 for the high range or the supply for the low. The receiver's operating point is
* therefore always in the high range, and the low range starts at 20 ns.
vgain gain_src 0 PWL(0 0 20n 0 20.5n {gain_level})
rgain gain_src gain_low 1k
vfuse_valid fuse_valid 0 PWL(0 0 20n 0 20.5n {fuse_on})
vf0 f0 0 PWL(0 0 20n 0 20.5n {fuse0})
vf1 f1 0 PWL(0 0 20n 0 20.5n {fuse1})
vf2 f2 0 PWL(0 0 20n 0 20.5n {fuse2})
vf3 f3 0 PWL(0 0 20n 0 20.5n {fuse3})
vf4 f4 0 PWL(0 0 20n 0 20.5n {fuse4})
vf5 f5 0 PWL(0 0 20n 0 20.5n {fuse5})
vf6 f6 0 PWL(0 0 20n 0 20.5n {fuse6})
vf7 f7 0 PWL(0 0 20n 0 20.5n {fuse7})
vf8 f8 0 PWL(0 0 20n 0 20.5n {fuse8})
vf9 f9 0 PWL(0 0 20n 0 20.5n {fuse9})
vfl0 fl0 0 PWL(0 0 20n 0 20.5n {fuse_low0})
vfl1 fl1 0 PWL(0 0 20n 0 20.5n {fuse_low1})
vfl2 fl2 0 PWL(0 0 20n 0 20.5n {fuse_low2})
vfl3 fl3 0 PWL(0 0 20n 0 20.5n {fuse_low3})
vfl4 fl4 0 PWL(0 0 20n 0 20.5n {fuse_low4})
vfl5 fl5 0 PWL(0 0 20n 0 20.5n {fuse_low5})
vfl6 fl6 0 PWL(0 0 20n 0 20.5n {fuse_low6})
vfl7 fl7 0 PWL(0 0 20n 0 20.5n {fuse_low7})
vfl8 fl8 0 PWL(0 0 20n 0 20.5n {fuse_low8})
vfl9 fl9 0 PWL(0 0 20n 0 20.5n {fuse_low9})

* trim controller
xctrl clk rst_n start cmp f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 fuse_valid
+ gain_low fl0 fl1 fl2 fl3 fl4 fl5 fl6 fl7 fl8 fl9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 sense done vdd 0 trim_ctrl
