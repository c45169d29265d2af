# Rhotik design notes

These notes keep each design failure met while building the receiver, with its cause and fix, and the
reasons where the design moved away from the plan. Figures are from the schematic at the named corner,
run with `signoff sim signoff/rhotik.toml BENCH --corner CORNER`.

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
stretch row, and the overload recovery is left for a later step.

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
