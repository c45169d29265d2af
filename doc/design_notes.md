# Rhotik design notes

These notes keep each design failure met while building the receiver, with its cause and fix, and the
reasons where the design moved away from the plan. Figures are from the schematic at the named corner,
run with `signoff sim signoff/rhotik.toml BENCH --corner CORNER`, up to the section on the drawn core.
That section says which of its figures come from the extracted core.

## Coil value

The coil was chosen at 1.5 nH from the ac and loop benches together. Above the series resonance of the
coil with the pad side (250 fF) and the protection side (about 130 fF with the TIA's own input), the
TIA input sees almost no capacitance to ground through the coil. The feedback fraction then approaches
1 and the loop gain equals the amplifier's own gain, so that resonance must fall where the three stages
have already rolled off. A 5 nH coil puts it near 7.7 GHz, and at ff_cold it gave a second unity
crossing at 7.5 GHz with only 54 degrees of margin. At 1.5 nH the resonance moves to about 14 GHz,
where the gain margin is 10.2 dB to 11.7 dB over the four corners. The coil does little for the
bandwidth in this design (1262 MHz at 1 nH and 1311 MHz at 5 nH, tt), so nothing is lost by the
smaller value.

## Signal path

**Main loop unstable with a 5 nH coil.** An early TIA with 700 ohm drain and 150 ohm source resistors
and a 20 fF Cf had a second unity crossing at 7.9 GHz with 26.7 degrees of margin and 6.3 dB of gain
margin at tt. The cause is the coil resonance above. The fix is the 1.5 nH coil and a Cf of 15 fF.

**Stage gain below the plan.** The resistor-loaded stages reach a gain of about 1.8, not 2.2, so the
loop gain at 1 MHz is 5.8 rather than 10. The transimpedance still reaches 68.6 dBohm at tt because
Rf is 2 kohm and the post-amplifier gain is 1.58, so the plan's figure was kept.

**Noise close to the limit.** With three equal stages and a 250 fF dummy MIM the input-referred noise
was 314 nA at tt and 345 nA at ss_hot, 86 percent of the 400 nA limit. The first stage's transistor
and its source and drain resistors dominate, and the dummy input capacitance raises the dummy's
noise gain. The first stage is now 1.5 times the others at 1.5 times their current, and the dummy
MIM is 150 fF, which gives 268 nA at tt and 292 nA at ss_hot for 0.9 mA more supply current.

**Startup figure read as a unit slip.** The settled error after the supply ramp is about 0.005 mV,
which signoff takes for a figure missing its unit prefix against the 5 mV limit. The startup bench
lists error_mv in as_printed, and the trim, trim38 and drift benches list offset_mv for the same
reason.

**Untrimmed offset about twice the plan.** Over the 40 mismatch samples of the trim bench, the dark
output offset before the trim was 14.5 mV rms, against the plan's 8 mV sigma. The smallest DAC range
(85 mV at ff_cold) still covers 5.9 times that, and every sample trimmed to 0.63 mV or less.

**Pulse-width distortion at 400 uA pk-pk not met.** At that input the TIA overloads. The distortion
is 37.3 percent at tt and 14.8 percent at ff_cold, and at ss_hot and ss_cold the eye closes so far
that the measurement finds no crossing near an expected edge and stops with an error. The row is a
stretch row.

The cause is the output stage. The photocurrent would move the TIA output up by 0.8 V, but with xm3
off its 800 ohm load can lift the output only about 0.46 V above the dark level while it feeds Rf. The
rest of the current discharges the input, which falls from 1.11 V to 0.68 V at tt and cuts off the
first stage. The post-amplifier output crosses its mean when the TIA output is about 0.1 V above the
dark level, so a rising edge crosses almost at once while a falling edge waits for the loop to come out
of saturation, and the ones come out wider.

Two clamps across Rf were tried, both drawn in rx_tia so that the dummy carries the same device. The
figures below come from `signoff sim signoff/rhotik.toml eye ac loop startup --corner
tt,ss_hot,ss_cold,ff_cold -j 2`, which runs the eye bench at 20 uA and at 400 uA, and from `signoff
sim signoff/rhotik.toml trim --corner tt` after `make cosim`. The first column repeats the design
without a clamp.

*Attempt 2, diode clamp.* A diode-connected pfet_01v8_lvt (10/0.35, two fingers) was placed with its
source and well on fb and its gate and drain on in, so it sees no body effect and starts to conduct
near its threshold (0.34 V at tt). It helped little. The device carries much current only well above its threshold, and at 400 uA
the voltage across Rf still reached 0.70 V at tt. Its gate capacitance sits across Rf as extra Cf,
which took the bandwidth at ss_hot from 971 MHz to 849 MHz, below the 900 MHz stretch row.

*Attempt 3, gated clamp.* The same pfet_01v8_lvt has its gate on n2 instead. The output rises while n2
falls, so its source-gate voltage grows about 1.55 times as fast as the output swing, and it opens near
0.2 V of swing at tt. At 20 uA pk-pk it sees about 60 mV and stays in deep subthreshold. Its gate
capacitance loads n2 rather than Rf, so the bandwidth hardly moves. This clamp is kept.

| Figure | Corner | No clamp | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| eye.pwd_pct at 400 uA (%) | tt | 37.35 | 27.20 | 16.92 |
| | ss_hot | no crossing | 51.86 | 32.11 |
| | ss_cold | no crossing | 57.02 | 34.59 |
| | ff_cold | 14.77 | 13.25 | 12.49 |
| ac.zt_dbohm (dBohm) | tt | 68.61 | 68.61 | 68.61 |
| | ss_hot | 69.82 | 69.81 | 69.82 |
| | ss_cold | 70.98 | 70.98 | 70.98 |
| | ff_cold | 66.40 | 66.40 | 66.40 |
| ac.bw_mhz (MHz) | tt | 1268 | 1102 | 1259 |
| | ss_hot | 971 | 849 | 966 |
| | ss_cold | 1107 | 957 | 1104 |
| | ff_cold | 1577 | 1372 | 1560 |
| ac.inoise_na (nA) | tt | 268.3 | 262.3 | 272.9 |
| | ss_hot | 291.7 | 282.1 | 296.1 |
| | ss_cold | 254.8 | 246.5 | 259.7 |
| | ff_cold | 261.2 | 257.9 | 264.9 |
| loop.pm_main_deg (deg) | tt | 81.0 | 85.4 | 81.1 |
| | ss_hot | 83.9 | 88.0 | 84.3 |
| | ss_cold | 81.2 | 85.7 | 81.2 |
| | ff_cold | 80.0 | 84.4 | 80.1 |
| loop.pm_dummy_deg (deg) | tt | 69.4 | 75.9 | 69.8 |
| | ss_hot | 75.0 | 80.8 | 75.3 |
| | ss_cold | 71.9 | 78.1 | 72.3 |
| | ff_cold | 65.7 | 72.8 | 66.1 |
| eye.eye_mv at 20 uA (mV) | tt | 53.03 | 53.02 | 53.02 |
| | ss_hot | 60.91 | 60.01 | 60.87 |
| | ss_cold | 69.18 | 69.08 | 69.18 |
| | ff_cold | 41.25 | 41.24 | 41.23 |
| startup.error_mv (mV) | every corner | 0.0051 or less | 0.0051 or less | 0.0051 or less |
| trim.offset_mv, 10 samples (mV) | tt | not run | not run | 0.573 |

In the dark the clamp has no voltage across it. Its current, read from a copy of the eye bench's run at
20 uA pk-pk that saves the device's drain current, peaks at 10.5 nA at ss_hot and 9.2 nA at ff_cold, about 0.05
percent of the signal, and the dummy's stays below 0.1 nA.

The row is still missed at ss_hot and ss_cold. At those corners the pfet_01v8_lvt threshold is near
0.5 V, so the clamp needs n2 to fall about 0.6 V before it carries the current. That cuts off xm3,
the output again rises about 0.37 V, the input falls to 0.81 V and the first stage saturates (n1 at
1.57 V at ss_cold). A clamp driven from the TIA's own nodes can't do better with the kit's lowest
threshold device. Holding the swing near 0.15 V at every corner would need a clamp with its own
reference, for example a gate bias from a replica in rx_bias, or a gain control that lowers the
feedback resistance at large inputs.

## Trim DAC

**Worst step near the limit at ss_cold.** The first DAC drew each binary sink as one wide device with
nf, and the worst step reached 0.477 mV at ss_cold against the 0.5 mV limit. The kit's models shift the
threshold at the slow and fast corners by an amount that depends on the device's total width, so the
narrow LSB sinks carried less than their share while the wide MSB sinks and the reference did not,
and every step from 4k+3 to 4k+4 came out large. At tt the shift is zero, which hid it. Every sink and
the reference are now `m=N mult=N` copies of one 0.5/8 unit, and the worst step at ss_cold is 0.299 mV.

**DAC bench slow to converge.** About 85 percent of the DC points of the dac bench need dynamic gmin
stepping, so one run takes about 50 s of CPU against a 20 s budget. It happens only when kit buffers
(or any resistive driver) drive the code pins with the TIA present. Tighter iteration limits, looser
tolerances, rshunt, gmin, KLU, gear, smooth code ramps and loads on the code lines did not help, and
the cause is not found. The bench keeps the kit buffers, because they are what drives the DAC on the
chip, and the CPU table books the measured time.

**Sign mirror not held off.** While the DAC sinks (c9 high), the PMOS sign mirror was left floating. A
small PMOS (xpoff) now pulls its gate to vdd in that state.

**Noise raised by the DAC at full scale.** The noise row is judged at code 0, where the DAC carries no
current. The noise_trimmed bench sets magnitude 511 in each sign, balances the output with a dark
current, and integrates the noise as the ac bench does. With the first DAC the noise rose over the ac
bench's figure at every corner, by more than 10 percent at three of them:

| Corner | ac (nA) | Sourcing (nA) | Sinking (nA) | Rise |
|---|---|---|---|---|
| tt | 268.3 | 293.1 | 298.1 | 11.1 % |
| ss_hot | 291.7 | 313.9 | 317.2 | 8.8 % |
| ss_cold | 254.8 | 275.4 | 281.2 | 10.4 % |
| ff_cold | 261.2 | 288.9 | 293.6 | 12.4 % |

The noise summary at tt showed two causes. While sourcing, the sign mirror's PMOS pair (xpout and
xpdiode, 10/0.35 at about 0.2 V of overdrive) gave 7.4 and 2.2 percent of the output noise power.
While sinking, the sign device xsink gave as much as the largest binary sink (4.9 percent each). Its
source node carries the drains of all 511 sink units behind the switches. That capacitance is large
enough that most of its channel noise reaches the output in the band, so a device with less gm, not
more, makes less noise there, and it also filters the sinks' own noise.

The attempts, each run with `signoff sim signoff/rhotik.toml noise_trimmed ac --corner tt,ss_hot,ss_cold,ff_cold`:

| Attempt | Worst rise, sourcing | Worst rise, sinking | Result |
|---|---|---|---|
| xsink and xsource 6/0.15 | 10.5 % (ff_cold) | 13.8 % (ff_cold) | worse: more gm passes more noise, and the wider drain loads the dummy input |
| xsink and xsource 1/0.5 | 10.5 % (ff_cold) | 7.5 % (ff_cold) | kept |
| xsink and xsource 0.5/1 | 9.2 % (ff_cold) | 3.8 % (ff_cold) | rejected: sum fell to 0.08 V at ss_hot, the sinks left saturation and the range at ss_hot fell from 114.1 to 81.8 mV |
| lvt mirror 10/0.5 over 5.5 kohm of res_high_po | 5.5 % (ff_cold) | 7.5 % (ff_cold) | noise met, but the worst step grew to 0.384 mV at tt, the first step of the sourcing sign, and to 0.399 mV at ss_hot |
| lvt mirror 16/1, two fingers, over 5.5 kohm | 4.6 % (ff_cold) | 7.5 % (ff_cold) | steps even at tt, but xpout only 54 mV above its saturation voltage at ss_hot |
| lvt mirror 20/1, two fingers, over 5.5 kohm | 4.9 % (ff_cold) | 7.5 % (ff_cold) | 81 mV above saturation, but the first sourcing step was 0.431 mV at ff, 0 C, 1.89 V with the resistors high (`make crossings`), against 0.337 mV with the first DAC |
| regular mirror 20/0.5, two fingers, over 3.3 kohm, xsource back at 2/0.15 | 5.4 % (ff_cold) | 7.4 % (ff_cold) | kept |

At a few LSB the mirror runs in weak inversion, where the difference between the drain voltages of
the diode and of xpout moves the output current. At code 1 at that crossing the lvt diode's drain sat
0.27 V below the supply and that of xpout 0.79 V below it, so the first step of the sourcing sign came
out up to 1.9 times the mean step, and a longer device only reduced this. With a regular threshold the
diode's drain sits 0.80 V below the supply and the first steps are as even as with the first DAC
(0.335 mV at that crossing). The
regular devices leave less room, so they are wide and degenerated by 0.15 V, and xsource is short
again so that it drops little below the mirror. While sourcing, sum stays at 0.31 V or more and the
binary sinks at least 0.19 V above their saturation voltage at every corner, and xpout at least 0.26 V
above its own. The sign devices at 1/0.5 keep sum at 0.47 V or more while sinking.

With the final DAC:

| Corner | ac (nA) | noise_trimmed (nA) | Rise | DAC range (mV) | DAC LSB (mV) | Dummy loop margin (deg) |
|---|---|---|---|---|---|---|
| tt | 268.5 | 285.4 | 6.3 % | 106.6 | 0.236 | 69.4 |
| ss_hot | 291.8 | 304.9 | 4.5 % | 118.0 | 0.263 | 75.0 |
| ss_cold | 254.9 | 270.1 | 6.0 % | 126.3 | 0.294 | 72.0 |
| ff_cold | 261.3 | 280.8 | 7.4 % | 88.0 | 0.192 | 65.8 |

The trim bench trimmed every one of its 10 samples to 0.438 mV or less at tt and 0.627 mV or less at
ss_hot, and the kept 38 mV case to 0.012 mV at tt. The drift bench held every sample within 1.91 mV at
ss_hot, and the receiver bench at tt made no bit errors at 11.96 mW.

## Comparator

**Offset sigma of 1.68 mV in the first draft.** A 300 uA switched tail formed the channel of the
400 um2 input pair at every falling clock edge, so both gates dipped by about 170 mV through the
400 ohm source, the switch and the series resistor, and mismatch of those turned the kickback into
offset. A weak 15 uA tail instead took longer than the 50 ns window to form the pair's charge, and the
latch made no decision. A sense-gated hold device now keeps about 120 uA in the pair through the reset
phase, and a switched tail adds current for regeneration. That gave about 1.0 mV over 30 samples.

**Latch offset then dominated.** A 16/2 latch regenerated slowly while its nodes sagged, so its mismatch
and the turn-off of its reset devices appeared at the input, and longer latches stopped deciding in
time. A 128/1 latch with 4/0.6 reset devices and a 400/2 input pair give 0.287 mV over 30 samples at tt.

**Comparator current above the plan.** The comparator draws about 140 uA while sense is high, more than
the plan's 0.1 mA for the DAC and the comparator together. It draws nothing once sense falls, so the
receiving power is not affected.

## Trim controller in ngspice

**Icarus can't be run twice in one ngspice process.** The ivlng route of d_cosim failed on the second
analysis of a deck, and the drift bench needs several. The controller is built with Verilator through
vlnggen (`make cosim`) instead.

**d_cosim drives no outputs in an operating point.** The drift bench was planned with .op points at
0 and 85 C, but the controller's outputs stay undriven there. The bench runs a short transient at
each temperature instead, with the fused code applied through the controller's fuse inputs after a
reset.

**Fused code never reached the controller.** The first drift run held offsets of up to 30.6 mV at
ss_hot, about the untrimmed offset, because the code pins stayed at zero after the reset. The fuse
lines were constant from time zero, and d_cosim passes an input on to the model only when it changes,
so the controller never saw fuse_valid. The bench's fuse lines now rise 20 ns after power-up, as a
fuse read does, and the worst held offset at ss_hot fell to 1.85 mV over 10 samples.

**vlnggen reorders ports.** The wrapper rx_trim_ctrl_cosim has one input vector and one output vector.

## Trim controller around the model

The logic bench (`sh tests/logic/run_logic.sh`, or `make test-logic`) runs the controller's RTL
against the real-number model in Icarus and in Verilator, once for each model parameter file in the
script's list, and then the reset test in Icarus. You can give other parameter files as arguments.
The model bench (tests/logic/tb_trim_model.sv) drives a dark offset into the model, lets the
controller trim it, and compares the code with a truncating search that the bench runs itself on
the model's output and DAC lines. A trim passes when its code is one that the reference accepts and
its residual, with the comparator offset, lies within one LSB of zero on the side of the starting
offset.

| Group | Dark offsets or sequence |
|---|---|
| Fused code | fused code on the pins after reset and with fuse_valid toggled, then a trim over it |
| Sign decision | on the zero-code boundary, one step and a quarter step either side |
| Code boundaries | codes 1, 2, 127, 255, 256, 257, 510 and 511 of both signs, exactly on, one step and half a step either side |
| Out of range | two LSBs, 20 percent and 300 mV beyond full scale of each sign |
| Spread | 24 pseudo-random offsets over 1.1 times both ranges |
| Sequences | start held past done, a repeated trim, start raised during a trim, reset during a trim |

The comparator in the model decides 50 ns after each code change, from an input that settles with
the time constant comparator_tau_s. A decision whose settled input lies closer to zero than the
settling left over from the previous code is counted as a tie, and the reference accepts both
outcomes. The leftover is the step between the two codes' outputs times exp(-50 ns / tau), carried
from step to step. With the example parameters the ties came from the offsets exactly on a boundary
or one whole step away (which land on the next boundary), and from one other offset (31 mV) that
lies 2 uV from a boundary.

**The bench must see an early decision.** With the example parameters (tau 7 ns), moving the
decision closer to the code change with `+decision_ns=N` gave 76, 60, 37, 31 and 11 failures at 5,
10, 20, 30 and 40 ns, and none at 50 ns. The script reruns the first parameter file at 5 ns and
stops with an error if that run has no failure.

**Verilator build of the model bench took 5 min 45 s.** Verilator expands a function at each call,
and the model's output_v pulls in the whole complex-valued transimpedance, so the first bench with
output_v called from many places became 60 MB of C++. The bench now reads the model's output through one
process, and the build takes about 11 s at `-j 2` with the C++ compiled at -O0.

**Residual beyond one LSB where the DAC lines start apart.** The controller takes the sign on the
sourcing line at zero magnitude. When the sinking line starts below the sourcing line, an offset
just above the sign decision is trimmed to sinking code 0, on the wrong side. With a hand-made
parameter file (sourcing zero +0.7 mV, sinking zero -0.5 mV, comparator offset 0.3 mV) a dark
offset of -1.0 mV ended at -1.2 mV. The bench prints such cases as beyond the DAC's reach rather than
failing the controller, so look for them in the logs when the corner parameter files change.

**Reset at time zero without an edge.** When rst_n takes its low value in its declaration, Icarus
raises no negative edge, and sense and done stay unknown until the first clock edge, where the
reset branch acts synchronously (2 unknown bits at 1 ps). A real flip-flop is held by the level, so
the RTL was not changed. The reset test (tests/logic/tb_trim_reset.sv) drives rst_n low with a
nonblocking assignment at time zero and found no unknown output in 109 samples.

**A start held high through reset began a trim.** The start synchroniser was reset to 000, so a
start pin already high when rst_n rose looked like a rising edge two clocks later, and the
controller ran a trim that overrode the fused code. A part with start strapped high would have
retrimmed at every power-up. The synchroniser now resets to 111, and a trim needs start to fall and
rise again after reset. The model bench's case "start held high through a reset" failed on the old
RTL (one failure in Icarus) and passes now. The ngspice benches release rst_n 200 ns before start
rises, so their timing is unchanged.

## Bench control code

**A `>` in a `let` expression is a redirection.** `let done_bit = done_level > v(vdd)/2` wrote a file
named after the right-hand side and left the vector undefined. Comparisons use `gt`.

**A control-section measure can't take par().** The first trim bench measured
`avg par('v(outp)-v(outn)')` and every run failed with no such vector. The difference is now made
with `let` and measured as a vector.

**Vectors of an earlier analysis are out of scope.** After a second `tran`, `noise` or `reset`, the
vectors of the first plot can't be named. Values carried across analyses go through `set` variables.

**Scratch runs differ from signoff runs.** A plain `ngspice -b` on the same deck gave an operating
point 13 mV away, because signoff runs with ngbehavior=hsa. Scratch folders carry a .spiceinit with
`set ngbehavior=hsa`.

**An echo can't index a vector.** The first DAC deck of the model bench printed `$&diff[0]`, and
ngspice answered "no such variable". Each element is now copied into a vector of its own with `let`
before it is printed.

## Drawn core

The core is drawn by one Magic script, layout/rx_core.tcl, which places the kit's device generators
and draws every wire at fixed coordinates. `make layout` builds it from scratch into build/layout/
(rx_core.mag, its generated subcells and rx_core.gds), and `make layout-plot` redraws
doc/plots/rx_core_layout.png from that GDS. You check it with
`signoff extract signoff/rhotik_core.toml rx_core`, which writes build/extracted/rx_core.spice in
seconds, and sign it off with `signoff run signoff/rhotik_core.toml`.

![rx_core layout](plots/rx_core_layout.png)

### Floorplan

Every device of the two TIAs is split into equal units, and the units of main (A) and dummy (B) sit
in the order A B B A about one vertical centre line. The rows are stacked by stage, and stage 2 is
upside down so that neighbouring stages share their supply rails.

| Row, bottom to top | Contents |
|---|---|
| MIM | dummy_in MIM (8.5 x 8.5), bottom plate on a metal3 vss bar, overload clamp units on either side |
| Rf | six 1.41 x 3.12 strips D A B B A D, Cf of main and dummy on either side, mirrored |
| stage 1 | source strips (2.85 x 1.08), xm1 units (nf 6, 2.5 um fingers), load strips (1.41 x 3.42) |
| stage 2 | load strips (1.41 x 5.77), xm2 units (nf 4), source strips (2.85 x 2.25) |
| stage 3 | source strips (2.85 x 2.25), xm3 units (nf 4), load strips (1.41 x 5.77) |

Every resistor row has a shorted dummy strip at each end. Between a row of devices and the next
runs a channel of metal3 tracks, one a net, which the devices reach through vertical metal2 stubs.
Within a channel every stub from one side crosses the whole channel, so main and dummy stubs have
equal lengths. Main tracks start at a column of metal4 trunks on the left and dummy tracks at a
mirrored column on the right, and every track is 21.9 um long. The trunks carry in, n1 and n2 from
one channel to the next. The main tracks and the dummy tracks of a channel are kept 2.4 um apart.
Supply rails run on metal2 over the resistor heads, vdd and vss trunks run on metal3 at both sides,
and a substrate ring with taps in both vss rails and beside each transistor row surrounds the core.
Every port is labelled on a metal3 track or trunk. The first release's core was 37.6 um by 118.1 um
(4442 um2). With the second gain range it is 37.6 um by 258.5 um (about 9720 um2), laid out as in
"Drawn core with the low range" below.

### Overload clamp

The clamp of each TIA (xmclamp, pfet_01v8_lvt 10/0.35) is drawn as two units of w 5 um, nf 1, so the
units keep the 5 um finger of the device that was characterised on the schematic. The four units lie
on their sides beside the dummy MIM, 12 um left and right of the centre line and 2 um and 12 um above
the bottom of the core. They form a cross-coupled quad about the MIM, with main at upper left and
lower right and dummy at lower left and upper right. Each unit keeps the generator's n-tap ring in its own n-well, and local
interconnect joins the source strip to the ring, so each well sits on its own TIA's fb (fb for main,
fb_ref for dummy).

An upper unit takes the nets of its own side. Its drain and source reach in and fb through metal2
stubs that cross the whole feedback channel, like every other stub. Its gate takes n2 from a metal4
line at x = -14.9 um (main) or +14.9 um (dummy), which leaves the n2 trunk at x = -13.0 um or
+13.0 um at the height of the dummy d2 track, so both lines are 55 um long. Six metal1 lines under
the MIM, shielded by its vss bottom plate, carry in, n2 and fb of each TIA across to the lower unit
on the far side, and the lower units reach them through metal2 risers.

| Line | Main height (um) | Dummy height (um) |
|---|---|---|
| in | 10.3 | 6.1 |
| n2 | 9.1 | 4.9 |
| fb | 7.9 | 3.7 |

The n2 line lies between in and fb in each group, because coupling between in and fb adds to Cf.
Every main line has the length of its dummy line, and the vertical runs of each net add up to the
same length for both TIAs, because the lines lie between the upper and the lower units. In each
upper unit the drain stub is the inner one and the source stub the outer one, and in each lower unit
the other way round, so that no stub crosses a line of the other terminal of its own TIA.

### Schematic changes for the layout

The schematic of rx_tia was split so that it matches the drawn units. The totals and values are
the same within 0.3%, and the wire capacitors are gone, because the extracted netlist now carries
the wiring.

| Device | Before | Drawn |
|---|---|---|
| xm1 | w 30, nf 15 | two units of w 15, nf 6 |
| xm2, xm3 | w 20, nf 10 | two units of w 10, nf 4 each |
| xrd1 | 2.85 x 3.42 | two parallel 1.41 x 3.42 strips (523 ohm) |
| xrd2, xrd3 | 1.41 x 2.27 | two parallel 1.41 x 5.77 strips (788 ohm) |
| xrs1 | 5.73 x 1.06 | two parallel 2.85 x 1.08 strips (131 ohm) |
| xrs2, xrs3 | 5.73 x 2.24 | two parallel 2.85 x 2.25 strips (197 ohm) |
| xrf | 1.41 x 7.47 | two series 1.41 x 3.12 segments (1958 ohm) |
| xmclamp | w 10, nf 2 | two units of w 5, nf 1 |

Junction areas are those of the generated units (0.33 um inner and 0.31 um outer diffusion, drains
on the inner strips). A clamp unit has one 0.29 um diffusion strip on each side of its gate
(ad = as = 1.45 um2, pd = ps = 10.58 um). The source resistors can't be split in series at 5.73 um, because the head
resistance alone is more than half of xrs1.

### Failures met

**Devices placed at half their coordinates.** The placement helper mixed Magic's internal units
(5 nm) with lambda, so every cell landed at half its intended position and Magic's full rules gave
478 errors. The helper now works in internal units throughout.

**Gate stubs off their links.** The first-stage gate stubs were 0.2 um to the left of the gate
link, and Magic reported 24 metal2 spacing errors against the resistor stubs. The offset now
follows the generator's first strip.

**in shorted to dummy_in.** LVS reported the ports in and dummy_in shorted. The metal4 riser from
the main Cf's bottom plate had been drawn on the dummy side, on top of the dummy's riser. A sign was
wrong in the script.

**in, fb and vss shorted.** LVS then reported in, fb and vss as one net. The metal1 that shorts
each dummy Rf strip was drawn with the strip's length as its width and covered the head of the
neighbouring main strip. The short was found by erasing metal1 region by region in a flattened copy
and selecting the net from the in track. The dummy short now takes the strip width.

**Main and dummy coupled.** The first clean extraction had 6.7 fF between in and dummy_in, 7.0 fF
between the two n1, 7.1 fF between the two n2 and 4.0 fF between out and ref_out, because the main
and dummy tracks of each channel ran side by side 0.4 um apart for 26.6 um. The two groups are now
2.4 um apart, the tracks are cut to 21.9 um, and the dummy drain stubs and the main load stubs are
moved away from each other. The coupling between paired nets is now 1.1 fF to 2.4 fF.

**Latch-up distance.** Once the channels were taller, ten third-stage units were more than 15 um
from a substrate tap (LU.2 in Magic's full rules). A tap beside each transistor row, strapped to the
ring on metal1, fixed it.

**Metal1 area at the clamp gate pads.** The first drawn clamp gave 4 KLayout errors (m1.6) and 12
Magic errors (met1.6, metal1 area under 0.083 um2) at the gate pads that carry no via. The
generator's gate pad of a unit with nf 1 has only 0.071 um2. Both gate pads of every unit are now
widened to 0.375 um by 0.31 um.

**in and fb coupled by the clamp wiring.** In the first drawn clamp the in and fb lines ran side by
side 0.5 um apart, and the drain and source stubs of each upper unit ran 0.9 um apart. The
extraction gave 8.5 fF between in and fb (4.8 fF more than before the clamp), which acts with Cf, and
`signoff sim signoff/rhotik_core.toml core --corner tt,ss_hot` gave 1318 MHz at tt and 1048.9 MHz at
ss_hot. Copies of the ss_hot deck, with the clamp devices and the wiring of the core before the clamp,
showed where it came from: 1 fF more between in and fb takes 0.7% from the bandwidth, while 13 fF
more on n2 raises it by 0.5%. The n2 line now
separates in from fb, and the stubs of each upper unit are 2.1 um apart. The coupling fell to 6.7 fF
(main) and 7.1 fF (dummy), and the bandwidth rose to 1336.5 MHz at tt and 1064.0 MHz at ss_hot.

**Clamp units slower than the single clamp.** Each unit with nf 1 has its own drain, so the split
doubles the drain junction on in (2.9 um2 and 21.16 um for each TIA, against 1.45 um2 and 10.58 um).
The junction lies between in and the well on fb, where it acts with Cf. Copies of the core deck on
the schematic gave these figures:

| Clamp on the schematic | bw at tt (MHz) | bw at ss_hot (MHz) |
|---|---|---|
| none | 1424.8 | 1107.1 |
| one device, w 10, nf 2 | 1403.1 | 1088.8 |
| two units, w 5, nf 1 | 1370.9 | 1060.9 |

Units of w 2.5 um with nf 2 would share their drain between two fingers, but a 2.5 um finger falls
in another model bin (1 um to 3 um) than the characterised 5 um finger, so they were not used.

### Loads on the paired nets

Wiring capacitance from the extracted netlist (every coupling counted on both of its nets), and the
coupling between the two nets of a pair. dummy_in includes about 9 fF of the dummy MIM's own plate
edges and riser.

| Main net | Main (fF) | Dummy net | Dummy (fF) | Between them (fF) |
|---|---|---|---|---|
| in | 28.1 | dummy_in | 37.3 | 1.9 |
| fb | 22.0 | fb_ref | 22.0 | 1.5 |
| out | 10.8 | ref_out | 9.5 | 2.1 |
| n1 | 24.9 | n1 (dummy) | 24.0 | 2.4 |
| n2 | 39.0 | n2 (dummy) | 38.2 | 2.4 |
| s1 | 18.1 | s1 (dummy) | 16.8 | 2.0 |
| s2 | 12.8 | s2 (dummy) | 11.5 | 2.2 |
| s3 | 15.3 | s3 (dummy) | 14.1 | 1.9 |

The clamp adds 8.1 fF on in and 8.0 fF on dummy_in, 14.5 fF on fb and 14.6 fF on fb_ref, and
13.0 fF and 13.3 fF on the two n2 nets. Most of the fb share is the two n-wells, which carried 6 fF
in an extraction with the wells left floating. The n2 share is mostly the 55 um metal4 line. Between
in and fb the clamp adds 3.0 fF in each TIA (6.7 fF and 7.1 fF in all), between in and n2 1.5 fF,
and between fb and n2 2.3 fF.

Apart from the clamp, the main nets carry about 1 fF more than the dummy ones. Each main track is the lower one of its
channel, next to the transistor row below, and the main load strips sit next to the vdd dummy strips.
The difference is about 2% of the node load. Inside each transistor unit the metal2 drain and source
straps cross the opposite strips, which gives about 6 fF between n1 and s1.

### Extracted against schematic

The core bench (benches/core.sp) drives the main input through the pi input, loads both outputs
with rx_postamp (tail from rx_bias at 50 uA) and 100 fF per side, and closes both loops at the
ports. dummy_in carries only the core's own MIM. Figures from
`signoff sim signoff/rhotik_core.toml core --corner CORNER`, with `--schematic` for the schematic.

| Corner | Extracted bw (MHz) | Schematic bw (MHz) | Extracted Zt (dBOhm) | Schematic Zt (dBOhm) |
|---|---|---|---|---|
| tt | 1336.5 | 1370.9 | 64.08 | 64.08 |
| ss_hot | 1064.0 | 1060.9 | 65.21 | 65.21 |
| ss_cold | 1173.4 | 1196.2 | 65.06 | 65.07 |
| ff_cold | 1610.5 | 1660.6 | 62.73 | 62.73 |

`signoff run signoff/rhotik_core.toml` gives SIGNOFF PASS with these figures (DRC clean in KLayout
and Magic, LVS 47 devices and 8 ports, 282.7 fF of wiring). Before the clamp the extracted core was
1457.0 MHz at tt and 1151.8 MHz at ss_hot. With the clamp it lies between 3% slower and 0.3% faster
than the schematic. The wiring adds about 6.7 fF between in and fb, which acts with Cf.

The extracted response now peaks by 0.41 dB at tt, 0.18 dB at ss_hot, 0.38 dB at ss_cold and
0.47 dB at ff_cold, against 0.11 dB or less before the clamp and none on the schematic. These figures
come from copies of the core deck with a `meas ac ... max` of the response added. The clamp devices
alone, with the wiring of the core before the clamp, give 0.18 dB at tt, and 13 fF more on each n2
gives 0.34 dB, so the n2 line is the larger part.

The receiver benches were also run on the extracted core with a local configuration that lists the
drawn rx_core and the schematics of the other blocks.

| Figure | Corner | Extracted, clamp | Schematic, clamp | Extracted, before the clamp |
|---|---|---|---|---|
| loop.pm_main_deg (deg) | ff_cold | 72.3 | 81.3 | 73.5 |
| loop.pm_dummy_deg (deg) | ff_cold | 59.0 | 67.9 | 59.6 |
| loop.pm_main_deg (deg) | tt | 72.5 | 81.6 | 73.6 |
| loop.pm_dummy_deg (deg) | tt | 61.4 | 70.9 | 62.1 |
| ac.bw_mhz (MHz) | ss_hot | 1001.6 | 975.3 | 1066 |
| ac.inoise_na (nA) | ss_hot | 330.7 | 293.4 | 320.7 |

The noise rises because the wiring adds about 28 fF on in and 37 fF on dummy_in, of which the clamp
brings 8 fF each.

## Real-number model

The model (model/rhotik_rx.sv) computes the midband transimpedance and the bandwidth from the pi
input, the three TIA stages, Rf and Cf, the TIA's input capacitance and the post-amplifier, the
trim from one DAC line for each sign and a comparator with an offset and an input time constant, and
the average-current canceller with its RSSI output (see Canceller and RSSI below). The
model bench (`signoff sim signoff/rhotik.toml model --corner CORNER`, scripts/model_bench.py) takes
every parameter from block simulations at the corner, with rx_core extracted, and then compares the
model's midband transimpedance with that of the whole path on transistors.

| Deck (benches/model/) | What it simulates | Parameters |
|---|---|---|
| tia_open.sp | the main TIA in the signal path with its loop opened between out and fb, in three copies that drive in, out and fb in turn | stage gains and poles, Rf, Cf, input capacitance, output resistance, feedback node capacitance, the pi input as simulated |
| postamp.sp | the post-amplifier with the comparator and limiting amplifier load, driven on inp alone | gain and pole |
| dac_lines.sp | the dark path at codes 0, 511, 512 and 1023 | zero and range of each sign |
| comparator.sp | the comparator behind 400 ohm and 100 fF, as in the comparator bench, with no mismatch | offset (14-step search), input time constant (AC, clock and sense high) |
| dcc.sp | rx_dcc alone with its bias from rx_bias, its output held at the TIA's input level and its inputs about the post-amplifier's output level, at 5, 20, 50, 100 and 200 uA of source current | balance, integrator constant and lag of the canceller, its off current, RSSI scale |
| path.sp | the whole signal path, as in the ac bench, then an operating point with 50 uA of average photocurrent | circuit_zt_dbohm, circuit_bw_mhz, circuit_rssi_ua |

Every deck that holds the signal path also holds rx_dcc with the host's 10 kohm on rssi. It acts
(sense low) in all of them except dac_lines.sp, where sense holds it off as during a trim. The
levels that dcc.sp needs come from the operating points of tia_open.sp and postamp.sp.

Each copy of the opened TIA keeps its operating point through a 1 kH coil from out to fb, and 1 F
capacitors hold the other nodes at AC ground. Stage gains and poles come from the voltages at in, n1,
n2 and out, which the extracted core names, each fitted with one pole up to its -3 dB point. The gain
is the response at 1 MHz, and the pole comes from a least-squares fit of the inverse response.

`make model-params` runs the bench at the four corners, one after another, and copies each
parameter file to model/params/. `make model-records` runs the trim controller's RTL against the
model at those parameters over the whole input range and writes doc/model_records.md.

With the bench as committed, the model agrees with the transistors as follows.

| Corner | Model (dBohm) | Path (dBohm) | Error (dB) | Model bandwidth (MHz) | Path bandwidth (MHz) |
|---|---|---|---|---|---|
| tt | 68.585 | 68.585 | 0.00012 | 1186.5 | 1224.9 |
| ss_hot | 69.775 | 69.775 | 0.00012 | 943.8 | 975.9 |
| ss_cold | 70.954 | 70.954 | 0.00016 | 1042.5 | 1073.6 |
| ff_cold | 66.383 | 66.383 | 0.00008 | 1419.2 | 1482.9 |

The model's bandwidth is 3% to 4% low. The post-amplifier's response stays flat to about 1 GHz and
then falls faster than one pole, so the fitted pole lies below its -3 dB point. The bandwidth is not
judged by a row.

**Stage poles below the plan's budget.** The plan put each TIA stage's pole at 10 GHz or more at tt
and 8 GHz at ss_cold. The model bench reads 4.8, 2.6 and 2.9 GHz at tt and 4.3, 2.3 and 2.5 GHz at
ss_cold on the extracted core (model/params/), because each stage drives the next stage's gate, its
drain junctions and, on the core, 25 to 39 fF of wiring on n1 and n2. The loops still hold their
margins at every corner (72.3 degrees main and 59.1 degrees dummy at ff_cold in the loop bench), so
the budget that binds is the loop bench's margin, and the plan's pole figure is not used further.

### Failures met

**Model 0.55 dB above the transistors.** The model as first written took the open-loop gain, loop
opened and fb at AC ground, as the gain from in to out in the closed loop. At tt that gain is 5.90,
while the closed loop gives 4.08. The output stage has 715 ohm of output resistance, and Rf (1993 ohm)
loads it, so the model read 69.159 dBohm against 68.614 dBohm on the path (0.545 dB). The other
corners gave 0.598 dB (ss_hot), 0.543 dB (ss_cold) and 0.535 dB (ff_cold). The model now takes the
output resistance (stage3_output_ohm) and the feedback node's capacitance to ground (c_fb_f, 44 fF at
tt), and computes the closed-loop gain as
A = (Au + Zo Yf) / (1 + Zo (Yf + s Cfb)), with Zo = Ro / (1 + s/w3).

**Cf read 59 fF.** The first opened deck took Yf from the current that leaves fb for its AC ground
while in is driven. That current also holds what n1 and n2 couple into fb (the clamp's gate lies on
n2 and its source on fb), and n2 swings 3.3 times as much as in, so Cf came out at 59 fF rather than
26 fF at tt. Yf is now taken
from a copy that drives fb while in and out are at AC ground, and the current into in's ground is
sensed.

**A trim record flagged at the edge of the range.** The first `make model-records` reported one
offset at ss_hot (-117.8445 mV) as out of range with code 510 rather than 511. The model's comparator
offset at ss_hot is 65.9 uV, so the search brings the output to -65.9 uV, and that offset lay within
the range once the offset is counted. The summary now moves the range edges by the comparator offset.

### Planted fault

tests/faults/dac_mirror_width.patch types the DAC's output mirror device xpout 2 um wide in place of
20 um. The dac bench then gives a range of 40.7 mV at tt, 44.0 mV at ss_hot, 50.5 mV at ss_cold and
33.3 mV at ff_cold against the dac_range row's 50 mV, and the model bench at tt reads
dac_source_range_v as 40.7 mV rather than 106.6 mV, so the model's sourcing LSB falls from 0.209 mV to
0.080 mV. Two slips on the DAC's reference diode were tried first and were not caught: units 4 um long
in place of 8 um gave 63.3 mV at tt and 53.4 mV at ff_cold, and units 1 um wide in place of 0.5 um
gave 53.0 mV at ff_cold.

### Canceller and RSSI

The model treats rx_dcc as a first-order average. The canceller current moves towards its balance
at the receiver's low-frequency cutoff for the current it carries, and the rssi pin carries a fixed
scale of that current. At balance the averaged output stands at the canceller's balance voltage,
which is the built-in offset raised a little by the error amplifier's finite gain (about 1200 at tt),
so the current is

i = (v_out - dcc_offset_v) / (Zdc + dcc_droop_ohm), and never below zero,

where v_out is the output with the canceller held off (dark offset, DAC shift and Zdc times the
photocurrent) and Zdc is the model's own transimpedance at DC. The loop gain is
Zdc K(i) / (s (1 + s/wl)), with the integrator constant K(i) = K_max i / (i + I_knee) from the
canceller's input voltage to its output current, and wl the lag above it. The model solves the
-3 dB point of 1 / (1 + loop) in closed form (dcc_cutoff_hz) and steps the current every 10 ns at that
cutoff. K follows the source device, whose degenerated transconductance gm / (1 + gm Rs), with gm
proportional to the current in weak inversion, has exactly this form. While sense is high the
current is zero, as the circuit clears its capacitor. Starting from zero, the rate is taken at the
off current, because K vanishes with the current.

| Parameter | Meaning | Taken from dcc.sp |
|---|---|---|
| dcc_offset_v | balance of outp - outn at zero current | straight line through the balances at the five currents |
| dcc_droop_ohm | rise of the balance per ampere of canceller current | slope of that line |
| dcc_rate_a_per_vs | integrator constant K_max at high current, A/(V s) | abs(i/v) times 2 pi f at 10 kHz at each current, fitted as 1/K = 1/K_max + I_knee/(K_max i) |
| dcc_knee_a | current I_knee at which K is half of K_max | the same fit |
| dcc_lag_hz | lag pole above the integrator | real part of v/i from 20 kHz to 100 kHz, which falls as w^2 / (K wl), mean over the currents |
| dcc_off_a | source current with both averages equal | operating point at zero difference |
| rssi_scale_ohm | rssi pin voltage per ampere of canceller current, into 10 kohm | mean ratio at the five currents |

The fits hold the five points as follows at every corner: the balance line within 50 uV, the law of
K within 3.1%, the lag within 0.7% of its mean, and the RSSI scale within 0.41%.

output_v(code), which the comparator and the trim testbenches read, is the output with the
canceller held off, because the comparator only decides while sense holds it off. average_output_v
adds the canceller. The trim benches therefore stay exact when a positive dark offset beyond the
DAC's range lets the model's canceller act between trims. photo_current_a is the average
photocurrent drawn from the photodiode, and dcc_current_a and rssi_v give the canceller current and
the rssi pin voltage as the model runs.

| Corner | dcc_offset_v (mV) | dcc_droop_ohm | K_max (A/(V s)) | I_knee (uA) | Lag (kHz) | Off current (nA) | rssi_scale_ohm |
|---|---|---|---|---|---|---|---|
| tt | 0.447 | 1.27 | 206.4 | 21.7 | 224.0 | 0.045 | 1006.6 |
| ss_hot | 0.575 | 1.86 | 135.5 | 18.7 | 186.0 | 1.57 | 1006.9 |
| ss_cold | 0.503 | 1.22 | 172.3 | 19.5 | 203.6 | 0.0016 | 1007.9 |
| ff_cold | 0.394 | 1.23 | 293.4 | 24.8 | 261.8 | 0.013 | 1007.8 |

The model bench compares the RSSI reading (ten times the pin current into 10 kohm) at 50 uA of
average photocurrent with an operating point of the whole path on transistors (row model_rssi, at
most 0.5 dB). The figures come from the CI run at commit fad0bc2, the path cutoffs from its dcc_ac
bench at the same corner.

| Corner | Model RSSI (uA) | Path RSSI (uA) | rssi_error_db | Model cutoff at 5 / 200 uA (kHz) | dcc_ac cutoff at 5 / 200 uA (kHz) |
|---|---|---|---|---|---|
| tt | 50.144 | 50.111 | 0.0058 | 15.42 / 59.64 | 15.15 / 60.96 |
| ss_hot | 50.159 | 50.102 | 0.0099 | 13.04 / 46.38 | 12.81 / 46.69 |
| ss_cold | 50.234 | 50.165 | 0.0119 | 18.05 / 62.98 | 17.76 / 63.55 |
| ff_cold | 50.183 | 50.152 | 0.0054 | 15.37 / 65.92 | 15.07 / 67.80 |

The model reads 0.07% to 0.14% high, mostly because its scale is the mean over 5 to 200 uA while
the copy's ratio falls by about 0.4% across that range. Its cutoffs lie within 3% of the path's.
The model bench takes 16 s to 21 s of CPU a corner, against 11 s before the canceller.

`make model-settling` steps the model's photocurrent from 10 uA to 100 uA at each corner and writes
doc/model_settling.md. The model's canceller settles to 1% of the step in 13.0 us to 17.9 us, within
the 20 us of the plan. The model is linear, so it shows the settling at the loop's cutoff alone. On
transistors the same step slews first, because the error amplifier's output current is limited to
its tops' current (about 0.19 uA), and settles in 33 to 54 us (section on the canceller, slow
settling after a step).

#### Failures met

**Transimpedance error rose to 0.012 dB.** With rx_dcc in the decks, zt_error_db at tt rose from
0.00015 dB to 0.0119 dB (model 68.5967 dBohm, path 68.5849 dBohm). The 100 kohm averaging
resistors and the pair's gates load the post-amplifier's outputs less below their pole near 1 MHz,
so the post-amplifier's gain was 1.68139 at 1 MHz, where the fit took it, and 1.67906 at 10 MHz. The
post-amplifier is now fitted from 10 MHz up, and the error is 0.00012 dB.

**Cutoff 38% high as a pure integrator.** Taken as Zdc K / (2 pi), the model's cutoff at 200 uA would
be 95.3 kHz at tt against 69.0 kHz on the path, and 105.9 kHz at ss_cold against 71.8 kHz. The
canceller's own response lags a further 27 degrees at 100 kHz at tt, which the loop sees as a pole
near 210 kHz. It crosses unity near 94 kHz with about 65 degrees of margin (60 degrees at ss_cold,
from the block's response and the model's Zdc), and the receiver's response peaks by up to 3.5 dB
before it reaches midband. The model now takes the lag from dcc.sp and solves the -3 dB point with
it.

**Photocurrent of the wrong sign.** output_v subtracted Zdc times photo_current_a. On the path the
canceller, which only sources into in, balances 50 uA of photocurrent with outp - outn at +0.63 mV
at tt, so a photocurrent drawn out of in raises the output. With the old sign the model's canceller
would never have conducted and the RSSI would have read zero. No bench had set a photocurrent
before. The photocurrent now raises the output.

**Canceller deck took 16 s.** The first dcc.sp found the balances from a sweep in 0.5 uV steps
(6001 points). Under the HSPICE compatibility that signoff sets (ngbehavior=hsa) each point took
about 2.6 ms and 30 of them needed gmin stepping, so the deck took 15.9 s of CPU, against 1.5 s
without that setting. The sweep only places the operating points, and the balances are read at
those points, so it now takes 10 uV steps and the deck runs in 1.0 s.

## Average-current canceller

rx_dcc holds the average of outp - outn at a small built-in offset by sourcing the average
photocurrent back into the main input. Figures in this section come from `signoff sim
signoff/rhotik.toml BENCH --corner CORNER` with rx_core extracted and the other blocks, rx_dcc
included, from their schematics.

| Part | Devices | What sets it |
|---|---|---|
| Average | 100 kohm of res_high_po from each output into the pair gates | keeps the data off the pair, pole near 1 MHz |
| Error amplifier | nfet_01v8 pair of 20/20 (avn side 1.5 percent wider), folded cascode, 0.32 uA tail | outp and outn sit only 0.1 V below vdd, so the pair's drains must be folded |
| Integrator | pfet_01v8 capacitor of 2000 um2 from the gate node ctl to vdd | cutoff under 85 kHz at 200 uA, ctl rises with the supply at power-up |
| Source | pfet_01v8 400/1 over 750 ohm, with a 40/0.15 device in series on the same gate | 270 uA at ss_cold before ctl reaches the amplifier's floor |
| RSSI copy | 40/1 over 7.5 kohm with a 4/0.15 device, into rssi | one tenth of the source at its current density |
| Hold | pfet_01v8 2/0.15 from ctl to vdd while sense is high | clears the capacitor and turns the source off for the trim |
| Slew boost | nfet_01v8 4/4 detector pair on avp and avn, lvt diode loads and 1:1 copies against a quarter of its tail, pfet 1/0.5 switches on a 12/5 source | about 2 uA into ctl or into the mirror once avp - avn passes 49 to 62 mV |

The source is a self-cascode. The lower device has a short channel, and the kit's pfet_01v8 has a
threshold about 0.25 V lower at L = 0.15 um than at L = 1 um (0.65 V against 0.98 V at 5 uA and tt,
W/L 80). With one gate line for both, the upper device keeps 0.13 V to 0.27 V of drain voltage, and
only the lower device's 40 um of drain reaches the main input (14 fF). The copy is built the same
way, so the two upper devices see the same drain voltage whatever the levels of in and rssi. Each
of the ten 7.5 kohm strips of the source's degeneration is the copy's resistor, so the ratio holds
to the resistor heads. On the schematic, without mismatch, 10 x rssi reads 0.04 to 0.1 dB high
from 5 uA to 200 uA.

| Figure (schematic of rx_dcc) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| dcc_ac.lf_cutoff_5u_khz | 15.1 | 12.8 | 17.8 | 15.1 |
| dcc_ac.lf_cutoff_200u_khz | 61.0 | 46.7 | 63.6 | 67.8 |
| dcc_loop.pm_dcc_deg (at 200 uA) | 69.3 | 71.0 | 65.3 | 70.7 |
| ctl at 200 uA (V) | 0.49 | 0.44 | 0.32 | 0.58 |
| 10 x rssi at 5 uA (uA) | 4.89 | 4.86 | 4.91 | 4.88 |
| 10 x rssi at 200 uA (uA) | 200.8 | 201.5 | 201.8 | 200.6 |

The loop has one unity crossing at each current. Its second pole is the output mirror's gate node
(about 250 kHz), which leaves 65 degrees at ss_cold.

**Cutoff at the limit at a crossing.** With 1600 um2 of capacitor the cutoff at 200 uA was 79.6 kHz
at ff_cold and 99.7 kHz at ff, 0 C, 1.89 V with the resistors high (the crossing ff_cold_high of
`make crossings`), because the high resistors raise the transimpedance in the loop. 2000 um2 brings
that crossing to 85.7 kHz and the slowest crossing (ss_hot_low) to 34.5 kHz.

Receiver rows with rx_dcc in place, dark, at the four corners (before it, in brackets, as in the
README): bandwidth 976.9 MHz at ss_hot (1001.4), noise 333.2 nA at ss_hot (330.9), noise_trimmed
346.1 nA at ss_hot (345.0), main loop margin 73.0 degrees at ff_cold (72.3), dummy loop margin 59.1
degrees at ff_cold. The source's drain adds about 14 fF on in, which costs 2.4 percent of bandwidth.

At 10 uA of average current the canceller adds 1.2 pA/rtHz at 10 MHz and 1.6 pA/rtHz at 100 MHz to
the input-referred noise at tt (from a copy of the ac bench with the photocurrent at 10 uA, against
the dark run), and the integrated noise from 1 MHz to 1 GHz rises from 305.2 nA to 305.3 nA.

### Failures met

**Copy ratio lost in weak inversion.** The first source was a single 40/0.5 device on in with a
4/0.5 copy. Below about 20 uA both run in weak inversion, where the current follows the threshold
difference over nVt, and the 2 um2 copy has 4.1 mV of threshold sigma. That is about 10 percent of
current sigma, or 0.9 dB, at 10 uA. Degeneration can't help there, because 200 uA allows only about
0.2 V across it. The source is now 400 um2 against a 40 um2 copy (0.17 dB sigma of the ratio over 40
samples at 10 uA and tt, from a copy of the source and copy alone), and the self-cascode keeps the
large device off the input.

**Gate node too low at ss_cold.** With a 200/1 source over 1 kohm, ctl had to fall to 0.19 V at
200 uA and ss_cold, where the output mirror of the error amplifier leaves saturation. W/L 400 and
750 ohm raise it to 0.32 V.

**Integrating capacitor with its pins swapped.** The first capacitor had its drain, not its gate, on
ctl, so only a drain junction loaded the node. The cutoff at 200 uA read 377 kHz at tt against about
70 kHz by hand. Found by measuring the device's capacitance alone. The planted fault dcc_cap_pins
keeps this slip.

**Searches caught by the canceller.** The noise_trimmed bench balances the output at full DAC code
by a dark current, found by a secant search. With the canceller acting, any output above its offset
was nulled by the canceller, so the search saw a flat response and stopped with 0.62 mV and 0.49 mV
left. At balance the canceller carries no current, so the bench now holds it off by its own sense
line. The dac bench holds it off too, as the trim does, because otherwise it cancels every sourcing
code.

**Error amplifier offset above the plan.** With the folded tops at the tail current the amplifier's
input offset was 0.59 mV sigma over 30 samples at tt (from an operating point at 50 uA), against the
plan's 0.3 mV. The tops' current reaches the input as I/gm of the pair, and the pair in weak
inversion at 0.16 uA gives only 3.8 uS. The tops now carry 0.6 of the tail, so the cascodes and the
mirror carry about a fifth of a pair device's current at balance, and the offset is 0.43 mV sigma
with a mean of 0.59 mV (the built-in offset and the mirror's drain voltage). This costs slew rate,
below.

**Slow settling after a step.** The slew rate of ctl is the tops' current over the capacitor, and
both the cutoff (gm/C) and the slew rate (I/C) follow the same capacitor. With the pair in weak
inversion the ratio is fixed near 2nVt, so a large step of average current slews. A step from 10 uA
to 100 uA (a copy of the receiver with code 0 and sense low, 90 uA edge in 10 ns) brought 10 x rssi
within 1 percent of the step in 42.2 us at tt, 52.8 us at ss_hot, 54.0 us at ss_cold and 33.1 us at
ff_cold, of which 34.8, 44.0, 44.4 and 27.2 us to reach 10 percent, with about 2 percent of overshoot.
The plan's 20 us is met only by the model's linear record. A pair with a wider linear range would slew faster at the same cutoff, but its larger I/gm
raises the offset from the tops in the same ratio.

**RSSI low at the fast and hot crossing.** `make crossings` read the RSSI 1.4 uA low at every point
at ff, 85 C, 1.71 V (1.31 dB at 10 uA, against 0.07 dB at ff_cold). The hold switch was a 2/0.15
pfet_01v8, whose off current at that crossing runs into ctl, and the error amplifier can only sink it
with an input error of a few millivolts at its 3.8 uS. It is now 1/1, whose threshold near 1 V leaks
nothing there, and the crossing reads 0.16 dB. It still turns the source off within 0.36 us of sense
at ss_cold (200 uA to 1 percent).

**Start-up not settled at ss with light.** The dcc_startup bench first waited 140 us after the supply
ramp. Once the capacitor grew to 2000 um2, the 200 uA case at ss_cold and ss_hot was still 110 mV and
26 mV from its operating point there. The canceller starts from off with its gate at the supply and
slews about 1.4 V at the tops' 0.19 uA, which took about 190 us at ss_cold (the output stays clipped
until about 150 us). Tops at the tail current slew 1.7 times faster and met 140 us, but with the
small output mirror the amplifier's offset rose to 0.93 mV sigma (30 samples at tt). The tops stay at
0.6 of the tail, and the bench waits 290 us, which every corner meets within 0.005 mV.

**Drift bench held the untrimmed offset.** With rx_dcc in the receiver the drift bench missed its
row: 23.7 mV at ss_hot sample 6, and 12 of 40 samples over 6 mV. Its fused phase starts from an
operating point in which d_cosim drives no code, so the DAC sat at code 0 and the canceller's
integrator settled at the balance, sourcing the current that nulls a positive untrimmed offset. Once
the controller drove the fused code, the canceller's current and the DAC together gave the offset
back with the other sign, and the canceller needs tens of microseconds to let go. The same start hid
the positive untrimmed offsets in the trim bench (none above 0.94 mV before the trim). On the chip the
canceller's capacitor holds its gate at the supply while the supply rises, so it starts off. The
receiver harness now gives the gate that initial condition for every transient, and the drift bench
is back to 1.99 mV worst (ff_cold sample 6), the trim bench to 0.85 mV worst with untrimmed offsets up
to 24.7 mV.

### Slew boost and release

A fully steered pair drives ctl with only 2 x 0.6 - 1 = 0.2 of its tail, because the tops carry 0.6
of the tail (about 48 nA into 14 pF at ss_cold). When 200 uA of light was lost the canceller went on
sourcing into the dark input for up to 114 us. A second pair of nfet_01v8 4/4 on avp and avn, with
its own tail of a third of the error amplifier's, now detects a large averaged error. Each side loads
into a pfet_01v8_lvt diode of 4/4, and a 1:1 copy of each side is compared against a quarter of the
detector's tail (four 1/8 sinks in series). Where one side's copy falls below its sink, that node
drops to ground and closes a pfet_01v8 switch of 1/0.5, which feeds a 12/5 source biased from vbp.
For a lost output (avp low) the current goes into ctl, and for a gained one (avn low) into dm, where
the existing mirror sinks it from ctl. The boost carries 1.6 uA at ss_cold and ss_hot, 1.9 uA at tt
and 2.26 uA at ff_cold.

The switches open at an averaged error of 53.6 mV (tt), 62.2 mV (ss_hot), 49.0 mV (ss_cold) and
50.2 mV (ff_cold). Over 30 samples at tt the threshold has 3.0 to 3.9 mV of sigma, and the smallest
was 45.9 mV. Under PRBS7 at 400 uA pk-pk the averaged error peaks at 18.0 to 21.2 mV at the four
corners, and the switch gates stay within 40 mV of vdd, so the boost is off under data, in the dark
and at balance. Off, the switches leak 1 to 5 pA against the cascodes' 25 to 30 nA. The pair's loads
are unchanged, and over 30 samples at tt (op at 50 uA) the error amplifier's offset moved from a mean
of 0.57 mV and 0.44 mV sigma to 0.49 mV and 0.40 mV. The detector pair adds about 8 percent to the
capacitance of the averaging nodes.

The release bench (benches/dcc_release.sp) takes the balance from an op at the final current,
because the end of the run would let an unsettled output pass against itself. It then steps the
light at 2 us with a 10 ns edge and runs 150 us with steps of at most 50 ns. The figure is the time
until outp - outn stays within 5 mV of that balance, the worse of the two releases. A case still
outside the band within 20 us of the end prints no figure. The step up from 10 uA to 100 uA runs in
the same deck and is printed (step_up_us, and step_up_rssi_us for 10 x rssi within 1 percent of the
step), with no row. Figures from `signoff sim signoff/rhotik.toml dcc_release --corner CORNER` (us):

| Corner | 200 to 20 uA, before | after | 200 uA to dark, before | after | 10 to 100 uA (5 mV / RSSI 1%), before | after |
|---|---|---|---|---|---|---|
| tt | 63.8 | 11.5 | 87.9 | 5.6 | 38.4 / 42.2 | 8.9 / 10.8 |
| ss_hot | 82.4 | 13.7 | 113.6 | 10.8 | 48.6 / 52.5 | 13.7 / 14.9 |
| ss_cold | 83.7 | 14.5 | 113.6 | 4.1 | 53.3 / 54.0 | 13.5 / 14.1 |
| ff_cold | 48.5 | 9.7 | 67.0 | 2.4 | 29.7 / 33.2 | 7.3 / 8.5 |

The step up now meets the plan's 20 us on transistors as well as on the model. On scratch copies with
mismatch, 12 samples at ss_cold took 12.9 to 16.6 us from 200 uA to 20 uA, and 10 samples at ss_hot
took 3.7 to 11.5 us from 200 uA to dark. The release overshoots by 27 to 41 mV of output over those
12 samples, below the opposite threshold. The model has no boost, so doc/model_settling.md still
records the linear settling.

At the corner crossings (`make crossings`, doc/crossings.md, commit d1682f2) the release takes
10.3 to 22.7 us. The tightest is ss, 85 C, 1.71 V with the resistors low (22.7 us against 30 us),
where the boost's current is lowest and the loop near dark slowest.

With the boost the canceller rows are (kHz, deg, mV, dB, uA, at tt / ss_hot / ss_cold / ff_cold):
dcc_cutoff at 260 uA 61.5 / 45.3 / 63.6 / 69.6, dcc_stability 69.3 / 71.4 / 65.7 / 70.4 (smallest
of 5, 200 and 260 uA), dcc_startup 0.0075 / 0.0048 / 0.0048 / 0.0107, rssi_error 0.064 / 0.080 /
0.076 / 0.057 and rssi_dark 0.00009 / 0.0022 / 0.00002 / 0.00005. On 10 samples at tt
rssi_error_mismatch is 0.356 dB worst (0.49 before) and rssi_dark_mismatch 0.213 uA (0.17 before).
At 260 uA and ss_cold ctl sits at 0.237 V, clear of the mirror's 48 mV saturation voltage, and the
balance holds to 340 uA (ctl at 0.125 V).

#### Failures met

**Boost with no slew left on a mismatch sample.** With the boost alone, sample 6 took 41.3 us at
ss_cold and 23.8 us at tt from 200 uA to 20 uA. The error amplifier's single 2 um2 tail and its
reference mismatched so that the cascodes carried 7 nA instead of 24 nA, and once the boost opened,
the pair drove ctl with only about 14 nA. The tail and the top reference are now each four in series
of four 0.5/3.5 devices, 14 times the area, and all 12 samples at ss_cold take 12.9 to 16.6 us.

**Wide tail devices off by half.** A first replacement tail of w=2 l=12.5 nf=4 matched the 0.5/4
device in scratch decks run without signoff's ngspice settings, but under them carried 53 percent
more current, which raised dcc_cutoff at ss_cold from 63.6 to 88.7 kHz and cut its margin to 60.5
degrees. Stacks of the same 0.5 um wide device stay within 1.5 percent of the old tail at tt, ss_cold
and ff_cold. Scratch decks now run with signoff's settings.

**Boost too weak near dark.** At 1 uA of boost the release to 20 uA improved, but the release to dark
took 24.9 us at ss_hot, because near dark the source runs in weak inversion, the loop is slow, and
more of the approach is left to the pair. 1.5 uA gave 17.5 us and 2 uA (kept) 14.5 us worst.

**Threshold spread into the data's ripple.** The first detector (a third of the tail as the sink, a
2/2 pair and 1/2 copies) switched at 36 to 47 mV with 8 to 9 mV of sigma, and one sample at 17 mV,
inside the 21 mV of averaged ripple under strong data. A quarter of the tail as the sink and 16 um2
pair and copies give 49 to 62 mV with 3.0 to 3.9 mV of sigma.

**dcc_loop slow with a third current.** Six receiver copies in one matrix cost 43.9 s at tt. One
pair of copies run three times by `alter` costs 15.3 s with the same figures to 0.001 degree.

### Departures from the plan

The built-in offset is 0.5 mV, not 1 mV. The error amplifier's own offset sigma (0.43 mV) is
comparable, so 1 mV would not keep the canceller off in every sample either. A canceller that
conducts in the dark only nulls a positive residual of the trim, and it reads at most the residual
(0.85 mV) less the offset's mean (0.59 mV) plus three sigma (1.29 mV), over 2.1 kohm at ff_cold, about
0.75 uA. Each millivolt of built-in offset costs 0.37 uA of RSSI zero error at tt.

The loop bench breaks the loop at the canceller's output, where it meets the main input, rather than
at its gate. The gate node is inside rx_dcc, and the output is one wire that carries the whole loop,
so Tian's method there gives the same loop gain.

## Average-current canceller benches

The canceller's integrator puts the operating point at the loop's balance, so every bench with
photocurrent takes its operating point with the average photocurrent present, as a link that has run
a while does. A DC bench sets the photocurrent source and takes an op. Below 200 uA pk-pk a pattern
source idles at the pattern's mean before tstart (`idle=0.5` on prbs7_pattern, because
two_patterns() has 127 ones in 254 bits). From 200 uA pk-pk the path compresses and the loop
settles above the mean, so the eye, rssi_pattern and overload_high decks find the current that the
patterns hold by a search (see below) and judge the run at that current. The receiver bench keeps the
default idle level of 0, because it trims in the dark first. Figures in this section come from `signoff sim signoff/rhotik.toml BENCH --corner CORNER`
with rx_core extracted and the other blocks from their schematics.

| Bench | Deck and script | What it runs | Figures |
|---|---|---|---|
| eye | benches/eye.sp, scripts/eye.py | two PRBS7 patterns at iin_pp, the canceller searched from 200 uA pk-pk, code 0 | eye_mv, pwd_pct, errors |
| rssi | benches/rssi.sp, scripts/rssi.py | trim in the dark through d_cosim, then an op at 0, 5, 10, 20, 50, 100 and 200 uA with the code held and sense low | rssi_error_db, rssi_5u_db, rssi_dark_ua |
| rssi_pattern | benches/rssi_pattern.sp | the canceller searched under two patterns of 200 uA pk-pk, its RSSI over the patterns against the DC reading at their mean, code 0 | rssi_pattern_db |
| overload_high | benches/overload_high.sp, scripts/bits.py --no-trim | two patterns at 1 mA pk-pk, the canceller searched, sliced at their mean, code 0 | errors |

The three decks share the search in benches/canceller_search.inc, which each includes inside its
.control block and which prints settled_ua (the settled current in uA), trials and rssi_shift_db (the
RSSI over the patterns against its DC reading at the mean). The eye bench's run at 400 uA pk-pk is the
one searching run for both pwd_stretch and overload_400u.

| Setting | Value | Why |
|---|---|---|
| First trial | the patterns' mean, iin_pp/2 | the DC reading of the RSSI is taken there |
| First step | the error over 400 ohm | the compressed path shows 850 ohm at 200 uA and 240 ohm at 1 mA pk-pk |
| Later steps | secant | |
| Step bound | iin_pp/4 | |
| Floor | 20 uV between two trials' errors | below it the step is bisection inside the bracket, or the bound while the error has kept its sign |
| Tolerance | 0.2 mV | under 1 uA of canceller current from 200 uA to 1 mA pk-pk |
| Trial limit | 8 | a search that does not settle prints an error, so its rows fail |

Each trial idles the source at the trial current, so the op holds the canceller there, and runs the
first pattern to 123.2 ns. Its error is the output's average over bits 0 to 125 (63 ones, with the
runs of six zeros and six of the seven ones) against its value at t = 0, which is the balance that the
canceller integrates towards. The window is moved by the path's delay, taken where the output first
rises through its middle after bit 6, because the output idles at the balance before bit 0 and would
otherwise count about 0.7 mV too low at 400 uA pk-pk. A window of bits 6 to 113 with no long run was
tried first: at the settled current it read 0.36 mV (tt, 400 uA), 0.53 mV (ss_cold, 400 uA) and
1.29 mV (tt, 1 mA) below the average over both patterns, because the long runs of ones settle
further from the balance than those of zeros, so the search stopped 0.8 uA (tt) and 1.0 uA (ss_cold)
low at 400 uA and 4.9 uA low at 1 mA (tt). The shifted window of bits 0 to 125 reads within 0.5 mV of
both patterns at every corner, at 200 uA, 400 uA and 1 mA pk-pk.

A trial current beyond the canceller's reach shows as an RSSI reading (times 10) more than 10% below
it, and there the output at t = 0 is not the balance. At ss_cold the canceller reaches 442 uA, so the
mean of 1 mA pk-pk is beyond it. Such a trial is not measured, the next one is placed at 97% of the
reach (or halfway to it inside the bracket), and the search goes on from there. Only the settled
trial runs both patterns, at the deck's own time step.

In the rssi bench the controller's code and sense lines reach the receiver through behavioural sources
that copy the controller while v(hold) is 0. d_cosim drives no outputs in an operating point, so after
the trim the deck sets hold to 1 and each vfix source to the level left on its line. A run keeps its
mismatch across `alter`, which is why the trim and the points are one deck. scripts/rssi.py stops
without a figure when the trim did not finish or a level is missing.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| eye.eye_mv at 20 uA (mV) | 53.31 | 60.61 | 69.60 | 41.38 |
| eye.pwd_pct at 400 uA (%) | 2.64 | 3.09 | 1.67 | 2.00 |
| rssi.rssi_error_db (dB) | 0.068 | 0.084 | 0.076 | 0.062 |
| rssi.rssi_5u_db (dB) | -0.191 | -0.212 | -0.163 | -0.195 |
| rssi.rssi_dark_ua (uA) | 0.00007 | 0.0019 | 0.00002 | 0.00004 |
| rssi_pattern.rssi_pattern_db (dB), settled by search | 0.604 | 0.530 | 0.865 | 0.478 |
| overload_high.errors at 400 uA | 0 | 0 | 0 | 0 |
| overload_high.errors at 1 mA | 0 | 0 | 0 | 0 |
| canceller current at 1 mA pk-pk (uA) | 511 | 504 | 441 | 502 |

These figures are from the CI run at commit fad0bc2, before the slew boost. The rows at 400 uA and 1 mA
pk-pk there were started at the mean, and the settled figures that replace them are under Receiver
under strong data. The canceller current
at 1 mA is ten times the RSSI reading averaged over the patterns. On 10 mismatch samples at tt the
trim left -0.37 mV to +0.66 mV, rssi_error_db was 0.038 to 0.492 dB (sample 2), rssi_5u_db -0.85 to
+0.40 dB and rssi_dark_ua up to 0.17 uA (sample 4). In samples 4, 9 and 10 the canceller is on in the
dark: the trim's residual and the error amplifier's offset outweigh the built-in offset of about
0.5 mV, and the dark reading is 0.06 to 0.17 uA. The first version of the benches, run on the
canceller before its error amplifier's tops were reduced to 0.6 of the tail, read 0.562 dB and
0.361 uA at worst on these samples.

**Eye bench started in the dark.** The pattern source started at 0, so the operating point had the
canceller off. The canceller can't reach the average current within the 232 ns run, so the TIA
carried the whole average photocurrent and overloaded at 400 uA pk-pk as it did before the canceller.
The pattern source now idles at the mean (first column before, second after).

| Corner | eye_mv at 20 uA, dark start | settled | pwd_pct at 400 uA, dark start | settled |
|---|---|---|---|---|
| tt | 52.84 | 53.31 | 20.80 | 2.63 |
| ss_hot | 60.16 | 60.61 | 36.48 | 3.07 |
| ss_cold | 68.79 | 69.60 | 39.67 | 1.65 |
| ff_cold | 41.15 | 41.38 | 16.06 | 1.98 |

**RSSI points read no vector.** In the first rssi run every op after the trim failed with
`v(rssi) ... invalid`, because the save list of the trim transient also limits what an op keeps, and
rssi was not on it. rssi is now saved from the start. Each op runs after `destroy all`, so that an op
that fails leaves nothing to read and the run stops with an error.

**RSSI under a pattern still moving after the bench's window.** The rssi_pattern figure covers only the
two patterns (203 ns), while the canceller settles over microseconds, so the figure is tiny at every
corner. The output averaged over the patterns lies 5.9 mV (tt), 6.3 mV (ss_hot), 8.9 mV (ss_cold)
and 4.1 mV (ff_cold) above its DC value, and the canceller goes on integrating that difference. The
canceller senses outp - outn after the post-amplifier, whose swing at 200 uA pk-pk is not symmetric
about its DC level. A copy of the tt deck with the two patterns repeated 20 times (4.06 us, 538 s of
CPU) read 10.024 uA at DC and 10.344 uA over the 20th repetition (+0.27 dB), still rising by about
0.15 uA a repetition with a time constant of about 5.6 us. Extrapolated, that settles near +0.6 dB,
above the row's 0.2 dB. At 400 uA pk-pk the output averaged over the patterns in overload_high is
10.6 mV above its DC value at tt, 10.0 mV at ss_hot, 16.2 mV at ss_cold and 8.4 mV at ff_cold. The
settled state under a pattern, and the eye and bit errors in that state, are not covered by these
benches.

**RSSI under a pattern, three attempts.** The rssi_pattern bench now finds the settled state by
search instead of waiting for it. Each trial takes the operating point with the canceller settled at a
trial current, runs both patterns, and measures the output averaged over them against the canceller's
own balance at that current (the canceller goes on integrating that difference). Secant steps from
100 uA and 105 uA find the current where it vanishes in three or four trials, and the figure is the
reading there against the DC reading at 100 uA. The row's limit is 0.2 dB. Attempts 2 and 3 were run
on scratch copies of rx_dcc and rhotik_rx, with the bench's criterion moved to the node the canceller
senses.

| Attempt | Canceller senses | rssi_pattern_db tt / ss_hot / ss_cold / ff_cold | rssi_error_db, worst of 10 samples at tt | rssi_dark_ua, worst of 10 samples at tt |
|---|---|---|---|---|
| 1, as built | outp - outn | 0.60 / 0.53 / 0.87 / 0.48 | 0.49 | 0.17 |
| 2 | tia_out - ref_out | 0.07 / 0.16 / 0.03 / 0.06 | 5.60, 7 samples over 1 dB | 1.49 |
| 3 | half of each, through four 200 kohm resistors | 0.17 / 0.10 / 0.27 / 0.13 | 1.72, 2 samples over 1 dB | 0.73 |

At 200 uA pk-pk the post-amplifier clips, and its output spends slightly longer high than low. The
trial at 100 uA (tt) averages 5.97 mV above the balance at outp - outn but only 1.25 mV below it at
tia_out - ref_out. Nulling the clipped average, the canceller moves the centre of the TIA's swing
until the slicing is even, and it needs about 7 uA more for that, because a shift of the centre
changes the average of a clipped signal only through its edges. Below the post-amplifier the swing is
nearly linear, so the average tracks the photocurrent (attempt 2), but there the canceller sees the
post-amplifier's input offset (about 2.9 mV sigma for its 48/0.15 lvt pair), which the trim does not
null. After the trim that offset either turns the canceller on in the dark or shifts its zero by
about 1.5 uA sigma. Attempt 3 halves both errors and meets neither row. The design keeps attempt 1,
which meets every DC row of the RSSI, and rssi_pattern stays open with its best figure. Meeting it
needs an RSSI taken where the signal is linear and the offset is trimmed, for example the photodiode's
bias current, or a post-amplifier that stays linear to 200 uA pk-pk.

## Receiver under strong data

Once the TIA and the post-amplifier compress, the canceller no longer settles at the patterns' mean
current. It settles where the output averaged over the patterns meets its balance, and the output
limits unevenly (about +213 mV and -186 mV differential at 400 uA pk-pk and tt), so the canceller
moves the centre of the swing until the clipped average is even. The eye, rssi_pattern and
overload_high decks therefore search that current from 200 uA pk-pk (benches/canceller_search.inc)
and judge the settled trial. The figures below are from the CI run at commit bd4224b, with rx_core
extracted and the slew boost in rx_dcc. The column started at the mean is from the CI run at commit
fad0bc2, before the search.

| Corner | Canceller at 400 uA pk-pk (uA, mean 200) | eye_mv at 400 uA | pwd_pct at 400 uA, settled | pwd_pct at 400 uA, started at the mean | jitter_ps at 400 uA | Canceller at 1 mA pk-pk (uA) | Errors at 400 uA and 1 mA |
|---|---|---|---|---|---|---|---|
| tt | 236.7 | 379.4 | 8.34 | 2.64 | 69.8 | 535.7 | 0, 0 |
| ss_hot | 224.6 | 438.6 | 7.98 | 3.09 | 66.8 | 463.0 | 0, 0 |
| ss_cold | 244.0 | 424.3 | 10.48 | 1.67 | 88.7 | 431.3 | 0, 0 |
| ff_cold | 236.9 | 324.2 | 6.83 | 2.00 | 57.0 | 559.9 | 0, 0 |

Every settled figure meets its row, so the design was not changed for it. At ss_cold and 1 mA pk-pk
the mean (500 uA) lies beyond the canceller's reach of about 440 uA, and the search settles at
431.3 uA without a bit error. The pulse-width distortion at 400 uA is three to six times the figure
that the plain start gave, and that row now has 4.5 points of margin at ss_cold. Before the slew
boost (commit b0584d8, the same benches by `signoff sim`) the settled currents were 242.0, 228.8,
248.6 and 242.1 uA and the distortion 9.35, 9.05, 11.66 and 7.68 percent. The boost stays off under
data, so the 4 to 5 uA shift of the settled current comes from the other changes to rx_dcc (the
detector pair on the averaging nodes, the error amplifier's tail and reference as stacks). Which of
them moves it was not traced.

Below 200 uA pk-pk the decks start the canceller at the mean. The difference was measured once at tt
by forcing the search:

| Amplitude | Settled current against the mean | RSSI shift | eye_mv, plain and settled | pwd_pct, plain and settled |
|---|---|---|---|---|
| 100 uA | 50.97 against 50 uA (+1.9%) | +0.17 dB | 237.63, 237.55 | 0.50, 0.69 |
| 150 uA | 77.89 against 75 uA (+3.9%) | +0.33 dB | 310.25, 309.90 | 0.75, 1.46 |

The 20 uA eye row is not moved by the start (53.31 mV either way at tt). Note that the RSSI shift at
100 uA pk-pk is already 0.17 dB, so the plain start is a fair state for the eye but not for an RSSI
figure, which is why rssi_pattern searches at every amplitude.

### The search's window

Each trial averaged the output over bits 0 to 125 of the first pattern, 126 bits with 63 ones, while
the canceller integrates over whole periods of 127 bits with 64 ones. The window was 100.8 ns, 126 UI,
where a period is 101.6 ns. Holding one one fewer, the window sat under the period's average, so every
search settled low: at 400 uA pk-pk 223.3, 210.1, 229.5 and 226.0 uA at tt, ss_hot, ss_cold and ff_cold
(CI at commit 36b50ff) against 229.3, 214.6, 233.9 and 231.8 uA over the whole period (CI at commit
cfae3d5). The figures judged there moved with it: pwd_stretch at ss_cold from 9.43% to 10.69%,
rssi_pattern at ss_cold from 0.67 dB to 0.81 dB, the settled current under 2 mA pk-pk in the low range
from 1118 to 1200 uA to 1136 to 1218 uA and low_pwd_2m from 1.45% to 2.04%. Every row that was met is
still met; rssi_pattern stays open. The window now spans bits 0 to 126; the trial's run ends 1.6 ns
after the period, which covers the path's delay.

### Jitter of the redrawn core

The datasheet's jitter figures were carried from CI at commit bd4224b (1.8 to 6.4 ps at 20 uA pk-pk,
the first release's core) after the core was redrawn for the low range. CI at commit cfae3d5 gives
77.6, 159.5, 151.4 and 12.5 ps at 20 uA pk-pk (tt, ss_hot, ss_cold, ff_cold). It is intersymbol
interference: an edge that ends a one-bit symbol crosses 55 to 160 ps later than one that ends a
two-bit run. The high range's response through the post-amplifier peaks by 2.2 to 2.5 dB between
450 and 680 MHz (ac bench, same run). The ac bench's peaking at bd4224b is not in the project's records, so which
change since brings the interference (the low range's devices and wiring on the TIA, the dummy's MIM)
was not traced. No requirement limits jitter and the eye row
holds (38.6 mV at ff_cold against 12), so the design was not changed for it; the datasheet and
doc/strong_data.md now give the current figures.

### Drift and the low range's sizing

The drift grows with the TIA's swing, not with the current, so the high range's record against
amplitude (doc/strong_data.md, `make strong-data`) sizes the low range once its step is known. The
canceller settles 1.9% above the mean at 100 uA pk-pk (tt, forced search), and at tt and ss_cold
6.9% and 10.1% at 200 uA and 21.0% and 24.3% at 400 uA. The pulse-width distortion goes with it: 2.7% and
4.1% at 200 uA, 9.4% and 11.7% at 400 uA. At a step of S dB the low range's 2 mA pk-pk swings the TIA
as the high range does at 2 mA / 10^(S/20):

| Step | High-range amplitude with the same swing | Canceller at 2 mA pk-pk (mean 1 mA) | Pulse-width distortion at 2 mA |
|---|---|---|---|
| 20 dB | 200 uA | 1.07 to 1.10 mA | 2.7 to 4.1% |
| 18 dB | 252 uA | about 1.10 to 1.15 mA | about 4 to 6% |
| 16 dB | 317 uA | about 1.15 to 1.20 mA | about 6 to 9% |

The values at 18 and 16 dB are interpolated between the 200 uA and 400 uA runs. The low range's
second source leg must therefore reach at least 1.2 mA at ss, 0 C and 1.71 V with its gate above the
error amplifier's floor, and dcc_loop and dcc_ac must be judged there. A step near 20 dB keeps the
RSSI shift under data near the high range's +0.6 to +0.8 dB at 200 uA, which is most of the ±1 dB
band, so the low range's RSSI under data will read high by about that much at 2 mA. The eye at
80 uA pk-pk, the low range's lower end, scales as the high range's at 80 uA / 10^(S/20): with the
worst eye of 41.4 mV at 20 uA (ff_cold) that is about 16.6 mV at 20 dB and 20.9 mV at 18 dB, both
above the 12 mV row. A step of 18 to 20 dB is therefore preferred over 16 dB.

## Cost of the dac bench

The dac bench sweeps the 1024 codes as one DC sweep with the canceller held off by sense. With rx_dcc
in it, the run cost 134 s at tt against 54 s for a copy without it. ngspice first tries each code
by Newton from the previous code's solution, and when that fails it solves the point afresh: a
direct try of up to itl1 iterations from junction defaults, then dynamic gmin stepping. That fallback
ran at 1020 of the 1024 codes (1017 at ss_cold), and about 580 times even without rx_dcc. It is a
stuck cycle rather than slow convergence, because with itl2 = 500 no code converged from its
neighbour either, and a sweep of a dummy source that changes nothing restarted at every point too.

Two parts of the circuit cause it, each on its own, which was found by cutting the bench down on
scratch copies. The sign bit c9 reaching the DAC through its kit buffer makes every point restart,
and driving c9 from a source converges. With the bits from sources, the held canceller still makes
every point restart, and without its slew-boost branch nearly every point converges. An earlier cut
of the same kind, before the boost, pointed at the held output stack on in together with the 1/1
hold switch. Nodesets, a 1 Gohm path on the nodes that carry only leakage, and looser reltol,
abstol, vntol, gmin, rshunt, pivrel or KLU did not help. Removing the boost in a copy made the
sweep fail gmin stepping at every code, so no circuit change came of it.

The bench now sets `.options noopiter itl2=20`. The direct try never converged here and cost about
100 iterations a code, and the per-code Newton try drops from 50 to 20. itl2 also bounds each gmin
step, and the effect is not monotonic: on the first 128 codes at tt, 15, 20, 25 and 35 took 16.8,
14.6, 14.3 and 19.2 s, and at ss_cold 20 took 16.0 s against 21.8 s for 25. Every figure is
unchanged to 5 digits at tt and ss_cold (range_mv 106.574 and 126.315, lsb_mv 0.236117 and
0.293975). The planted fault dac_mirror_width still applies and reads 40.72 mV at tt. Options that
made the sweep slower: itl2 = 5 (gmin steps fail), spice3 gmin stepping, source stepping alone, a
larger gminfactor, and nodesets on rx_dcc's nodes. A transient op was faster but leaves the end state
of a transient, which is not safe for figures read to four digits.

Timed by scripts/bench_cpu.py after the CI run at commit bd4224b, the bench took 106.4 s at tt,
against 134.4 s in the previous table. That is still about twice the 54 s of the copy without
rx_dcc, which was timed before the slew boost joined the canceller. The rest of the cost is the gmin
stepping at each code, which neither the options above nor nodesets removed.

With sense high the canceller's source stays off, but its slew boost can still switch: once
avp - avn passes about 50 mV during a DAC code or a large untrimmed offset, the boost current pulls
ctl about 40 mV below vdd against the hold switch (code 300 at tt). The source's gate then sits
40 mV from off, so nothing reaches the input, and ctl starts from there when sense falls. The held
output stack leaks about 9.4 nA into in at tt, which is part of the dark state the trim nulls.

## Second gain range

gain_low, buffered by a kit buffer and inverter into gl and glb, switches the main TIA and the
canceller's second leg together. As first built it switched the dummy TIA, the DAC reference and the
DAC's sign legs as well, which the section "Power in the low range" removed. Figures in this section
are from the schematic (`signoff sim`), with rx_core simulated from its schematic while its layout
was redrawn, and describe the range as first built.

### TIA

In each TIA a pfet_01v8_lvt switch (xlowsw, 40/0.35, gate glb) puts Rlow, four strips of 127 ohm
together with a 167 fF MIM across them, in parallel with Rf, which brings Rf to about 270 ohm. The
channel sits at 1.09 to 1.10 V at every corner, including ss_cold, where an nfet_01v8 with its gate
at 1.71 V would not close. A second switch (xlocsw) closes local shunt feedback through 1.3 kohm from
out to n2. It lowers the loop gain and stage 3's output resistance together and moves no level,
because n2 and out sit within a few millivolts of each other in the dark. The clamp's gate follows
n2 through a pass switch in the high range and is held at vdd in the low range, so the clamp never
conducts there. Six more stage-3 units, each with its own load and source strip, are switched in by
gl at the same current density, so that out can source the 1 mA that 2 mA pk-pk asks of it.

Dark levels of the main TIA (V, scratch DC deck with fb tied to out):

| Corner, range | in | n1 | n2 | out |
|---|---|---|---|---|
| tt, high | 1.0928 | 1.0918 | 1.0905 | 1.0928 |
| tt, low | 1.0939 | 1.0897 | 1.0941 | 1.0939 |
| ss_cold, high | 1.0897 | 1.0890 | 1.0882 | 1.0897 |
| ss_cold, low | 1.0889 | 1.0904 | 1.0862 | 1.0889 |
| tt, low, 1 mA drawn out of in | 0.9807 | 1.2905 | 0.8240 | 1.2773 |
| tt, low, 1 mA into in | 1.2068 | 0.8872 | 1.3357 | 0.9234 |
| ss_cold, low, 1 mA drawn out of in | 0.9605 | 1.3199 | 0.7560 | 1.3051 |
| ss_cold, low, 1 mA into in | 1.2140 | 0.8576 | 1.3542 | 0.8858 |

In the low range the dark levels stay within 1 to 3 mV of the high range's at every corner, except
n2 and n1 at ss_hot (8.8 and 5.5 mV). At ss_cold the low range stays monotonic to ±1.2 mA, 2.7% below
linear at +1 mA and 8.6% at −1 mA. The stage-3 copy draws 1.97 mA a TIA at tt (2.61 mA at ff_cold)
in the low range only.

Failures met on the way:

- Local feedback across stage 2 (n2 to n1) gave a step of 31 dB. The photocurrent flows through stage
  3's 788 ohm load, so the transimpedance is (A Rf' − Rout) / (1 + A), and with A near 2 the two terms
  nearly cancel. The local feedback was moved across stage 3, which lowers Rout as well.
- A clamp pass switch of 1 to 2 um cut the high range's bandwidth at ss_hot to 875 to 913 MHz. With
  the clamp gates following n2 closely their coupling to in helps the bandwidth, so the switch was made
  8 um wide.
- The range switch's off capacitance (25 fF on in) cost about 50 MHz at ss_hot. The switch was held to
  40 um with its drain on in, and the switch carries about half of the Rlow path.
- Without the stage-3 copy the low range was linear only to ±400 uA. out can source at most
  (vdd − out) / Rd3, 0.6 to 0.75 mA at the top of its swing, and the response stalled at +600 uA and
  folded back beyond it. The fold-back latched the canceller off: with 1 mA of light on an uncancelled
  TIA the output read −125 mV, the sign that tells the canceller to stay off, so the overload bench's
  search at 2 mA pk-pk found no current (tt). 1 mA pk-pk still worked (540 uA, 1.72%). Six switched
  units are the fewest that source 1.1 mA into Rlow at ss, 0 °C and 1.71 V (four fall short).
- The copy raised the loop gain and the low range's transimpedance by about 3 dB, which cut the step to
  about 14 dB. Stronger local feedback took current from out and the response folded again at
  +1.1 mA, so Rlow was cut instead (four short strips).
- The higher loop gain leaves the low range with 52 to 60 degrees of phase margin and 4.8 to 5.8 dB of
  peaking in its frequency response (it was 0.01 dB before the copy). A wider gate switch and the MIM
  across Rlow recovered 2 to 5 degrees, because the switch's 180 to 280 ohm stays in series with the
  MIM. Both rows pass, and the overload bench shows no error at 80 uA to 2 mA, so it was left.

### Trim DAC and its reference, as first built

The switched reference units and the DAC's low-range legs below were removed with the dummy's range
switching (section "Power in the low range"); the DAC now runs at one current in both ranges.

rx_bias switched seven more units beside its 4 uA DAC sink in the low range, with the switch in the
drain so that its drop costs the pin a few millivolts and no current. The DAC itself could not carry
eight times its current: on the first try the low range gave a range of 35.6 mV and a step of
0.83 mV at tt (dac_low), because the sign devices (xsink, 1/0.5) and the 3.3 kohm degenerated mirror
were sized for 46 uA at full scale, and xpcopy left saturation with nbias near 1 V. The DAC now has
low-range sign legs switched by gl, a mirror leg of 80/0.5 over 300 ohm switched at vdd by glb, four
units in xpref and xpcopy, and wider switches on the top three bits. A mirror leg of 40/0.5 over
600 ohm still starved the sinks at high codes of sign 0 at ss_cold (step 0.60 mV at 255 to 256),
because the mirror node sat near 0.4 V. dac_low now gives 79 to 103 mV of range and 0.18 to 0.42 mV of
largest step over the four corners, and the high range's dac bench 107.7 mV and 0.244 mV at tt and
127.7 mV and 0.313 mV at ss_cold. The legs' drains add about 15 fF to dummy_in, and noise_trimmed
at ss_hot rose from 326 to 337 nA.

dac_low solves only the codes on each side of every carry, 2^k − 1 and 2^k for k = 0 to 8, and the
full scale of each sign. A binary-weighted DAC steps by one of nine sizes, one for each carry length,
so the largest of these is the largest step over all codes. In the high range at tt it gives exactly
the full sweep's figures (106.574 mV and 0.236117 mV) in 4.6 s against 106 s.

### Canceller's second leg

The low range's leg starts only once the first leg carries 200 uA, which keeps the current the same
in both ranges below that, where the host changes range. A tenth copy of the first leg, gated at its
vdd end by glb, feeds a 20 uA sink from the bias; only the excess above 20 uA reaches a 1:3 mirror
that drives a pfet diode and the output device (28/0.15 over 100 ohm) on in, 60 times the excess. In
the high range its gate is held at vdd. Its own tenth copy feeds rssi through a cascode biased by
glb, which holds the copy's drain near the level of in. The current at a change of range, at the same
gate voltage, differs by under 2 nA at 50, 100 and 130 uA at every corner. At ss, 0 °C and 1.71 V
the leg reaches 1.37 to 1.41 mA.

Failures met on the way:

- A bare pfet on the canceller's gate, even an hvt one, already carried tens to hundreds of uA while
  the first leg carried 50 uA, because the first leg's degenerated stack needs 1.3 to 1.4 V of gate
  swing. The onset is now set by a current ratio.
- An nfet switch in the copy dropped 0.75 V with body effect at ss_cold, and a glb-gated pfet switch
  between the output and in was about 420 ohm there. The copy is switched at vdd and the output by
  its gate.
- The low range's RSSI copy read 12 to 23% high near the onset, because drain-induced lowering of the
  threshold dominates in weak inversion and the copy's drain sat at rssi while the output's sat at in.
  The cascode fixed it, and its width trades the error at 500 uA against that at 1 mA.
- A 5:2 mirror gave only 1.25 mA at 1.1 V, so it became 3:1, and the output device was cut from 40
  to 28 um for 4 fF less on in.

The leg adds about 9 fF to in in the high range (the ac bench's bandwidth at tt fell from 1212.7 to
1189.3 MHz), and nothing to its currents. In the low range the canceller's loop stays stable and
slower: dcc_loop at ss_cold gives 87.3 degrees at 100 uA and 76.6 degrees at 1.2 mA, and dcc_ac 9.5
and 41.4 kHz of cutoff.

### Model

The model takes a second set of TIA and DAC parameters, fitted from the same block decks with
gain_low high. In the low range the fitted Cf comes out negative (−5.7 fF at tt): the path through
Rlow passes the switch's channel and its capacitance to ground, which makes it lag, and a negative Cf
stands for that lag below a few hundred megahertz. The model bench judges the worse of the two
ranges' midband transimpedance. The model's low-range bandwidth (1507 MHz at tt) differs from the
transistors' (1763 MHz), which no row judges. The canceller's laws are fitted in the high range only,
and the model uses them with the low range's transimpedance.

### Departures from the plan

- The plan took the low range's transimpedance as Rf' A / (1 + A) with A near 2 and Rf' near 250 ohm.
  The output resistance term changes that, and the range now keeps a higher loop gain with Rf' near
  270 ohm and local feedback across stage 3.
- The plan put the TIA's input near 1.0 V at ss_cold; it is 1.09 to 1.10 V.
- The 2 mA pk-pk input needs a stronger output stage, which the plan did not have.
- Raising the DAC reference was not enough, and the DAC was given its own low-range legs. Both went
  once the dummy stayed in the high range.
- The canceller's second leg starts by a current ratio at 200 uA rather than being switched in on the
  same gate node, which keeps the current continuous at a change of range.

## Drawn core with the low range

The low range's devices of main and dummy are drawn in the same A B B A rows, with shorted dummy
strips at the resistor rows' ends tied to the substrate ring. Figures in this section are from the
extracted core, each bench run with `signoff sim signoff/rhotik.toml BENCH --corner CORNER` after
`make layout`.

| Rows, bottom to top | Contents |
|---|---|
| clamp and switches | the clamp quad beside the dummy_in MIM, the clamp's pass switches (xclampon, four units of 4 um) with one xclampoff a TIA, the range switches (xlowsw, four units of 20 um, drains on in) in one vdd well |
| Rlow | four 1.41 x 1.0 strips a TIA, D B A A B B A A B D, and the two 9 x 9 MIMs across them, main left and dummy right |
| first release | Rf, stages 1 to 3 as before |
| local feedback | Rloc as two series segments a TIA, A B B A, and xlocsw |
| copy switches | xcopygate and xcopyload in one vdd well, xcopyoff and a vss tap |
| stage-3 copy | four 2.85 x 2.5 source strips a TIA in two rows to vss, two A B B A rows of 15 um units on 2.5 um fingers about their drain channel (two units a TIA in each), two 2.85 x 3.44 load strips a TIA |

The table gives the rows as they are now. The stage-3 copy was drawn at first as one row of 30 um
units on 5 um fingers, with a source switch (xcopysource) between its source strips and vss, and the
dummy's range switches shared the main's gl and glb tracks (section "Power in the low range").

The copy was first drawn as the schematic had it, six stage-3 units a TIA in three stacked blocks,
which made the core 331 um tall. n2 and out then carried 91 fF and 81 fF of wiring, their metal4
trunks ran side by side for about 140 um (16 fF across stage 3), and the high range's bandwidth
at ss_hot fell to 696.9 MHz against the 700 MHz row (918 MHz on the schematic), with 48.2 degrees
of dummy margin at tt. The copy was regrouped into two 30 um units a TIA with strips of the same
resistance within 0.3% (circuits/rx_tia.spice draws the same devices), n2 was moved off the vdd
trunk, and the core came down to 258.5 um. That gave 720 MHz at ss_hot, but the low range's loop
then had 43.3 and 44.2 degrees at ss_cold and ff_cold, because the lighter out speeds the low
range's loop. Rloc was cut from 2.1 to 1.3 kohm, which holds back more of the loop gain that the
copy adds: loop_low now gives 47.1 to 52.7 degrees (ss_cold, ff_cold, tt, ss_hot), the range step
18.3 dB at ss_cold, and overload at 2 mA pk-pk still no error with 0.31 to 1.86% of pulse-width
distortion.

Other failures met while drawing:

- A Tcl procedure named switch replaced Tcl's own command and the script stopped parsing. It was
  renamed.
- The hold pfet's unused gate pad was under the metal1 minimum area, and the clamp channel sat
  1.1 um from the dummy_in MIM (1.34 um needed). The pad was widened and the channel moved.
- Two channels were given the track names gl and glb, so the second overwrote the first and shorted
  glb to n2 in LVS. The copy's tracks are named apart.
- The new rows' shorted dummy strips floated and made the model bench's matrix singular. They are
  tied to the ring.
- A source-row riser landed on a dummy unit's gate stub and shorted the copy's gate to its source.

Against the first release's extracted core, the high range has lost bandwidth to the low range's
off devices and their wiring: 720 MHz at ss_hot against 977 MHz, so the 900 MHz stretch row is now
missed at every corner but ff_cold. n2 still carries about 86 fF of wiring, most of it on the run
from the clamp's pass switches at the bottom to stage 3. Moving those switches beside stage 3 is the
next step if the stretch row is wanted back. The extracted wiring also lowered the dummy loop's
margin to 48 to 52 degrees.

## CI time with the second gain range

CI on a clean clone of commit 943408d took 3087 s on 8 cores, against 886 s at commit bd4224b. Its
spec phase took 2178 s and the five faults 832 s. The new benches add about 45 CPU-minutes by the
plan (overload 24, range_switch 13, trim_low 5, the rest small), and every bench is slower with the
redrawn core: single runs at tt took 9.4 s for ac (4.5 s before), 43.0 s for trim (14.1 s) and
222.9 s for the eye at 400 uA (88.0 s), timed with other runs on the machine. The larger extracted
netlist (the stage-3 copy, the switches and their parasitic capacitors) is the likely cause, which
was not measured on its own. The CPU table, remade from that run's counts with the runs timed six
at a time beside `make crossings`, gives 330.7 CPU-minutes, which overstates a quiet machine but lies
far past the 140 CPU-minute budget either way. Bringing CI back under budget is open.

### Where the time went, and the fixes

Measured at tt after commit 92be2c1, one bench at a time with `signoff sim` on a machine with no
other work unless said:

- **Subcircuit expansion.** Each instance of a kit transistor or resistor carries its own copy of the
  model cards, and ngspice's expansion time grows faster than the count of instances: a deck of 250,
  500 and 1000 transistor instances spent 2.0, 4.1 and 18.5 s expanding. The loop bench held four
  copies of the receiver (304,368 lines after expansion) and spent 42.6 s of its 77 s expanding and
  13.7 s parsing before any analysis. Fix: the loop, loop_low, dcc_loop and ac_low benches hold one
  receiver and drive the probes one run at a time (a source with no AC drive is a short or an open,
  so the loops are the same). The figures agreed with the four-copy benches to the printed digits
  (pm_main_deg 55.813 against 55.8131 at tt, every dcc_loop figure equal, range_step_db 18.8474 both).
- **Control loops over every saved node.** An AC run with no save list keeps every node of every
  copy, and ngspice's control-language loops then slow to about 1 ms a statement; the scan for
  unity crossings took 27 s of the loop bench. Fix: a save list in each of those benches and in
  dcc_ac. The loop bench went from 77 s to 6 s, dcc_loop from 74 s to 11 s and ac_low from 15 s to 5 s.
  ngspice saves no data for a noise analysis under a save list, so ac_low clears the list first
  (`delete all`).
- **Fingers of the drawn core.** Magic writes each finger as an instance: 241 devices, 18 of them
  shorted dummies, against about 90 in the schematic. scripts/merge_parallel.py writes the same
  netlist with each group of parallel fingers as one transistor with m and mult set to its count
  (areas and perimeters averaged, so m times them is the group's sum) and the shorted dummies left
  out; every capacitor and resistor stays. The receiver's sign-off simulates that netlist (`extracted`
  in signoff/rhotik.toml, which signoff matches to the schematic), and `make extracted` writes it. The
  drift bench went from 37.8 s to 23.3 s with figures to the printed digits (ac at tt: bw_mhz
  893.316 against 893.314, inoise_na 350.973 against 350.972; drift offset_mv 0.0212714 both).
- **A first merge that was wrong.** Merging the resistor strips the same way moved the ac bench to
  8.7 dB of peaking and 476.6 nA of noise. Cause: the kit's fixed-width resistors
  (res_high_po_1p41 and the like) are a subcircuit around res_high_po, and ngspice drops an m given
  to the outer one (two strips merged with m=2 carried one strip's current, 1.03 mA against 2.06 mA
  at 1 V). Fix: only transistors are merged, and tests/test_merge_parallel.py solves a cell with
  parallel strips and fingers against its merged netlist in ngspice.
- **Steps in runs that are read for bit errors only.** The receiver bench held its step to 20 ps over
  2 us, most of it the trim. With a 100 ps bound the output over the pattern moved by at most
  0.041 mV of 88 mV, with the same errors and power, and the run took 95 s against 222 s. The same
  bound now holds in the judged runs of range_switch and overload_high, which are read for bit
  errors only. It was tried on the overload bench too and taken back: its pulse-width distortion
  moved from 0.26 to 0.08% at 400 uA and from 0.87 to 1.12% at 2 mA, a few ps of crossing time,
  so benches that print a crossing-time figure keep their finer bound. It was tried on the canceller
  search's trials as well and taken back: the trials' window averages moved by up to 0.2 mV, the
  search's own tolerance, and one search took a fourth trial.
- **The comparator's offset search** reset the circuit (a fresh expansion) at each of its 14 steps.
  It now sets the two input sources directly, so each step's operating point starts from the last
  one; the offsets of three mismatch samples moved by 1 to 4 uV, and the runs take about 13% less.
- **The low range's planted fault no longer built.** CI at commit 27e1798 failed on the fault
  rlow_length: its patch drew the Rlow strips 5 um long in the layout only, and `make extracted`,
  which matches the layout before writing the merged netlist, refused it (signoff extract writes no
  netlist for a layout that does not match). Fix: the patch makes the same error in the schematic
  and the layout, a design error that LVS passes. Built that way at tt, range_step_db falls to
  14.63 dB against the row's 16 dB.
- **The range_switch bench ran a pattern it did not judge.** Its canceller search ended, as in the
  other benches, with a run of both patterns at the settled current, and the bench then ran the
  patterns again with the range changed. A deck may now set `search_only`, and the search then only
  sets the source to the settled current; range_switch does so. At tt the settled currents
  (105.5 and 100.51 uA) and the errors (none) were those of the run with the extra pattern.
- **Trim runs held to the print step.** A transient with no step bound of its own is held to its
  print step, so every trim (trim, trim_low, trim38, drift, rssi: 94 runs in CI) stepped at most
  0.5 ns over 1.9 us. They are now bounded at 2 ns. At tt two mismatch samples of the trim bench
  chose the same codes (magnitude 7 and 103) with offsets within 0.05 uV, the drift and rssi benches
  printed the same figures to the printed digits (offset_mv 0.021271, rssi_error_db 0.06408 and
  0.53829), and a trim run took about three quarters of its time.
- **Result.** CI on a clean clone of commit 42ca57f took 1929 s on 8 cores (997 s for the rows, 478 s
  for the faults), against 3087 s at commit 943408d, and the CPU table from that run's counts, timed
  one run at a time afterwards, totals 126.1 CPU-minutes against the 140 of the budget (142.1 at
  commit 343502d, before the trims were bounded at 2 ns). CI was then about 2 minutes over the
  30-minute aim.

## Power in the low range

The specification's power row (at most 20 mW at typical) names no range and no input, so it holds
at tt for every input either range takes. The locked row reads the receiver bench in the high range
at 20 uA pk-pk (12.0 mW), and no bench read the supply in the low range. The overload bench now
prints the supply power over both patterns of its judged run, and row power_low holds it at tt
under 2 mA pk-pk. On the circuit as first built it read 22.20 mW (core extracted, commit cd6a2a3,
canceller settled at 1134 uA).

Where the power went, from operating points at tt on the schematic: 12.26 mW in the high range, dark.
The low range added 1.97 mA a TIA for the stage-3 copies (7.1 mW, the dummy's included) and about
0.35 mA for the DAC at eight times its current, most of it steered to the dump at vdd. Under 2 mA
pk-pk the canceller sources its 1.13 mA and the rssi copy a tenth of it from vdd, another 2.2 mW.

The main copy cannot shrink. Its standing current sets the photocurrent at which out can no longer
source the current through Rlow and falls back below its dark level, about 2.1 mA at ss_cold. Past
that point the output reads negative with the canceller off, which holds the canceller off, so a
copy sized for the settled peak of about 0.9 mA would leave the canceller unable to start under
2 mA pk-pk.

Attempts:

- **Dummy copy at a sixth.** The same current density keeps its level, and the power at tt under
  2 mA pk-pk fell to 19.31 mW (schematic). The dummy's low-range transimpedance fell with its output
  resistance, and with it dac_low's range, by 3.9 dB at tt and to 49.4 mV at ff_cold against the
  row's 50 mV (schematic). Not kept.
- **A pfet pull-up driven from n2 in place of the copy**, class B, with no standing current. The
  operating point found a second state, with the canceller sourcing 1.25 mA into a TIA whose stage 3
  alone could not sink it, and out folded back from about 1.9 mA at tt (plain ngspice runs). Not
  kept.
- **The dummy held in the high range.** Its range pins are tied to vss and vdd in rx_core and in the
  layout, so its copy, Rlow and local feedback stay off. The DAC then keeps one current in both
  ranges, and it went back to its first-release form without the low-range legs, and rx_bias lost
  its switched reference units and its range pins. The power at tt under 2 mA pk-pk fell to
  18.05 mW (schematic). The main copy's own dark level then showed at the output: at code 0 with the
  canceller held off it sat at -25.3 mV at ff_cold and +3.0 mV at ss_hot, and the overload bench's
  canceller search at ff_cold and 2 mA pk-pk did not settle, because each trial's reading came out
  11% under the trial current. Two causes were found by sweeping a scratch copy of the core under
  signoff sim. The copy's fingers were 5 um against stage 3's 2.5 um, and the models shift the
  threshold with finger width (the spread fell from 28 mV to 8 mV on 2.5 um fingers). The switch in
  its source strips (xcopysource) also moved the level between corners (the spread fell to 3 mV
  without it). The switch was not needed, because the copy's gates are held at vss in the high
  range. The copy is now four 15 um units on 2.5 um fingers in two rows, its source strips go
  straight to vss, and their length (2.5 um) sets its level. At code 0 with the canceller held off
  the output sits at +1.41, -0.22, -0.61 and +1.44 mV at tt, ss_hot, ss_cold and ff_cold
  (schematic), and out folds back from 2.09 mA at ss_cold, as before.
- **Dummy loop margin.** The DAC's low-range legs had loaded dummy_in with their drains, among them
  an 80 um pfet; with them back and a 9.6 um MIM the dummy loop had 47.9 degrees at ff_cold. Without
  them the dummy loop's margin at ff_cold fell to 45.2 degrees in the loop bench
  and 43.9 degrees in loop_low, where the dummy is now in the high range beside a main TIA in the
  low range (core extracted). The dummy_in MIM grew from 8.5 x 8.5 to 10.9 x 8.5 um: 47.5 and
  46.4 degrees, with the bandwidth at ss_hot at 712.1 MHz against 719.9 MHz with the old MIM. Widths
  of 9.6 and 10.3 um gave 46.3 and 47.0 degrees in the loop bench and 45.1 and 45.8 degrees in
  loop_low, and 11.5 um gave 48.1 degrees and 710.6 MHz. The MIM first failed DRC against the metal3
  bar that ties its bottom plate to vss, which must reach past the plate on both sides.
- **Layout.** The copy's second row sends its gate and source stubs up into the channel under the
  load strips, where two load-strip drops sat 0.03 um from them (met2.2). The dummy's load strip
  drop on the right moved to x = 1.6 um.
  The second row, its drain channel and the trunk up to the load strips add about 7 fF of wiring
  to out and to ref_out alike (60.0 and 57.3 fF, against 52.8 and 50.9 fF before, from Magic's
  netlist), which took the bandwidth at ss_hot from 721.8 to 719.9 MHz before the MIM grew.
- **A planted fault that no longer applied.** CI at commit 6066431 could not apply rlow_length,
  because the Rlow comment it removes had been edited (18.7 to 18.9 dB step). Its patch now carries
  the new line, and applied by hand to a scratch copy it reads range_step_db 14.42 to 14.83 dB.

A note on scratch decks: signoff's runs select ngspice's compatibility mode hs a, which their logs
print. With it the dark levels at ff_cold are 1.12 V in the high range, against 1.089 V from a plain
ngspice run of the same netlist, and the TIA table of the section "Second gain range" came from
plain ngspice. The level sweeps above were made under signoff sim.

The results, core extracted, are in the datasheet's section on the second gain range: row power_low
reads 18.10 mW at tt in CI on a clean clone of commit a622001, which took 1214 s on 8 cores, and the
CPU table from that run's counts totals 117.1 CPU-minutes. The low range draws its copy's 2 mA at tt
in the main TIA only, and the dummy and the DAC draw the same current in both ranges.

## Bandwidth under light

The bandwidth row names no input level, so it holds over the light that the high range carries in
use: up to 112 uA of average photocurrent, where the host changes up to the low range at an RSSI
reading of 100 uA with the RSSI 1 dB low. The ac bench reads the dark only, and dcc_ac reads only the
low cutoff under light. A bench of the high range's bandwidth at 112 uA with the canceller closed
(ac_light, row bandwidth_light, 400 points a decade) read 698.0 MHz at ss_hot on the circuit with the
10.9 x 8.5 um dummy_in MIM (commit 5afe498, core extracted), against 712.1 MHz dark. At ff, 85 C,
1.89 V, resistors and capacitors low (outside the locked corners), the noise with the DAC sourcing
magnitude 316, the code that trims about -50 mV there, and the output balanced by a noiseless current
into dummy_in read 418.3 nA, and 406.9 nA at code 0 in the ac bench.

**Cause.** Scratch copies of the extracted netlist, ac_light at ss_hot:

| Change to the extracted core | Bandwidth at 112 uA (MHz) |
|---|---|
| none | 698.0 |
| MIM back to 8.5 x 8.5 um | 705.7 |
| without the 70 coupling capacitors between a main net and a dummy net (59 fF in all) | 721.4 |
| the same, with the MIM back to 8.5 um | 725.8 |
| without in to dummy_in and fb to dummy_in only (5.4 fF) | 701.9 |
| without out to ref_out only (4.9 fF) | 701.1 |

What reaches the dummy from the main TIA, through the layout's couplings between paired nets and
through the post-amplifier's input pair (the 4.4 MHz that the MIM still moves with the couplings
removed), moves ref_out, and the dummy's loop gain near the band edge sets how much. A larger MIM
lowers that loop gain, which is why the same MIM held the dummy's margin: its loop crossing at
ff_cold fell from 0.91 to 0.84 GHz as the MIM grew from 8.5 to 10.9 um. The MIM also sets how much
of the dummy's voltage noise reaches ref_out, which grows with the admittance on dummy_in, which is
why it moved the noise.

**Fix.** A resistor in series with the MIM puts a zero at 1/(2 pi R C), which adds phase at the
dummy loop's crossing without lowering its loop gain there, so a smaller MIM keeps the margin. Scratch
copies with a kit resistor between dummy_in and the MIM's top plate, on the extracted core of commit
5afe498 (noise at ff, 85 C, 1.89 V as above, margins at ff_cold):

| MIM width (um, length 8.5) | Resistor | Bandwidth at 112 uA, ss_hot (MHz) | Noise, DAC at 316 (nA) | Dummy margin, loop / loop_low (deg) |
|---|---|---|---|---|
| 10.9 | none | 698.0 | 418.3 | 47.5 / 46.4 |
| 8.5 | none | 705.7 | 412.3 | 45.3 / 44.0 |
| 8.5 | 5.73 x 3 um, about 240 ohm | 706.4 | 407.6 | 49.8 / 48.6 |
| 6.5 | 5.73 x 5 um, about 350 ohm | 712.7 | 402.1 | 48.0 / 46.7 |
| 5.5 | 5.73 x 8 um, about 520 ohm | 716.0 | 398.6 | 47.7 / 46.4 |
| 5.5 | 1.41 x 3.12 um, about 970 ohm | 718.0 | 394.2 | 50.6 / 49.2 |
| 5.0 | 1.41 x 3.12 um, about 970 ohm | 719.3 | 393.6 | 49.2 / 47.8 |
| 4.5 | 5.73 x 18 um, about 1090 ohm | 719.0 | 393.9 | 49.1 / 47.7 |
| 3.0 | 5.73 x 16 um, about 970 ohm | 724.3 | 391.2 | 44.2 / 42.8 |

The 5.5 um MIM with about 970 ohm keeps the most margin for nearly the whole gain in bandwidth and
noise. It is drawn as one res_high_po strip 2.85 x 7.4 um, long enough that both heads clear the six
clamp lines that cross its body: 5.5 um MIM with 2.85 x 7.2 um read 717.6 MHz, 394.7 nA and 50.6 /
49.2 degrees on the same scratch copies.

**Layout.** The MIM moves left of the centre line (centre x = -5.0 um) and is mirrored so that its
bottom plate contact faces out, and the resistor sits right of it with its body under the clamp
lines. Each head drops to metal4 at x = 0.6 um: the top head to the dummy_in riser, the bottom head
to the MIM's top plate. DRC failures met on the way: the metal3 pads of the drops were under the
0.24 um2 minimum area, and the metal3 of the MIM's bottom plate, which includes the bar that ties it
to vss, must keep 1.2 um from other metal3 (capm.2b) and the MIM 1.34 um (capm.11); the drops moved
from x = 0 to 0.6 um and the bar ends at x = -1.1 um. The resistor's body adds 0.3 fF of coupling
from in to dummy_in (4.01 fF, against 3.72 fF).

**Results.** CI on a clean clone of commit 0fb2aa3 (core extracted), against the circuit before:

| Figure | Worst corner | Before | After |
|---|---|---|---|
| Bandwidth at 112 uA (row bandwidth_light) | ss_hot | 698.0 MHz | 717.7 MHz |
| Bandwidth, dark (row bandwidth) | ss_hot | 712.1 MHz | 732.4 MHz |
| Noise (row noise) | ff_cold | 357.4 nA | 334.7 nA |
| Noise, DAC at full scale (row noise_trimmed) | ff_cold | 375.8 nA | 352.9 nA |
| Dummy loop margin (rows stability_dummy, stability_low_dummy) | ff_cold | 47.5 / 46.4 deg | 52.0 / 50.6 deg |
| Main loop margin (rows stability_main, stability_low_main) | ss_cold / ff_cold | 55.0 / 54.9 deg | 55.0 / 54.8 deg |
| Pulse-width distortion at 400 uA pk-pk (stretch row pwd_stretch) | ss_cold | 10.69% | 11.12% |
| RSSI under a pattern (row rssi_pattern, open) | ss_cold | 0.81 dB | 0.86 dB |
| Bit errors at 1 mA pk-pk in the high range (stretch row overload_1m) | ss_cold | 2 | 1 |
| Low range's bandwidth (row bandwidth_low) | ss_hot | 1444.5 MHz | 1415.4 MHz |

The "before" figures are from CI at commit cfae3d5, except the first, from signoff sim at commit
5afe498. rssi_pattern worsened by 6% of its figure, under the tenth at which a change to the circuit
would be left out. At ff, 85 C, 1.89 V, resistors and capacitors low (signoff sim, scratch copies of
the benches): the noise with the DAC sourcing magnitude 316 and the output balanced by a noiseless
current into dummy_in is 392.9 nA (418.3 before), balanced by the photodiode current instead 388.6 nA
(413.1), at code 0 (ac bench) 381.8 nA (406.9), and noise_trimmed reads 390.5 nA at full sourcing
scale and 413.5 nA at full sinking scale (414.8 and 440.6). The sinking case still misses and stays
in signoff/pending.

The low range's response now peaks more, 4.2 to 4.7 dB against 3.2 to 3.6 dB (ac_low, same runs).
Scratch copies at ff_cold show it rising as the admittance on dummy_in falls near 2 GHz: 3.6 dB with
the 10.9 um MIM, 3.7 dB with 8.5 um, 4.4 dB with 5.5 um and no resistor, 4.6 dB with 5.5 um and the
resistor, and 3.9 dB with 8.5 um and about 240 ohm. No requirement limits the peaking, and the low
range's eye, pulse-width and bit-error rows hold at every corner with worst figures within 2% of
their values before (low_eye_80u 18.26 to 18.32 mV, low_pwd_1m 0.59 to 0.60%, low_pwd_2m 2.04%
both). The 8.5 um MIM with about 240 ohm would have kept 3.9 dB, at 706.4 MHz under light and about
15 nA more noise at ff, 85 C, 1.89 V than the one drawn.

`make crossings` at commit 0fb2aa3 (doc/crossings.md, which now runs ac_light too) misses two figures
where the record of commit ecb0245 missed five. The noise at ff_hot_low reads 381.8 nA in the ac bench
(400.9 before) and 412.5 nA with the DAC at full scale (437.9), and at ss_hot_low 390.8 nA (408.8);
the low range's loop margins at ff_cold_high read 52.9 and 51.5 degrees (42.6 and 42.8). The range
step at ff_cold_high reads 20.35 dB against at most 20. It read the same at commit 5afe498, before
the dummy input changed, and 19.79 dB in the record of commit ecb0245, so a change in between moved
it; it is listed in signoff/pending and not mended here.
