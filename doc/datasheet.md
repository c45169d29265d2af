# Rhotik datasheet

Rhotik is a trimmed photodiode receiver front end for a 1.25 Gb/s optical link on SKY130. It turns the
current of a photodiode behind a π input network into a differential voltage of at least 60 dBΩ for a
limiting amplifier, and trims its dark output offset with an on-chip successive-approximation loop.
Every figure on this page comes from the schematic (transistors with junction areas and estimated
wire loads, no layout extracted), from the signoff run named under each table.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.71 V to 1.89 V |
| Temperature | 0 °C to 85 °C |
| Bench bias current into ibias | 50 µA |
| Photodiode | 150 fF, pad 100 fF, coil 1.5 nH with a Q of 10, protection 100 fF |
| Output load | 100 fF a side |
| Trim clock | 10 MHz |

## Pins of rhotik_rx

| Pin | Direction | Description |
|---|---|---|
| in | input | TIA input, after the coil |
| outp, outn | output | differential output to the limiting amplifier |
| ibias | input | 50 µA bias current |
| clk | input | trim clock, 10 MHz |
| sense | input | from the controller, connects the comparator and enables its clock |
| code0 to code9 | input | trim code from the controller: code9 is the sign, code8 to code0 the magnitude |
| cmp | output | comparator decision, high when outp is above outn |
| vdd, vss | supply | 1.8 V and ground |

## Electrical characteristics

From `signoff run signoff/rhotik.toml` on the schematic at tt (1.80 V, 27 °C), ss_hot (1.71 V,
85 °C, resistors and capacitors high), ss_cold (1.71 V, 0 °C, high) and ff_cold (1.89 V, 0 °C, low).
Offsets are over 10 mismatch samples a corner, and the comparator over 30.

From `signoff run signoff/rhotik.toml` on the schematic at commit c6661b6 (2026-12-22), copied from
its spec/table.md. "Worst" is the worst corner or mismatch sample. Rows marked "not measured" belong to
parts not built yet and are listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband differential transimpedance | at least 60 | 66.398 | dBOhm | ff_cold | 66.398 | 70.979 | met on the schematic |
| Bandwidth (-3 dB) with the pi input | at least 700 | 971 | MHz | ss_hot | 971 | 1576.5 | met on the schematic |
| Bandwidth (-3 dB) with the pi input, stretch | at least 900 | 971 | MHz | ss_hot | 971 | 1576.5 | met on the schematic (stretch) |
| Input-referred noise current, 1 MHz to 1 GHz, rms | at most 400 | 291.65 | nA | ss_hot | 254.76 | 291.65 | met on the schematic |
| Vertical eye opening, PRBS7 of 20 uA pk-pk at 1.25 Gb/s | at least 12 | 41.247 | mV | ff_cold | 41.247 | 69.179 | met on the schematic |
| Pulse-width distortion at 400 uA pk-pk input, stretch | at most 15 |  | % |  |  |  | not measured (stretch) |
| Dark differential output offset after trim, controller acting | at most 3 | 0.62918 | mV | ss_cold sample 9 | 0.0063467 | 0.62918 | met on the schematic |
| Dark offset at 0 and 85 C after trimming at 27 C and 1.80 V | at most 6 | 1.8453 | mV | ss_hot sample 2 | 0.15588 | 1.8453 | met on the schematic |
| Trim DAC range at the output, smaller of the two signs | at least 50 | 85.015 | mV | ff_cold | 85.015 | 120.44 | met on the schematic |
| Trim DAC LSB at the output | at most 0.5 | 0.2994 | mV | ss_cold | 0.19248 | 0.2994 | met on the schematic |
| Comparator input offset, sigma | at most 0.4 | 0.35393 | mV | ss_hot, sigma of 30 samples | 0.27249 | 0.35393 | met on the schematic |
| Bit errors after the trim, two PRBS7 patterns, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bit errors after the trim, two PRBS7 patterns | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Power from the supply while receiving | at most 20 | 11.964 | mW | tt | 11.964 | 11.964 | met on the schematic |
| Phase margin of the main TIA loop with the pi input | at least 45 | 80.024 | deg | ff_cold | 80.024 | 83.921 | met on the schematic |
| Phase margin of the dummy TIA loop with the trim DAC | at least 45 | 65.679 | deg | ff_cold | 65.679 | 74.975 | met on the schematic |
| Largest distance of the TIA and post-amplifier nodes from their operating point 5 us after a supply ramp | at most 5 | 0.0051018 | mV | tt | 0.0017693 | 0.0051018 | met on the schematic |
| Model midband transimpedance against the transistors | at most 0.5 |  | dB |  |  |  | not measured |
| Self-checking trim controller bench around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Dark offset after trimming a 38 mV offset made by a dark current | at most 3 | 0.1699 | mV | tt | 0.1699 | 0.1699 | met on the schematic |
| Trim controller testbench failures: fused code after reset, start held past done, repeated trim, start during a trim, reset during a trim | at most 0 | 0 |  | tt | 0 | 0 | met |

## Offset and trim

The trim runs in the dark. After reset, the tester raises start. The controller synchronises start,
raises sense to connect the comparator, decides the sign at zero magnitude, and then tries the
magnitude bits from the MSB down, keeping each bit unless the output has crossed zero. Each decision
is taken while the clock is low, 50 ns after the code changed. The trim ends 13 clock cycles after the
start edge with done high and the code on the pins for fusing. The search truncates, so the residual
is up to one LSB plus the comparator offset.

After a reset, the controller drives the DAC with the fused code when fuse_valid is high. A new
rising edge of start runs a new trim, which overrides the fused code until the next reset.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Offset before trim, largest of 10 samples (mV) | 27.8 | 27.1 | 30.6 | 26.3 |
| Offset after trim, largest of 10 samples (mV) | 0.62 | 0.51 | 0.63 | 0.51 |

Over the 40 samples of that run the offset before trim was 14.5 mV rms.

### Controller pins (rx_trim_ctrl)

| Port | Direction | Meaning |
|---|---|---|
| clk | in | trim clock, 10 MHz |
| rst_n | in | asynchronous reset, active low; clears the search code and done |
| start | in | a rising edge starts a trim; ignored while a trim runs |
| cmp | in | 1 when outp is above outn |
| fuse_code[9:0] | in | fused code, driven to the DAC after reset |
| fuse_valid | in | the fused code is valid |
| code[9:0] | out | sign (bit 9) and magnitude, to the DAC and the fuse pins |
| sense | out | high while the trim runs |
| done | out | the trim has finished and code is valid |

## Curves

![Differential transimpedance at the four corners](plots/transimpedance.png)

![Eye at 20 µA pk-pk, tt](plots/eye_tt.png)

![Trim of a 38 mV dark offset, tt](plots/trim_tt.png)

The plots are made by `scripts/plot_datasheet.py` from the run folders of the signoff run.

## Simulation cost

One run of each bench at tt was timed by `scripts/bench_cpu.py` on one core; the run counts are those
of the whole signoff run.

| Bench | Runs in CI | CPU a run at tt (s) | CPU in CI (min) |
|---|---|---|---|
| ac | 4 | 2.2 | 0.1 |
| loop | 4 | 10.4 | 0.7 |
| startup | 4 | 4.8 | 0.3 |
| dac | 4 | 49.0 | 3.3 |
| comparator | 120 | 6.7 | 13.4 |
| eye | 8 | 26.0 | 3.5 |
| trim | 40 | 10.2 | 6.8 |
| trim38 | 1 | 9.7 | 0.2 |
| drift | 30 | 15.9 | 7.9 |
| receiver | 4 | 97.7 | 6.5 |
| controller | 1 | 1.3 | 0.0 |
| all | 220 | | 42.8 |

Three benches are over the plan's budget for one run: dac (49 s against 20 s), comparator (6.7 s
against 5 s) and loop (10.4 s against 10 s). The others are within it, the receiver bench at 98 s
against 120 s. The whole signoff run of commit c6661b6 took 5 min 35 s on 8 cores, 37.5 CPU
minutes.
