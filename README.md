# Rhotik

Rhotik is a trimmed photodiode receiver front end for a 1.25 Gb/s optical link on SKY130. A
shunt-feedback TIA behind a π input network turns the photocurrent into a voltage, a matched dummy TIA
gives the pseudo-differential reference, and a resistively loaded post-amplifier drives the limiting
amplifier that follows with at least 60 dBΩ of differential transimpedance. In the dark, a
successive-approximation controller trims the output offset with a sign-and-magnitude current DAC on
the dummy input, sensing its sign with a StrongARM comparator that is connected only while the trim
runs. A bias mirror fed from a bench current sets the post-amplifier tail and the DAC reference. An
average-current canceller averages the output, sources the average photocurrent back into the input
so that the signal stays centred on its dark level, and reports a tenth of that current on the rssi
pin as the received signal strength. A second gain range, selected by the host on the gain_low pin,
takes inputs from 80 µA to 2 mA pk-pk: it parallels Rf in the main TIA, lowers its loop gain and
strengthens its output stage, and adds a second canceller leg. The dummy TIA and the DAC stay as
they are in the high range, and each range has its own trimmed and fused code.

```
 PD 150 fF + pad 100 fF ── coil 1.5 nH (Q 10) ── ESD 100 fF
                                                  │
  rx_dcc, average photocurrent ─────────────────► in ──► rx_tia (main) ──► tia_out ───┐
   ▲ outp − outn, off while sense                                                     ├─► rx_postamp ──► outp/outn ──► limiting amplifier
   └─► 1/10 copy ──► rssi ──► host's 10 kΩ                                            │        │ switches closed while sense
     rx_trimdac ──► dummy_in (+MIM) ──► rx_tia (dummy) ──► ref_out ───────────────────┘        │
          ▲ code[9:0]                                                                   rx_comparator ──► cmp
          └──────────── rx_trim_ctrl (SAR, SystemVerilog) ◄──── cmp, clk, start, gain_low, fuse_code, fuse_code_low ; sense, done
 rx_bias (50 µA bench current) ──► post-amplifier tail, DAC reference, canceller bias
 gain_low ──► kit buffer and inverter ──► gl, glb to rx_core (main TIA) and rx_dcc
```

The two TIAs, their feedback resistors and the dummy's input load (a MIM in series with a resistor)
form rx_core, which is drawn as one common-centroid cell by a Magic script (layout/rx_core.tcl) and
simulated after extraction. The photodiode, pad, coil and protection are bench elements.

## Results

From CI on a clean clone of commit 0fb2aa3 (2026-12-24, 1306 s on 8 cores):
`signoff run signoff/rhotik.toml` ends in SIGNOFF OPEN with one row open and all five planted
faults caught, and `signoff run signoff/rhotik_core.toml`, for the last row, in SIGNOFF PASS.
"Worst" is the worst corner or mismatch sample. "Core extracted" marks a bench that simulates the TIA
core from the netlist extracted from its drawn layout (Magic's netlist with its parallel fingers
merged, every capacitor kept), with the other blocks, the average-current canceller included, from
their schematics. The model rows compare the real-number model with the whole path on transistors in
both gain ranges, and the logic rows come from the controller's RTL and its routed netlist. From
200 uA pk-pk the benches judge the canceller at the current that the pattern holds, found by search.
The rows of the low gain range (range_step, bandwidth_low, stability_low, low_*, dac_low, trim_low
as offset_trimmed_low, range_switch, rssi_error_low, power_low) come from the same run, and so does
row bandwidth_light, the high range's bandwidth at 112 uA of average photocurrent, the most that the
high range carries before the host changes up to the low range. The locked
power row reads the receiver bench in the high range under 20 uA pk-pk after the trim, which its
label here names, and the row below it gives the low range at the top of its input. The open row is the RSSI
under a strong pattern, missed after three recorded attempts; signoff/pending gives its best figure
and analysis, and lists the blocks not yet drawn. Two stretch rows, which gate nothing, are missed:
the 900 MHz bandwidth (the redrawn core loses bandwidth to the low range's devices and wiring, see the
design notes) and 1 mA pk-pk in the high range at ss_cold (one bit error; 1 mA lies in the low
range). Row rssi_error_low judges the low range's RSSI at 40, 100, 200 and 500 µA and 1 mA only;
between them, from 250 to 350 µA, the reading is more than 1 dB high at ff_cold (datasheet, "Changing range";
signoff/pending). The datasheet (doc/datasheet.md) gives the conditions of each figure.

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

## Set-up

You need the tools listed below on the path. Two commands then do everything:

```
make sim      # the whole receiver at tt: trim, then two PRBS7 patterns, prints errors and power
make check    # the project's tests, then signoff run on every configuration, then the open items
```

`make crossings` runs the short benches once at the corner crossings, outside CI, and writes
doc/crossings.md (`make crossings JOBS=6` spreads each bench's samples over six cores).

`make model-params` runs the model bench at the four corners, one after another, and copies the
model's parameters to model/params/. `make model-records` runs the trim controller against the model
at those parameters over the whole input range, outside CI, and writes doc/model_records.md.
`make model-settling` steps the model's average photocurrent from 10 µA to 100 µA at each corner's
parameters, outside CI, and writes the canceller's settling time to doc/model_settling.md.

`make strong-data` runs the eye bench at tt and ss_cold from 20 µA to 400 µA pk-pk and the
rssi_pattern bench from 40 µA, outside CI, and writes the canceller's settled current, the RSSI under
the pattern, the eye, the pulse-width distortion and the jitter against amplitude to
doc/strong_data.md and doc/plots/strong_data.png.

`make flow` takes the trim controller (rtl/rx_trim_ctrl.sv) through the stock OpenROAD flow on
sky130_fd_sc_hd into build/flow, at the 10 MHz trim clock with the slow (ss, 100 °C, 1.60 V) and fast
(ff, −40 °C, 1.95 V) Liberty corners and a 5% early and late derate, and prints the detailed router's
violation count and the worst setup and hold slack over both corners from the flow's own reports.
The same script, flow/run.sh, is the flow bench that signoff runs. It needs the flow at `$FLOW_HOME`.

`make check` is what CI runs (`.ci/run`, which first installs the system and Python packages).

`signoff` is a tool that this project needs and does not contain. It judges the benches and rows of
signoff/rhotik.toml against the locked limits in signoff/rhotik.limits.toml, and the drawn core (DRC,
LVS and its own row) in signoff/rhotik_core.toml against signoff/rhotik_core.limits.toml. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, which `make check` prints.

Other tools used: ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Magic, Netgen and KLayout (the
drawn core, `make layout`), Verilator (the trim controller runs in ngspice through d_cosim, and the
bench around the model), Icarus Verilog (the controller's testbenches, the model and the reset test),
Yosys and OpenROAD with the OpenROAD flow scripts (`make flow`), Python 3 with numpy, matplotlib and
pytest (requirements.txt).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top netlist rhotik_rx |
| benches/ | ngspice benches, the π input and the harness they share, and the model bench's block decks (benches/model/) |
| layout/ | the Magic script that draws rx_core |
| rtl/ | the trim controller and its d_cosim wrapper |
| model/ | the real-number model of the receiver, a top that prints its figures, and its parameters at each corner |
| flow/ | the OpenROAD flow configuration and script for the trim controller |
| scripts/ | eye, pulse-width, bit-error, range-change and RSSI measurements, the PRBS7 source generator, the model bench, the model's trim and settling records, the flow report reader |
| tests/ | tests of the measurements, the model bench and the flow reader, the controller's testbenches around the model and the reset test, the model's settling testbench, kept trim cases, planted faults |
| signoff/ | the sign-off configurations, the locked limits, the list of open items and the crossings configuration |
| doc/ | datasheet, design notes, design review table, crossings record, model trim and settling records |
