# Rhotik datasheet

Rhotik is the analog front end of a 1.25 Gb/s optical receiver on SKY130. A shunt-feedback TIA
behind a π input network turns the photodiode current into a voltage, a matched dummy TIA gives the
reference, and a post-amplifier drives the limiting amplifier that follows with at least 60 dBΩ of
differential transimpedance. Its dark output offset is trimmed once at test: a
successive-approximation controller (rx_trim_ctrl) sets a sign-and-magnitude current DAC on the
dummy input while a StrongARM comparator watches the output, and the code it finds is fused and
driven back after every reset. The two TIAs, their feedback resistors and the dummy's input load, a
MIM capacitor in series with a resistor, form one drawn common-centroid cell (rx_core). An
average-current canceller (rx_dcc) sources the average photocurrent back into the input, so that the
signal stays centred on its dark level up to 400 µA pk-pk, and reports a tenth of that current on
the rssi pin as the received signal strength. A real-number model of the signal path, the trim and
the canceller (model/rhotik_rx.sv) comes with the IP.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.71 V to 1.89 V |
| Temperature | 0 °C to 85 °C |
| Bias current into ibias | 50 µA |
| Photodiode | 150 fF |
| Pad and protection | 100 fF each, one on each side of the coil |
| Coil | 1.5 nH with a Q of 10, outside the IP |
| Output load | 100 fF a side |
| RSSI load | 10 kΩ to vss, at the host |
| Trim clock | 10 MHz |

## Pins

### rhotik_rx

| Pin | Direction | Description |
|---|---|---|
| in | input | TIA input, after the coil |
| outp, outn | output | differential output to the limiting amplifier |
| ibias | input | 50 µA bias current |
| clk | input | trim clock, 10 MHz |
| sense | input | from the controller; connects the comparator and enables its clock |
| gain_low | input | selects the low gain range when high; a static host pin, also wired to the controller |
| code0 to code9 | input | trim code from the controller; code9 is the sign, code8 to code0 the magnitude |
| cmp | output | comparator decision, high when outp is above outn |
| rssi | output | a tenth of the canceller's current, into the host's 10 kΩ; 0.2 V at 200 µA of average photocurrent |
| vdd, vss | supply | 1.8 V and ground |

### rx_trim_ctrl

| Port | Direction | Description |
|---|---|---|
| clk | input | trim clock, 10 MHz |
| rst_n | input | reset, active low; clears the search, sense and done |
| start | input | a rising edge starts a trim; ignored while a trim runs |
| cmp | input | from rhotik_rx |
| gain_low | input | range selected, the same net as rhotik_rx's gain_low |
| fuse_code[9:0] | input | fused code of the high range, driven to the DAC after reset |
| fuse_code_low[9:0] | input | fused code of the low range |
| fuse_valid | input | both fused codes are valid |
| code[9:0] | output | sign (bit 9) and magnitude of the selected range's code, or the search code while sense is high, to the DAC and to the fuse pins |
| sense | output | high while the trim runs |
| done | output | the trim has finished and code holds its result |

Sign 0 sources current into the dummy input and raises outp − outn. Sign 1 sinks and lowers it.

## Electrical characteristics

The table comes from CI on a clean clone of commit 0fb2aa3 (2026-12-24): `signoff run
signoff/rhotik.toml`, which ends in SIGNOFF OPEN with the row of the RSSI under a pattern open, and,
for the last row, `signoff run signoff/rhotik_core.toml`, which ends in SIGNOFF PASS. It is copied
from their spec/table.md, with the last column added. "Core extracted" marks a bench that holds
rx_core as the netlist extracted from its layout (Magic's netlist with each group of parallel
fingers merged into one multiplied transistor and every capacitor kept), with the other blocks,
rx_dcc included, as schematics (transistors with junction areas and estimated wire loads). The
mismatch samples are other draws than at commit 943408d, because the merged netlist draws one
number for a group of fingers where Magic's drew one a finger. The corners are tt (1.80 V,
27 °C), ss_hot (1.71 V, 85 °C, resistors and capacitors high), ss_cold (1.71 V, 0 °C, high) and
ff_cold (1.89 V, 0 °C, low). Offsets are judged over 10 mismatch samples a corner, the comparator
over 30 and the RSSI over 10 at tt. "Worst" is the worst corner or sample. signoff prints "met on
the schematic" for every transistor row, because it names the netlist kind of the blocks it did not
extract. The core was extracted in each of these benches. The locked power row reads the receiver
bench in the high range under 20 µA pk-pk after the trim, which its label here names, and row
power_low below it reads the overload bench in the low range under 2 mA pk-pk. The pulse-width distortion and the bit errors at 400 µA
and 1 mA pk-pk and the RSSI under a pattern are taken with the canceller at the current that the
pattern holds (see Receiver under strong data). Row bandwidth_light reads the high range at 112 µA of
average photocurrent with the canceller closed, the most that the high range carries before the
host changes up to the low range (see Changing range).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Midband differential transimpedance | at least 60 | 66.383 | dBOhm | ff_cold | 66.383 | 70.955 | met | core extracted |
| Bandwidth (-3 dB) with the pi input | at least 700 | 732.39 | MHz | ss_hot | 732.39 | 1091.7 | met | core extracted |
| Bandwidth (-3 dB) with the pi input, stretch | at least 900 | 732.39 | MHz | ss_hot | 732.39 | 1091.7 | missed (stretch) | core extracted |
| Input-referred noise current, 1 MHz to 1 GHz, rms | at most 400 | 334.72 | nA | ff_cold | 293.15 | 334.72 | met | core extracted |
| Vertical eye opening, PRBS7 of 20 uA pk-pk at 1.25 Gb/s | at least 12 | 39.1 | mV | ff_cold | 39.1 | 67.87 | met | core extracted |
| Pulse-width distortion at 400 uA pk-pk input, stretch | at most 15 | 11.123 | % | ss_cold iin_pp=0.0004 | 8.2598 | 11.123 | met (stretch) | core extracted |
| Dark differential output offset after trim, controller acting | at most 3 | 0.61355 | mV | ss_hot sample 3 | 0.0051765 | 0.61355 | met | core extracted |
| Dark offset at 0 and 85 C after trimming at 27 C and 1.80 V | at most 6 | 2.5074 | mV | ss_hot sample 9 | 0.13768 | 2.5074 | met | core extracted |
| Trim DAC range at the output, smaller of the two signs | at least 50 | 88.131 | mV | ff_cold | 88.131 | 126.31 | met | core extracted |
| Trim DAC LSB at the output | at most 0.5 | 0.29397 | mV | ss_cold | 0.19269 | 0.29397 | met | core extracted |
| Comparator input offset, sigma | at most 0.4 | 0.35816 | mV | ss_hot, sigma of 30 samples | 0.27075 | 0.35816 | met | schematic (no core in the bench) |
| Bit errors after the trim, two PRBS7 patterns, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met | core extracted |
| Bit errors after the trim, two PRBS7 patterns | at most 0 | 0 |  | tt | 0 | 0 | met | core extracted |
| Power from the supply while receiving, high range, PRBS7 of 20 uA pk-pk after the trim | at most 20 | 12.002 | mW | tt | 12.002 | 12.002 | met | core extracted |
| Power from the supply in the low range under PRBS7 of 2 mA pk-pk, canceller settled, code 0 | at most 20 | 18.151 | mW | tt iin_pp=0.002 | 18.151 | 18.151 | met | core extracted |
| Phase margin of the main TIA loop with the pi input | at least 45 | 54.956 | deg | ss_cold | 54.956 | 57.603 | met | core extracted |
| Phase margin of the dummy TIA loop with the trim DAC | at least 45 | 51.998 | deg | ff_cold | 51.998 | 58.444 | met | core extracted |
| Largest distance of the TIA and post-amplifier nodes from their operating point 5 us after a supply ramp | at most 5 | 0.029476 | mV | ff_cold | 0.010081 | 0.029476 | met | core extracted |
| Model midband transimpedance against the transistors | at most 0.5 | 0.0047282 | dB | ff_cold | 0.00023545 | 0.0047282 | met | model against the path with the core extracted |
| Self-checking trim controller bench around the model, failures | at most 0 | 0 |  | no corner | 0 | 0 | met | RTL and model |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | no corner | 0 | 0 | met | RTL |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | final route | 0 | 0 | met | routed controller |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 27.76 | ns | slow and fast | 27.76 | 27.76 | met | routed controller |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.22 | ns | slow and fast | 0.22 | 0.22 | met | routed controller |
| Dark offset after trimming a 38 mV offset made by a dark current | at most 3 | 0.012225 | mV | tt | 0.012225 | 0.012225 | met | core extracted |
| Trim controller testbench failures: fused code after reset, start held past done, repeated trim, start during a trim, reset during a trim, the fused and trimmed code of each range, a change of range with no clock and a change of range during a trim | at most 0 | 0 |  | no corner | 0 | 0 | met | RTL |
| Input-referred noise current, 1 MHz to 1 GHz, rms, with the trim DAC at full scale of either sign and the output balanced | at most 400 | 352.89 | nA | ff_cold | 305.02 | 352.89 | met | core extracted |
| Bandwidth (-3 dB) with the pi input in the high range at 112 uA of average photocurrent, the top of the change up to the low range, canceller closed | at least 700 | 717.73 | MHz | ss_hot | 717.73 | 1064 | met | core extracted |
| Low-frequency cutoff of the receiver with the canceller acting, the highest of 5 uA, 200 uA and 260 uA of average current in the high range and 100 uA and 1.2 mA in the low range | at most 100 | 69.415 | kHz | ff_cold | 45.366 | 69.415 | met | core extracted |
| Phase margin of the canceller loop at 5 uA, 200 uA and 260 uA of average current in the high range and 100 uA and 1.2 mA in the low range, smallest over every unity crossing | at least 45 | 65.778 | deg | ss_cold | 65.778 | 71.468 | met | core extracted |
| Largest distance of the TIA, post-amplifier and canceller nodes from their operating point 290 us after a supply ramp, at 5 uA and 200 uA of average current | at most 5 | 0.011128 | mV | ff_cold | 0.0048144 | 0.011128 | met | core extracted |
| Model RSSI reading at 50 uA average against the transistors | at most 0.5 | 0.011975 | dB | ss_cold | 0.0052911 | 0.011975 | met | model against the path with the core extracted |
| RSSI error, 10 uA to 200 uA of average photocurrent, after the trim | at most 1 | 0.07969 | dB | ss_hot | 0.05696 | 0.07969 | met | core extracted |
| RSSI error, 10 uA to 200 uA of average photocurrent, after the trim, mismatch samples | at most 1 | 0.33139 | dB | tt sample 3 | 0.05414 | 0.33139 | met | core extracted |
| RSSI dark reading, in uA of average photocurrent | at most 1 | 0.0028143 | uA | ss_hot | 4.6345e-05 | 0.0028143 | met | core extracted |
| RSSI dark reading, in uA of average photocurrent, mismatch samples | at most 1 | 0.28133 | uA | tt sample 7 | 9.2588e-05 | 0.28133 | met | core extracted |
| RSSI with the canceller settled under PRBS7 of 200 uA pk-pk against its DC reading at their 100 uA mean | at most 0.2 | 0.85781 | dB | ss_cold | 0.49048 | 0.85781 | missed | core extracted |
| Bit errors at 400 uA pk-pk, two PRBS7 patterns sliced at their mean, canceller settled, code 0 | at most 0 | 0 |  | tt iin_pp=0.0004 | 0 | 0 | met | core extracted |
| Bit errors at 1 mA pk-pk, two PRBS7 patterns sliced at their mean, canceller settled, code 0, stretch | at most 0 | 1 |  | ss_cold iin_pp=0.001 | 0 | 1 | missed (stretch) | core extracted |
| Time from a loss of light until outp - outn stays within 5 mV of its balance, the worse of 200 uA to 20 uA and 200 uA to dark | at most 30 | 14.437 | us | ss_cold | 9.9121 | 14.437 | met | core extracted |
| Midband differential transimpedance of the high range over the low range, lower limit | at least 16 | 18.442 | dB | ss_cold | 18.442 | 19.173 | met | core extracted |
| Midband differential transimpedance of the high range over the low range, upper limit | at most 20 | 19.173 | dB | ff_cold | 18.442 | 19.173 | met | core extracted |
| Bandwidth (-3 dB) with the pi input in the low range | at least 700 | 1415.4 | MHz | ss_hot | 1415.4 | 2134.4 | met | core extracted |
| Phase margin of the main TIA loop in the low range, smallest over every unity crossing to 20 GHz | at least 45 | 54.769 | deg | ff_cold | 54.769 | 59.727 | met | core extracted |
| Phase margin of the dummy TIA loop in the low range, smallest over every unity crossing to 20 GHz | at least 45 | 50.58 | deg | ff_cold | 50.58 | 57.233 | met | core extracted |
| Trim DAC range at the output in the low range, the smaller full scale of the two signs | at least 50 | 87.821 | mV | ff_cold | 87.821 | 126.47 | met | core extracted |
| Trim DAC step at the output in the low range, the largest step at any carry of either sign | at most 0.5 | 0.29388 | mV | ss_cold | 0.19268 | 0.29388 | met | core extracted |
| Bit errors in the low range at 80 uA pk-pk, two PRBS7 patterns sliced at their mean, code 0 | at most 0 | 0 |  | tt iin_pp=8e-05 | 0 | 0 | met | core extracted |
| Vertical eye opening in the low range at 80 uA pk-pk, code 0 | at least 12 | 18.321 | mV | ff_cold iin_pp=8e-05 | 18.321 | 33.687 | met | core extracted |
| Bit errors in the low range at 400 uA pk-pk, two PRBS7 patterns sliced at their mean, canceller settled, code 0 | at most 0 | 0 |  | tt iin_pp=0.0004 | 0 | 0 | met | core extracted |
| Pulse-width distortion in the low range at 400 uA pk-pk, canceller settled, code 0 | at most 15 | 0.5348 | % | ss_hot iin_pp=0.0004 | 0.3559 | 0.5348 | met | core extracted |
| Bit errors in the low range at 1 mA pk-pk, two PRBS7 patterns sliced at their mean, canceller settled, code 0 | at most 0 | 0 |  | tt iin_pp=0.001 | 0 | 0 | met | core extracted |
| Pulse-width distortion in the low range at 1 mA pk-pk, canceller settled, code 0 | at most 15 | 0.5973 | % | ss_hot iin_pp=0.001 | 0.111 | 0.5973 | met | core extracted |
| Bit errors in the low range at 2 mA pk-pk, two PRBS7 patterns sliced at their mean, canceller settled, code 0 | at most 0 | 0 |  | tt iin_pp=0.002 | 0 | 0 | met | core extracted |
| Pulse-width distortion in the low range at 2 mA pk-pk, canceller settled, code 0 | at most 15 | 2.0372 | % | ss_cold iin_pp=0.002 | 0.0441 | 2.0372 | met | core extracted |
| Bit errors from 100 ns after a change to the low range under PRBS7 of 200 uA pk-pk, sliced at the mean before the change | at most 0 | 0 |  | tt range_from=0 | 0 | 0 | met | core extracted |
| Bit errors from 100 ns after a change to the high range under PRBS7 of 200 uA pk-pk, sliced at the mean before the change | at most 0 | 0 |  | tt range_from=1 | 0 | 0 | met | core extracted |
| Dark differential output offset after the trim in the low range, controller acting, mismatch samples | at most 3 | 0.33617 | mV | tt sample 3 | 0.013179 | 0.33617 | met | core extracted |
| RSSI error in the low range at 40, 100, 200 and 500 uA and 1 mA of average photocurrent, after a trim in that range | at most 1 | 0.74674 | dB | ff_cold range_low=1 | 0.39118 | 0.74674 | met | core extracted |
| Bandwidth (-3 dB) of the drawn core with the pi input, main output against the dummy output | at least 700 | 772.97 | MHz | ss_hot | 772.97 | 1147.3 | met | core extracted (rhotik_core) |

## Offset before and after trim

The trim bench powers the whole receiver in the dark, lets the controller trim it in d_cosim, and
reads the differential output before start (200 to 300 ns) and after done (1.7 to 1.9 µs). Over
every corner and mismatch sample of CI at commit bd4224b, before the second gain range, with the
first release's core extracted (not rerun for this table):

| Corner | Samples | Before trim, rms (mV) | Before trim, largest (mV) | After trim, largest (mV) |
|---|---|---|---|---|
| tt | 10 | 10.76 | 22.91 (sample 6) | 0.67 (sample 6) |
| ss_hot | 10 | 10.61 | 21.35 (sample 6) | 0.85 (sample 6) |
| ss_cold | 10 | 12.11 | 24.72 (sample 6) | 0.59 (sample 6) |
| ff_cold | 10 | 10.19 | 22.44 (sample 6) | 0.71 (sample 6) |
| all | 40 | 10.94 | 24.72 | 0.85 |

The 38 mV case (tests/cases/trim_offset38.sp, a dark current at the photodiode) ends at 0.012 mV
at tt (CI at commit 0fb2aa3). A part trimmed at 27 °C and 1.80 V, with its code driven back through the fused-code path
at the corner's supply, shows at most 1.99 mV of offset at 0 and 85 °C (drift bench, worst
ff_cold sample 6).

![Offset of each sample before and after trim; the dashed line is the 3 mV limit](plots/offsets.png)

## Trimming the offset

Trim each part once at test, in the dark, at 27 °C and 1.80 V, with the 10 MHz clock running. The
controller raises sense to connect the comparator, takes the sign at zero magnitude, and then tries
the nine magnitude bits from the MSB down. It keeps each bit unless the output has crossed zero. The
comparator decides while clk is low, 50 ns after the code changed at the rising edge. The search
truncates, so the residual is up to one LSB plus the comparator offset, on the side of the starting
offset.

| Step | You do | The controller does | When |
|---|---|---|---|
| 1 | Power up with rst_n low, start low and the photodiode dark | code is fuse_code if fuse_valid is high, else 0; sense and done are low | until the supply and the fuse lines have settled |
| 2 | Release rst_n while clk is low, at least 20 ns before a rising edge | nothing yet | |
| 3 | Raise start | synchronises start through two flops | the rising edge takes start in |
| 4 | Wait | raises sense and sets code to 0 | third rising edge after start rises |
| 5 | Wait | decides the sign, then bits 8 to 0, one a clock | ten decisions |
| 6 | Read code[9:0] and fuse it | raises done and lowers sense; code holds the result | 13th rising edge after start rises (1.3 µs) |
| 7 | Lower start when convenient | keeps done and code | |

The controller acts only on a rising edge of start. A start held high past done, or held high
through a reset, starts no new trim, and an edge during a trim is ignored. To trim again, lower start
and raise it once more. A reset during a trim stops it and puts the fused code back on the pins.

After every reset the controller drives fuse_code to the DAC while fuse_valid is high, and 0 when it
is low. A trim replaces the fused code until the next reset, and later changes of fuse_code or
fuse_valid don't disturb the trimmed code.

### Both gain ranges

The offset differs between the ranges, so you trim each range on its own and fuse both codes. Hold
gain_low still during a trim: the controller latches the range when the trim starts, but the
receiver's gain follows the pin at once.

| Step | You do | The controller does |
|---|---|---|
| 1 | Power up and release rst_n as above, with gain_low low | drives fuse_code (or 0) |
| 2 | Run steps 3 to 7 of the sequence above | trims the high range and keeps its code |
| 3 | Raise gain_low, wait at least 100 ns, then run steps 3 to 7 again | trims the low range and keeps its code; the high range's code is kept too |
| 4 | Read code[9:0] with gain_low high and fuse it as fuse_code_low, then lower gain_low and fuse code[9:0] as fuse_code | drives the code of the range on gain_low |

The clock runs only at test. In the field, a change of gain_low brings the other range's code to
the DAC through logic alone, with no clock edge.

| Condition | code[9:0] |
|---|---|
| After reset, the selected range not trimmed since, fuse_valid high | that range's fused code |
| After reset, fuse_valid low | 0 |
| sense high | the search code |
| The selected range trimmed since the last reset | that range's trimmed code |
| gain_low changes with no trim running | the other range's code, at once |
| gain_low changes during a trim | the trim goes on in the range latched at its start and stores its result there; sense stays high and the search code stays on the pins; when sense falls, code follows gain_low |
| rst_n low | both trimmed codes are cleared and the fused codes return |

rst_n is not synchronised inside the controller. The flow times it as a tester input 20 ns after a
rising clk edge and finds 79.7 ns of recovery slack and 19.5 ns of removal slack at the slow corner,
so a release while clk is low and at least 20 ns before the next rising edge has margin. The
testbenches release it 30 ns before a rising edge.

## Average-current canceller and RSSI

rx_dcc averages outp − outn through 100 kΩ into its error amplifier, integrates the difference from a
built-in offset of about 0.5 mV on a 14 pF capacitor, and drives a PMOS source on the main input. In
the dark the output sits below that offset and the source is off. With light the source carries the
average photocurrent, so the TIA sees only the signal and swings about its dark level, which keeps
the clipping even at large inputs. A copy of the source at one tenth of its current flows into the
rssi pin. Read the average photocurrent as 10 × V(rssi) / 10 kΩ. While sense is high the canceller
is held off and its capacitor cleared, so a trim sees the true dark offset, and after the trim it
starts from off. A slew boost of about 2 µA switches into the integrator once the averaged output
error passes 49 to 62 mV, so the canceller lets go quickly after a loss of light. Under data and near
balance the boost is off, and the loop's cutoff and offset are those of the error amplifier alone.
rx_dcc draws about 1 µA of bias from vdd besides the current it sources.

The figures below come from CI at commit bd4224b, before the second gain range (the table was not
redone from the later run), with the core extracted and rx_dcc as its schematic,
except the model's settling row, which comes from `make model-settling`.

| Figure | Bench | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|---|
| Low-frequency cutoff of the receiver at 5 µA average | dcc_ac | 15.0 | 12.5 | 17.6 | 15.1 | kHz |
| Low-frequency cutoff, highest of 200 µA and 260 µA (row dcc_cutoff, at most 100) | dcc_ac | 61.5 | 45.5 | 63.6 | 69.6 | kHz |
| Loop phase margin, smallest of 5, 200 and 260 µA (row dcc_stability, at least 45) | dcc_loop | 69.3 | 71.4 | 65.7 | 70.4 | deg |
| RSSI error, worst from 10 µA to 200 µA (row rssi_error, at most 1) | rssi | 0.06 | 0.08 | 0.08 | 0.06 | dB |
| RSSI error at 5 µA, printed | rssi | −0.18 | −0.20 | −0.16 | −0.18 | dB |
| RSSI dark reading (row rssi_dark, at most 1) | rssi | 0.00009 | 0.0022 | 0.00002 | 0.00005 | µA |
| Release, 200 µA to 20 µA, output within 5 mV of its balance | dcc_release | 11.5 | 13.7 | 14.5 | 9.7 | µs |
| Release, 200 µA to dark (row dcc_release, worse of the two, at most 30) | dcc_release | 5.6 | 10.8 | 4.1 | 2.4 | µs |
| Step from 10 µA to 100 µA, output within 5 mV of its balance, printed | dcc_release | 8.9 | 13.7 | 13.5 | 7.3 | µs |
| The same step, 10 × rssi within 1% of the step, printed | dcc_release | 10.8 | 14.9 | 14.1 | 8.5 | µs |
| The same step on the model, without the boost, to 1% | make model-settling | 14.3 | 18.4 | 13.2 | 13.0 | µs |

On 10 mismatch samples at tt the worst RSSI error from 10 µA to 200 µA is 0.36 dB, the dark reading
at most 0.21 µA, and the error at 5 µA between −0.63 dB and +0.48 dB. The RSSI reads low at small
currents by the canceller's offset over the transimpedance, about 0.2 µA, which the trim's residual
and the error amplifier's own offset (0.40 mV sigma) move up or down. The figures are DC errors,
20·log10 of the ratio of the reading to the average photocurrent. That is twice the optical-power dB
in which SFF-8472 quotes received power, so ±1 dB here is ±0.5 dB of optical power.

![RSSI reading and its error band over the corners and mismatch samples](plots/rssi.png)

After a step of average light the output first slews, then follows the loop's cutoff. Allow 15 µs
after a loss of light or a step from 10 µA to 100 µA at the slow corners. With sense high the boost
can still switch on a large DAC code and pull the integrator about 40 mV below vdd against the hold
switch, which leaves the source off. After a supply ramp with light present the canceller comes up
from off, and every node lies within 0.011 mV of its operating point 290 µs after the ramp, at 5 µA
and at 200 µA (dcc_startup bench).

At 10 µA of average photocurrent the canceller adds 1.2 pA/√Hz at 10 MHz and 1.6 pA/√Hz at 100 MHz
to the input-referred noise at tt, and the noise from 1 MHz to 1 GHz rises from 305.2 nA to 305.3 nA.
In the dark it carries no current and adds none.

## Receiver under strong data

With the canceller the receiver takes 20 µA to 400 µA pk-pk without a bit error in the high range.
Once the TIA and the post-amplifier compress, from about 200 µA pk-pk, the output limits unevenly,
and the canceller settles above the pattern's mean current, where the output averaged over one whole
PRBS7 period meets its balance. Every figure below from 200 µA pk-pk is taken in that settled state,
which the benches find by search (design notes, receiver under strong data). Figures from CI on a
clean clone of commit 0fb2aa3, the run of the electrical characteristics, high range, core extracted:

| Figure, PRBS7 at 1.25 Gb/s | Bench | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|---|
| Eye at 20 µA pk-pk (row eye, at least 12) | eye | 52.0 | 57.4 | 67.9 | 39.1 | mV |
| Deterministic jitter at 20 µA pk-pk | eye | 65.4 | 142.0 | 129.3 | 9.5 | ps |
| Canceller current at 400 µA pk-pk (mean 200 µA) | eye | 229.9 | 216.2 | 235.7 | 232.8 | µA |
| Eye at 400 µA pk-pk | eye | 374.2 | 433.6 | 418.8 | 324.1 | mV |
| Pulse-width distortion at 400 µA pk-pk (row pwd_stretch, at most 15) | eye | 9.29 | 8.26 | 11.12 | 8.59 | % |
| Deterministic jitter at 400 µA pk-pk | eye | 139.3 | 187.7 | 188.0 | 81.1 | ps |
| Bit errors at 400 µA pk-pk (row overload_400u) | eye | 0 | 0 | 0 | 0 | |
| Canceller current at 1 mA pk-pk (mean 500 µA) | overload_high | 519.5 | 465.5 | 435.2 | 527.8 | µA |
| Bit errors at 1 mA pk-pk (stretch row overload_1m) | overload_high | 0 | 0 | 1 | 0 | |
| Canceller current at 200 µA pk-pk (mean 100 µA) | rssi_pattern | 107.4 | 105.8 | 110.3 | 106.2 | µA |
| RSSI under PRBS7 of 200 µA pk-pk against DC (row rssi_pattern, at most 0.2, open) | rssi_pattern | 0.62 | 0.49 | 0.86 | 0.53 | dB |

The deterministic jitter is the peak-to-peak spread of every edge's crossing at the output's mean
over both patterns, rising and falling edges pooled, as the eye bench prints it (jitter_ps). No
requirement limits it. At 20 µA pk-pk it is intersymbol interference: an edge that ends a one-bit
symbol crosses on average 56 to 122 ps later than one that ends a two-bit run (tt, ss_hot,
ss_cold), while the edges that end one-bit symbols lie within 33 ps of each other (edge times of the
same run's eye waveforms, grouped by the length of the symbol that each edge ends). The high range's
response peaks by 2.1 to 2.4 dB between 450 and 660 MHz (ac bench, same run). At ff_cold the spread
is 9.5 ps. At 400 µA pk-pk the pulse-width distortion adds to it (11.12% of 800 ps is 89 ps at
ss_cold). At 1 mA pk-pk the high range's canceller reaches 435 µA at ss_cold, under the 500 µA mean,
and the slicer makes one bit error there; 1 mA pk-pk belongs to the low range (Second gain range).

The RSSI under data reads high by the canceller's drift above the mean. The curves below come from
scripts/strong_data.py, the command of `make strong-data`, run at commit 0fb2aa3 (doc/strong_data.md,
core extracted), which searches the settled state at every amplitude for the RSSI: at tt and ss_cold
the reading is 0.13 to 0.14 dB above its DC value at 40 µA pk-pk, 0.25 to 0.31 dB at 100 µA, 0.62
to 0.86 dB at 200 µA, inside the ±1 dB band of the DC error, and 1.22 to 1.44 dB at 400 µA pk-pk.
The eye and jitter figures of that record at tt and ss_cold equal the CI run's above.

![RSSI under data against its DC reading, and pulse-width distortion and jitter against amplitude, tt and ss_cold](plots/strong_data.png)

## Second gain range

With gain_low high, the main TIA parallels a 127 Ω Rlow with Rf, lowers its loop gain with local
feedback across stage 3 and switches in a copy of stage 3 for output current, and the canceller's
second leg takes it to 1.2 mA of average current. The dummy TIA, the DAC and its reference stay as
they are in the high range: the dummy carries no photocurrent, and the copy holds stage 3's dark
level, so the low range moves the output by under 1.5 mV at code 0 at any corner (schematic). The
receiver then takes 80 µA to 2 mA pk-pk without a bit error. Figures from the CI run above (ac, ac_low,
loop, loop_low, dac, dac_low, eye, receiver, overload and range_switch benches, core extracted):

| Figure | High range | Low range | Unit |
|---|---|---|---|
| Midband differential transimpedance, tt | 68.6 | 49.7 | dBΩ |
| Step between the ranges, over the corners (rows range_step_min and range_step_max, 16 to 20) | | 18.44 to 19.17 | dB |
| Bandwidth with the π input, worst corner (row bandwidth_low, at least 700) | 732 (ss_hot) | 1415 (ss_hot) | MHz |
| Phase margin, main and dummy, worst corner (rows stability_low_main and stability_low_dummy, at least 45) | 52.0 (dummy, ff_cold) | 50.6 (dummy, ff_cold) | ° |
| Input range with no bit errors | 20 µA to 400 µA | 80 µA to 2 mA | pk-pk |
| Eye at the range's lower end, worst corner (row low_eye_80u, at least 12) | 39.1 at 20 µA | 18.3 at 80 µA | mV |
| Pulse-width distortion at 400 µA pk-pk, worst corner (row low_pwd_400u, at most 15) | 11.12 | 0.53 | % |
| Pulse-width distortion at 1 mA pk-pk, worst corner (row low_pwd_1m) | | 0.60 | % |
| Pulse-width distortion at 2 mA pk-pk, worst corner (row low_pwd_2m) | | 2.04 | % |
| Canceller current settled under 2 mA pk-pk (mean 1 mA) | | 1132 to 1215 | µA |
| DAC range at the output, worst corner (row dac_low_range, at least 50) | 88.1 (ff_cold) | 87.8 (ff_cold) | mV |
| DAC step at the output, worst corner (row dac_low_lsb, at most 0.5) | 0.29 (ss_cold) | 0.29 (ss_cold) | mV |
| Power from the supply at tt (rows power and power_low, at most 20) | 12.0 at 20 µA after the trim | 15.6 at 80 µA, 18.2 at 2 mA | mW |

The dummy's loop is the high range's in both columns. In the low range its margin is judged with
the main TIA in the low range beside it, which loads the post-amplifier's other input differently.
In the low range the frequency response peaks by 4.2 to 4.7 dB (ac_low bench, core extracted) and
the main loop has 54.8 to 59.7 degrees of margin; the high range's response peaks by 2.1 to 2.4 dB
(ac bench). The low range's peaking was 3.2 to 3.6 dB before the dummy's input load took its series
resistor (design notes, Bandwidth under light); no requirement limits it, and the low range's eye
and bit-error rows hold at every corner. The low range draws
about 2 mA more at tt, in the main TIA's stage-3 copy, and none in the high range. The low range's
power figures are at code 0, with the canceller settled at the pattern's current under 2 mA pk-pk.

![Eye and pulse-width distortion against amplitude in both ranges, at each corner](plots/ranges.png)

### Changing range

The host changes range by the RSSI reading: up to the low range above a reading of 100 µA of average
photocurrent, and back below 50 µA. With the RSSI's ±1 dB band the change up happens between 89 and
112 µA, where the high range works to 200 µA, and the change down between 45 and 56 µA, where the
low range works from 40 µA (80 µA pk-pk). At 112 µA of average photocurrent, with the canceller
closed, the high range's bandwidth is 717.7 MHz at ss_hot and more at the other corners (row
bandwidth_light, CI at commit 0fb2aa3), 15 to 28 MHz under its dark value in the ac bench. gain_low
is a static pin: after a change the TIAs and the DAC's new code settle within 100 ns, and the
canceller's current is the same in both ranges below 200 µA, because its second leg starts only once
the first carries 200 µA. Under PRBS7 of 200 µA pk-pk (range_switch bench, canceller settled, sliced
at the mean read before the change, same run) there is no bit error from 100 ns after a change
either way, and the output's mean moves by 0.01 to 4.6 mV on a change up and 0.01 to 7.0 mV on a
change down. In the low range the RSSI is within 0.75 dB at 40, 100, 200 and 500 µA and 1 mA of
average photocurrent, the levels that row rssi_error_low judges, on the same 10 kΩ scale. Between
200 and 500 µA it is not: at ff_cold, after the trim, the reading is more than 1 dB high from 250 to
350 µA (1.16 dB at 250 µA, 1.23 dB at 280 µA, 1.12 dB at 350 µA), 1.00 dB at 400 µA and 0.75 dB at
500 µA, so the row's 1 dB bound fails there. The reading steps up just above 200 µA, where the
canceller's second leg starts (0.05 dB at 200 µA, 0.93 dB at 225 µA). These levels come from a copy
of the rssi bench with more levels, run with signoff sim at commit 36b50ff, core extracted, and
again at commit 0fb2aa3, where every level read the same to 0.01 dB; signoff/pending lists the miss.

## Model

model/rhotik_rx.sv is a real-number SystemVerilog model of the signal path and the trim, for
system simulation in Icarus Verilog (`-g2012`) or Verilator (`--binary --timing`). Module
rhotik_rx has the ports clk, sense, code[9:0] and cmp of the receiver's trim interface and reads
its parameters from a file given as `+rhotik_params=FILE`. It stops with $fatal on a missing,
repeated, unknown or unreadable parameter. model/params/ holds the file for each corner.

| Member | Use |
|---|---|
| dark_offset_v | set the dark output offset (V, outp − outn) |
| photo_current_a | set the average photocurrent drawn from the photodiode (A) |
| midband_dbohm(), bandwidth_hz() | transimpedance at 10 MHz and its −3 dB frequency |
| output_v(code), dac_output_v(code), dac_lsb_v(sign) | settled output with the canceller held off, DAC shift and mean DAC step |
| average_output_v(code) | settled output with the canceller's current |
| dcc_current_a, rssi_v | canceller current and rssi pin voltage as the model runs |

The TIA is three inverting stages, each a gain and a pole, with Rf and Cf in feedback. The output
stage's resistance and the feedback node's capacitance load the gain, and the π input divides the
photocurrent ahead of the TIA's input admittance. The post-amplifier is a gain and a pole, and the
DAC is one line for each sign from its output at zero magnitude to full scale. The comparator
decides at the falling edge of clk while sense is high, from an input that settles towards the
output with its own time constant after each code change. The canceller is a first-order average:
its current moves towards the balance at which the averaged output equals its built-in offset, at the
receiver's low-frequency cutoff for the current it carries, and the rssi pin carries a fixed scale of
it. The cutoff follows the source's transconductance, which the model takes as an integrator constant
K(i) = K_max i / (i + I_knee) with a lag pole above it. The canceller is off while sense is high.

The parameters come from block simulations at each corner, made by the model bench
(scripts/model_bench.py, benches/model/): the TIA with its loop opened between out and fb behind the
π input, the post-amplifier with its real load, the DAC at zero and full magnitude of each sign, and
the comparator's offset search and input response, and rx_dcc alone at five currents with its
output held at the TIA's input level, with the core extracted in every deck that holds it. `make
model-params` writes model/params/ from those runs. The bench then compares the model's midband
transimpedance with the whole path on transistors, and the model's RSSI reading at 50 µA of average
photocurrent with an operating point of the whole path:

| Corner | Model (dBΩ) | Transistors (dBΩ) | Error (dB) | Model, low range (dBΩ) | Transistors, low range (dBΩ) | Error, low range (dB) | Model bandwidth (MHz) | Transistor bandwidth (MHz) | Model bandwidth, low range (MHz) | Transistor bandwidth, low range (MHz) | Model RSSI (µA) | Transistor RSSI (µA) | Error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.586 | 68.586 | 0.0002 | 49.672 | 49.668 | 0.0044 | 934 | 905 | 1857 | 1758 | 50.147 | 50.113 | 0.0058 |
| ss_hot | 69.776 | 69.777 | 0.0002 | 51.298 | 51.297 | 0.0001 | 758 | 732 | 1477 | 1415 | 50.162 | 50.105 | 0.0098 |
| ss_cold | 70.955 | 70.955 | 0.0002 | 52.514 | 52.513 | 0.0004 | 821 | 797 | 1615 | 1529 | 50.234 | 50.165 | 0.0120 |
| ff_cold | 66.383 | 66.384 | 0.0001 | 47.215 | 47.210 | 0.0047 | 1118 | 1091 | 2265 | 2135 | 50.186 | 50.156 | 0.0053 |

These figures come from the model bench's runs in CI at commit 0fb2aa3. The model's bandwidth is
2 to 4% high in the high range and 4 to 6% high in the low range. The model has no dummy TIA, so the
dummy's share of the response is not in it. No row judges the bandwidth of the model.

The parameters at each corner are below. The table is generated by `python3
scripts/model_params_table.py model/params/tt.txt model/params/ss_hot.txt model/params/ss_cold.txt
model/params/ff_cold.txt`, whose values equal those that the model bench wrote at each corner in CI
at commit 0fb2aa3. The low range's DAC lines start between -0.57 and +1.44 mV, the main TIA's
dark level in the low range against the dummy's in the high range.

| Parameter | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Photodiode and pad | fF | 250 | 250 | 250 | 250 |
| Coil | nH | 1.5 | 1.5 | 1.5 | 1.5 |
| Coil series resistance | Ω | 0.9425 | 0.9425 | 0.9425 | 0.9425 |
| Protection | fF | 100 | 100 | 100 | 100 |
| TIA input capacitance | fF | 103.1 | 105.1 | 105 | 101.2 |
| Feedback resistor Rf | Ω | 1993 | 2304 | 2223 | 1704 |
| Feedback capacitance Cf | fF | 35.53 | 38.75 | 38.81 | 32.5 |
| Stage 1 gain |  | 1.802 | 1.764 | 1.814 | 1.797 |
| Stage 2 gain |  | 1.809 | 1.769 | 1.822 | 1.806 |
| Stage 3 gain |  | 1.809 | 1.769 | 1.821 | 1.806 |
| Stage 1 pole | GHz | 5.122 | 4.289 | 4.517 | 6.167 |
| Stage 2 pole | GHz | 1.071 | 0.8908 | 0.9367 | 1.307 |
| Stage 3 pole | GHz | 1.031 | 0.8519 | 0.8851 | 1.272 |
| Stage 3 output resistance | Ω | 715.3 | 847.4 | 810.9 | 596.4 |
| Feedback node capacitance | fF | 91.3 | 93.33 | 93.7 | 89.32 |
| Post-amplifier gain |  | 1.679 | 1.692 | 1.971 | 1.523 |
| Post-amplifier pole | GHz | 2.663 | 2.226 | 2.348 | 3.256 |
| DAC sourcing, output at magnitude 0 | mV | -0.0002804 | -0.002442 | 3.978e-05 | -0.0006119 |
| DAC sourcing range | mV | 106.6 | 117.8 | 126.3 | 88.13 |
| DAC sinking, output at magnitude 0 | mV | -0.0003482 | -0.002503 | -5.014e-05 | -0.0006646 |
| DAC sinking range | mV | 109.3 | 120.7 | 130.4 | 90.18 |
| Comparator offset, no mismatch | mV | 0.006348 | 0.06592 | 0.008301 | 0.0004883 |
| Comparator input time constant | ns | 3.199 | 3.249 | 3.497 | 3.091 |
| Canceller balance at zero current | mV | 0.4248 | 0.4887 | 0.4969 | 0.3643 |
| Canceller balance rise per current | mV/mA | 1.237 | 1.441 | 1.324 | 1.093 |
| Canceller integrator constant, high current | A/(V s) | 203.3 | 131 | 170.3 | 293 |
| Canceller current at half that constant | µA | 21.84 | 18.86 | 19.58 | 25.03 |
| Canceller lag pole | kHz | 225.5 | 184.6 | 206.4 | 265.3 |
| Canceller off current | nA | 0.1756 | 3.072 | 0.002619 | 0.3242 |
| RSSI pin voltage per canceller current | kΩ | 1.007 | 1.007 | 1.008 | 1.008 |
| TIA input capacitance, low range | fF | 183.4 | 183.5 | 182.3 | 185.4 |
| Feedback resistor Rf, low range | Ω | 294.7 | 359.9 | 342.5 | 245 |
| Feedback capacitance Cf, low range | fF | 16.14 | 18.57 | 20.28 | 12.36 |
| Stage 1 gain, low range |  | 1.802 | 1.764 | 1.814 | 1.797 |
| Stage 2 gain, low range |  | 1.058 | 1.047 | 1.068 | 1.059 |
| Stage 3 gain, low range |  | 1.559 | 1.526 | 1.581 | 1.567 |
| Stage 1 pole, low range | GHz | 5.254 | 4.388 | 4.625 | 6.331 |
| Stage 2 pole, low range | GHz | 0.9466 | 0.7576 | 0.8084 | 1.157 |
| Stage 3 pole, low range | GHz | 2.804 | 2.269 | 2.403 | 3.42 |
| Stage 3 output resistance, low range | Ω | 155.6 | 185.9 | 178.4 | 130.3 |
| Feedback node capacitance, low range | fF | 156 | 159.9 | 160.8 | 152.6 |
| DAC sourcing, output at magnitude 0, low range | mV | 1.414 | -0.1918 | -0.57 | 1.44 |
| DAC sourcing range, low range | mV | 106.2 | 117.9 | 126.5 | 87.82 |
| DAC sinking, output at magnitude 0, low range | mV | 1.414 | -0.1918 | -0.5701 | 1.44 |
| DAC sinking range, low range | mV | 109.6 | 120.6 | 130.3 | 90.49 |

`make model-records` trims every dark offset from 5% beyond full scale of one sign to 5% beyond the
other, in quarter-LSB steps, with the controller's RTL and the model at each corner's parameters.
It found no non-monotonic step of the code and no failure, a worst residual inside the range of
1.05 LSB (0.242 mV at ss_hot, at the range edge, within one LSB plus the comparator offset), and
full magnitude of the right sign beyond the range (doc/model_records.md).

## Trim controller

rtl/rx_trim_ctrl.sv is synthesisable SystemVerilog. Its testbenches run the RTL in Icarus
(tests/logic/tb_rx_trim_ctrl.sv), and around the model in Icarus and Verilator at each corner's
parameters (tests/logic/tb_trim_model.sv), and a reset test checks every output for x or z after
reset at time zero and during a trim (tests/logic/tb_trim_reset.sv). `make flow` takes it through
the stock OpenROAD flow on sky130_fd_sc_hd with the slow (ss, 100 °C, 1.60 V) and fast (ff,
−40 °C, 1.95 V) Liberty corners and a 5% early and late derate. In CI at commit bd4224b it had 215
cells (1614 µm², 40% of the core) on a die of 4579 µm², no routing violation, 27.73 ns of worst
setup slack and 0.22 ns of worst hold slack.

## Curves

![Differential transimpedance at the four corners](plots/transimpedance.png)

![Eye at 20 µA pk-pk, tt](plots/eye_tt.png)

![Trim of a 38 mV dark offset, tt](plots/trim_tt.png)

These plots and the offset and RSSI plots above are made by `python3 scripts/plot_datasheet.py
build/signoff/rhotik/spec --source "core extracted"` from the run folders of the CI run above.

![rx_core layout, main (A) and dummy (B) units in A B B A rows](plots/rx_core_layout.png)

The layout plot is made by `make layout-plot` from the GDS that `make layout` writes.

## Simulation cost

CI on a clean clone of commit 0fb2aa3 took 21 min 46 s on 8 cores, from the start of .ci/run to its
last line: the apt packages, the build and the tests, then 787 s for the rows and 439 s for the
faults of signoff/rhotik.toml, then signoff/rhotik_core.toml in about 30 s. A few short simulations
of other work ran beside it for part of that time.

One run of each bench was then timed by `python3 scripts/bench_cpu.py --runs <clone>/build/signoff`
on one core after that CI run, with nothing else running, and the run counts are those of the CI
run; the times are CPU times of each run's own processes. Benches that the circuit's last change
does not touch (flow, logic, controller) took 11 to 25% more CPU a run than in the table before,
from CI at commit cfae3d5, so part of the rise to 136.0 CPU-minutes is the machine's own pace. The
searching runs of rssi_pattern and range_switch (change up) at ss_cold, whose number of trials
follows the circuit, rose most: 65 to 107 s and 62 to 101 s a run. Each bench is timed at tt, except
the searching benches, which are timed at their slowest corner. The eye, overload, range_switch and
rssi benches are timed at each of their levels. A planted fault reruns its row's bench at every
corner, so its runs are counted at that bench's time. The logic bench's time includes the Verilator
build, and the flow's is one whole OpenROAD run on one thread. `make test` runs the controller
testbenches once more before signoff starts (about 50 s), which the table leaves out. The table
totals 136.0 CPU-minutes for 341 runs, under the budget of 140.

| Bench | Corner timed | Runs in CI | CPU a run (s) | CPU in CI (min) |
|---|---|---|---|---|
| ac | tt | 4 | 8.0 | 0.5 |
| ac_light | tt | 4 | 6.9 | 0.5 |
| noise_trimmed | tt | 4 | 10.0 | 0.7 |
| loop | tt | 4 | 8.9 | 0.6 |
| startup | tt | 4 | 11.7 | 0.8 |
| dac | tt | 4 | 127.6 | 8.5 |
| comparator | tt | 120 | 7.1 | 14.2 |
| eye at 20 uA | tt | 4 | 41.5 | 2.8 |
| eye at 400 uA | tt | 4 | 107.8 | 7.2 |
| trim | tt | 40 | 16.5 | 11.0 |
| trim38 | tt | 1 | 15.5 | 0.3 |
| drift | tt | 30 | 18.2 | 9.1 |
| receiver | tt | 4 | 89.7 | 6.0 |
| controller | tt | 1 | 1.5 | 0.0 |
| model | tt | 4 | 36.2 | 2.4 |
| logic | tt | 1 | 33.4 | 0.6 |
| flow | tt | 1 | 150.5 | 2.5 |
| dcc_ac | tt | 4 | 8.1 | 0.5 |
| dcc_loop | tt | 4 | 12.3 | 0.8 |
| dcc_startup | tt | 4 | 11.3 | 0.8 |
| rssi at high range | tt | 14 | 20.5 | 4.8 |
| rssi at low range | tt | 4 | 19.1 | 1.3 |
| rssi_pattern | ss_cold | 4 | 106.8 | 7.1 |
| overload_high | ss_hot | 4 | 155.1 | 10.3 |
| dcc_release | tt | 4 | 29.6 | 2.0 |
| ac_low | tt | 4 | 7.2 | 0.5 |
| loop_low | tt | 4 | 8.0 | 0.5 |
| dac_low | tt | 4 | 6.9 | 0.5 |
| trim_low | tt | 5 | 16.5 | 1.4 |
| overload at 80 uA | ss_cold | 4 | 27.9 | 1.9 |
| overload at 400 uA | ss_cold | 4 | 58.1 | 3.9 |
| overload at 1 mA | ss_cold | 4 | 70.0 | 4.7 |
| overload at 2 mA | ss_cold | 4 | 93.4 | 6.2 |
| range_switch at up | ss_cold | 4 | 100.8 | 6.7 |
| range_switch at down | ss_cold | 4 | 63.3 | 4.2 |
| core | tt | 4 | 5.2 | 0.3 |
| fault dac_mirror_width (dac) | tt | 4 | 127.6 | 8.5 |
| fault dcc_cap_pins (dcc_ac) | tt | 4 | 8.1 | 0.5 |
| fault postamp_tail_width (ac) | tt | 4 | 8.0 | 0.5 |
| fault rlow_length (ac_low) | tt | 4 | 7.2 | 0.5 |
| fault start_level (controller) | tt | 1 | 1.5 | 0.0 |
| rx_core extraction | - | 3 | 3.3 | 0.2 |
| all | | 341 | | 136.0 |

The receiver's benches simulate each extracted netlist with its parallel fingers merged, hold one
copy of the receiver a deck with a save list, and bound the step at 100 ps in runs read for bit errors
only (design notes, CI time with the second gain range). A searching run costs about three times a
plain one: each trial runs one pattern, and only the settled trial runs both. The dac bench solves
nearly every one of its 1024 codes afresh by gmin stepping, because Newton from the previous code's
solution does not converge there (design notes, cost of the dac bench).
