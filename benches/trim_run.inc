* Trim run in the dark
* Needs .param idark and gain_level in the deck.
.include ../circuits/rhotik_rx.spice
.include pi_input.inc
.include trim_ctrl.inc
.include rx_harness.inc

.param vsupply={vdd} start_level={vsupply} fuse_on=0
.param fuse0=0 fuse1=0 fuse2=0 fuse3=0 fuse4=0 fuse5=0 fuse6=0 fuse7=0 fuse8=0 fuse9=0
.param fuse_low0=0 fuse_low1=0 fuse_low2=0 fuse_low3=0 fuse_low4=0 fuse_low5=0 fuse_low6=0 fuse_low7=0 fuse_low8=0 fuse_low9=0

.control
save v(vdd) v(outp) v(outn) v(done) v(sense) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* With no bound of its own the step is held to the 0.5 ns print step; 2 ns lets the truncation
* error set it between clock edges. At tt two mismatch samples chose the same codes (magnitude 7
* and 103) with the offsets within 0.05 uV, in about three quarters of the time.
tran 0.5n 1.9u 0 2n

* read the code and the offset after done
meas tran done_level find v(done) at=1.7u
let vdiff = v(outp) - v(outn)
meas tran offset_before avg vdiff from=200n to=300n
meas tran offset avg vdiff from=1.7u to=1.9u
set wr_singlescale
set wr_vecnames
wrdata trim_wave.txt vdiff
let untrimmed_mv = abs(offset_before) * 1000
echo "untrimmed_mv = $&untrimmed_mv"
let half = v(vdd) / 2
let code_mag = 1*(v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half)
let code_sign = v(code9) gt half
let last = length(time) - 1
let sign_end = code_sign[last]
let magnitude_end = code_mag[last]
echo "trim: done at $&done_level V, sign $&sign_end, magnitude $&magnitude_end"
let offset_mv = abs(offset) * 1000
echo "offset_mv = $&offset_mv"
.endc
