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

RESULTS_TABLE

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
| Offset before trim, largest of 10 samples (mV) | 27.8 | 27.1 | 30.6 | 26.4 |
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

CPU_TABLE
