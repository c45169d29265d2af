# Rhotik datasheet

Rhotik is a trimmed photodiode receiver front end for a 1.25 Gb/s optical link on SKY130. It turns the
current of a photodiode behind a π input network into a differential voltage of at least 60 dBΩ for a
limiting amplifier, and trims its dark output offset with an on-chip successive-approximation loop.
The two TIAs, their feedback resistors and the dummy's MIM form one drawn common-centroid core. Every
figure on this page comes from the signoff run named under its table, with the core simulated from
the netlist extracted from its layout and the other blocks from their schematics (transistors with
junction areas and estimated wire loads).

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

From `signoff run signoff/rhotik.toml` at commit 65821a5 (2026-12-23), copied from its spec/table.md,
and, for the last row, `signoff run signoff/rhotik_core.toml` at commit 2c1d750. The corners are tt
(1.80 V, 27 °C), ss_hot (1.71 V, 85 °C, resistors and capacitors high), ss_cold (1.71 V, 0 °C, high)
and ff_cold (1.89 V, 0 °C, low). Offsets are over 10 mismatch samples a corner, and the comparator
over 30. "Worst" is the worst corner or mismatch sample. "Core extracted" marks a bench that holds the
drawn core. The comparator bench holds no core, and the controller testbench simulates RTL. Rows
marked "not measured" belong to parts not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband differential transimpedance | at least 60 | 66.41 | dBOhm | ff_cold | 66.41 | 70.984 | met, core extracted |
| Bandwidth (-3 dB) with the pi input | at least 700 | 1001.4 | MHz | ss_hot | 1001.4 | 1522 | met, core extracted |
| Bandwidth (-3 dB) with the pi input, stretch | at least 900 | 1001.4 | MHz | ss_hot | 1001.4 | 1522 | met, core extracted (stretch) |
| Input-referred noise current, 1 MHz to 1 GHz, rms | at most 400 | 330.87 | nA | ss_hot | 288.88 | 330.87 | met, core extracted |
| Vertical eye opening, PRBS7 of 20 uA pk-pk at 1.25 Gb/s | at least 12 | 41.294 | mV | ff_cold | 41.294 | 69.107 | met, core extracted |
| Pulse-width distortion at 400 uA pk-pk input, stretch | at most 15 | 38.584 | % | ss_cold iin_pp=0.0004 | 15.648 | 38.584 | missed, core extracted (stretch) |
| Dark differential output offset after trim, controller acting | at most 3 | 0.8466 | mV | ss_hot sample 6 | 0.018601 | 0.8466 | met, core extracted |
| Dark offset at 0 and 85 C after trimming at 27 C and 1.80 V | at most 6 | 1.9891 | mV | ff_cold sample 6 | 0.091505 | 1.9891 | met, core extracted |
| Trim DAC range at the output, smaller of the two signs | at least 50 | 88.131 | mV | ff_cold | 88.131 | 126.31 | met, core extracted |
| Trim DAC LSB at the output | at most 0.5 | 0.29397 | mV | ss_cold | 0.19269 | 0.29397 | met, core extracted |
| Comparator input offset, sigma | at most 0.4 | 0.35393 | mV | ss_hot, sigma of 30 samples | 0.27249 | 0.35393 | met on the schematic |
| Bit errors after the trim, two PRBS7 patterns, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met, core extracted |
| Bit errors after the trim, two PRBS7 patterns | at most 0 | 0 |  | tt | 0 | 0 | met, core extracted |
| Power from the supply while receiving | at most 20 | 11.999 | mW | tt | 11.999 | 11.999 | met, core extracted |
| Phase margin of the main TIA loop with the pi input | at least 45 | 72.28 | deg | ff_cold | 72.28 | 75.25 | met, core extracted |
| Phase margin of the dummy TIA loop with the trim DAC | at least 45 | 59.094 | deg | ff_cold | 59.094 | 65.968 | met, core extracted |
| Largest distance of the TIA and post-amplifier nodes from their operating point 5 us after a supply ramp | at most 5 | 0.0046628 | mV | ss_hot | 0.0042802 | 0.0046628 | met, core extracted |
| Model midband transimpedance against the transistors | at most 0.5 |  | dB |  |  |  | not measured |
| Self-checking trim controller bench around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Dark offset after trimming a 38 mV offset made by a dark current | at most 3 | 0.012556 | mV | tt | 0.012556 | 0.012556 | met, core extracted |
| Trim controller testbench failures: fused code after reset, start held past done, repeated trim, start during a trim, reset during a trim | at most 0 | 0 |  | tt | 0 | 0 | met |
| Input-referred noise current, 1 MHz to 1 GHz, rms, with the trim DAC at full scale of either sign and the output balanced | at most 400 | 345.02 | nA | ss_hot | 304.82 | 345.02 | met, core extracted |
| Bandwidth (-3 dB) of the drawn core with the pi input, main output against the dummy output | at least 700 | 1064 | MHz | ss_hot | 1064 | 1610.5 | met, extracted (signoff/rhotik_core.toml) |

The same short benches were run once at the corner crossings that the supply, temperature and
process ranges allow (doc/crossings.md, `make crossings`, core extracted), and no figure was missed
there. The tightest was the input-referred noise with the DAC at full scale, 371.6 nA at ff, 85 °C,
1.71 V with the resistors and capacitors low.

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
| Offset before trim, largest of 10 samples (mV) | 22.9 | 21.4 | 24.7 | 22.4 |
| Offset after trim, largest of 10 samples (mV) | 0.67 | 0.85 | 0.59 | 0.71 |

These figures come from the trim bench's runs in the signoff run at commit 65821a5, with the core
extracted. Over its 40 samples the offset before trim was 10.9 mV rms.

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

The three plots above are made by `scripts/plot_datasheet.py` from the run folders of the signoff run at
commit 65821a5, with the core extracted.

![rx_core layout, main (A) and dummy (B) units in A B B A rows](plots/rx_core_layout.png)

The layout plot is made by `make layout-plot` from the GDS that `make layout` writes.

## Simulation cost

One run of each bench at tt was timed by `scripts/bench_cpu.py` on one core, with the core extracted,
and the run counts are those of the whole signoff runs at commit 65821a5 (receiver) and 2c1d750
(core). Each bench's time includes the extraction of the core that signoff makes for it. The timing
ran while the crossings record ran on four other cores of the machine.

| Bench | Runs in CI | CPU a run at tt (s) | CPU in CI (min) |
|---|---|---|---|
| ac | 4 | 3.6 | 0.2 |
| noise_trimmed | 4 | 5.3 | 0.4 |
| loop | 4 | 17.9 | 1.2 |
| startup | 4 | 6.6 | 0.4 |
| dac | 4 | 59.7 | 4.0 |
| comparator | 120 | 7.0 | 13.9 |
| eye | 8 | 37.9 | 5.1 |
| trim | 40 | 13.5 | 9.0 |
| trim38 | 1 | 14.6 | 0.2 |
| drift | 30 | 20.1 | 10.1 |
| receiver | 4 | 172.4 | 11.5 |
| controller | 1 | 0.9 | 0.0 |
| core | 4 | 2.7 | 0.2 |
| rx_core extraction | 2 | 2.5 | 0.1 |
| all | 230 | | 56.2 |

Four benches are over the plan's budget for one run: receiver (172 s against 120 s), dac (60 s
against 20 s), loop (18 s against 10 s) and comparator (7.0 s against 5 s). The receiver bench grew
from 98 s on the schematic, because the extracted core has far more nodes and capacitors. The whole
signoff run of signoff/rhotik.toml at commit 65821a5 took 8 min 28 s on 8 cores and 48.7 CPU minutes
while other simulations shared the machine.
