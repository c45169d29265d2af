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

RESULTS_TABLE

## Set-up

You need the tools listed below on the path. Two commands then do everything:

```
make sim      # the whole receiver at tt: trim, then two PRBS7 patterns, prints errors and power
make check    # the project's tests, then signoff run on every configuration, then the open items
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
| rtl/ | the trim controller and its d_cosim wrapper |
| scripts/ | eye, pulse-width and bit-error measurements, the PRBS7 source generator |
| tests/ | tests of the measurements, the controller's testbench, kept trim cases |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | datasheet, design notes, design review table |
