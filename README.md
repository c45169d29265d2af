# Rhotik

Rhotik is a trimmed photodiode receiver front end for a 1.25 Gb/s optical link on SKY130. A
shunt-feedback TIA behind a π input network turns the photocurrent into a voltage, a matched dummy TIA
gives the pseudo-differential reference, and a resistively loaded post-amplifier drives the limiting
amplifier that follows with at least 60 dBΩ of differential transimpedance. In the dark, a
successive-approximation controller trims the output offset with a sign-and-magnitude current DAC on
the dummy input, sensing its sign with a StrongARM comparator that is connected only while the trim
runs. A bias mirror fed from a bench current sets the post-amplifier tail and the DAC reference.

```
 PD 150 fF + pad 100 fF ── coil 1.5 nH (Q 10) ── ESD 100 fF
                                                  │
                                  in ──► rx_tia (main) ──► tia_out ──┐
                                                                     ├─► rx_postamp ──► outp/outn ──► limiting amplifier
     rx_trimdac ──► dummy_in (+MIM) ──► rx_tia (dummy) ──► ref_out ─┘        │ switches closed while sense
          ▲ code[9:0]                                                      rx_comparator ──► cmp
          └──────────── rx_trim_ctrl (SAR, SystemVerilog) ◄──── cmp, clk, start, fuse_code ; sense, done
 rx_bias (50 µA bench current) ──► post-amplifier tail, DAC reference
```

## Results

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

## Set-up

You need the tools listed below on the path. Two commands then do everything that CI does, and a third runs the corner crossings:

```
make sim        # the whole receiver at tt: trim, then two PRBS7 patterns, prints errors and power
make check      # the project's tests, then signoff run on every configuration, then the open items
make crossings  # the short benches at the corner crossings, outside CI, recorded in doc/crossings.md
```

`make check` is what CI runs (`.ci/run`, which first installs the system and Python packages).

`signoff` is a tool that this project needs and does not contain. It judges the benches and rows of
signoff/rhotik.toml against the locked limits in signoff/rhotik.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, which `make check` prints.

Other tools used: ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Verilator (the trim controller runs
in ngspice through d_cosim), Icarus Verilog (the controller's testbench), Python 3 with numpy,
matplotlib and pytest (requirements.txt).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top netlist rhotik_rx |
| benches/ | ngspice benches, the π input and the harness they share |
| layout/ | the Magic script that draws rx_core |
| rtl/ | the trim controller and its d_cosim wrapper |
| scripts/ | eye, pulse-width and bit-error measurements, the PRBS7 source generator |
| tests/ | tests of the measurements, the controller's testbench, kept trim cases |
| signoff/ | the sign-off configuration, the locked limits, the list of open items and the crossings configuration |
| doc/ | datasheet, design notes, design review table |
